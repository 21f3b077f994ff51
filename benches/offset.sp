offset bench: zero differential input, one mismatch sample a run
.param per=100n
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

vinp_src inp_src vcm 0
vinn_src inn_src vcm 0
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vpark park 0 0
vtcon tcon 0 0

.tran 0.5n {6.7*per}
.save v(outp) v(outn) v(clk)
.control
run
let vout = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vout clk
.endc
.end
