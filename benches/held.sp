held bench: DC levels across the input range at an input common mode of VCM + incm_mv
.param per=100n incm_mv=0
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

* four warm-up periods for the wake preset, then one period a level
vdiff vd 0 pwl(0 0 {3.55*per} 0 {3.56*per} -0.4 {4.55*per} -0.4 {4.56*per} -0.2
+ {5.55*per} -0.2 {5.56*per} 0 {6.55*per} 0 {6.56*per} 0.2 {7.55*per} 0.2 {7.56*per} 0.4)
binp inp_src 0 v = v(vcm) + {incm_mv*1m} + v(vd)/2
binn inn_src 0 v = v(vcm) + {incm_mv*1m} - v(vd)/2
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vpark park 0 0
vtcon tcon 0 0

.tran 0.5n {9.7*per}
.save v(vd) v(outp) v(outn) v(clk) v(xdut.phse)
* The wake preset and the first samples run at SPICE's default Newton tolerance, and
* reltol=1e-4 takes over at 400 ns, before the first sample that is judged.
.control
option reltol=1e-3
stop when time > 400n
run
delete all
option reltol=1e-4
resume
let vin = v(vd)
let vout = v(outp) - v(outn)
let clk = v(clk)
let phse = v(xdut.phse)
set wr_singlescale
set wr_vecnames
wrdata held.dat vin vout clk phse
.endc
.end
