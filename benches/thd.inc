* body of the thd and thd20 benches, which set per
.param fin={31/(64*per)}
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

* 8 warm-up periods, then 64 held samples
vdiff vd 0 sin(0 0.4 {fin})
binp inp_src 0 v = v(vcm) + v(vd)/2
binn inn_src 0 v = v(vcm) - v(vd)/2
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vpark park 0 0
vtcon tcon 0 0

.tran {per/200} {73*per}
.save v(outp) v(outn) v(clk)
.control
run
let vout = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vout clk
.endc
