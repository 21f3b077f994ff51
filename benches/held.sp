held bench: DC levels across the input range at an input common mode of VCM + incm_mv
.param per=100n incm_mv=0
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

* five warm-up periods, since the first sample after the preset is not yet settled at
* cold, then one period a level
vdiff vd 0 pwl(0 0 {4.55*per} 0 {4.56*per} -0.4 {5.55*per} -0.4 {5.56*per} -0.2
+ {6.55*per} -0.2 {6.56*per} 0 {7.55*per} 0 {7.56*per} 0.2 {8.55*per} 0.2 {8.56*per} 0.4)
binp inp_src 0 v = v(vcm) + {incm_mv*1m} + v(vd)/2
binn inn_src 0 v = v(vcm) + {incm_mv*1m} - v(vd)/2
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vpark park 0 0
vtcon tcon 0 0

.tran 0.5n {10.7*per}
.save v(vd) v(outp) v(outn) v(clk) v(xdut.phse)
.control
run
let vin = v(vd)
let vout = v(outp) - v(outn)
let clk = v(clk)
let phse = v(xdut.phse)
set wr_singlescale
set wr_vecnames
wrdata held.dat vin vout clk phse
.endc
.end
