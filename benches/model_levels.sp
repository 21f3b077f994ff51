model levels block: DC levels of two periods each through the whole sampler, full-scale steps between them
.param per=100n
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

* 0, 0.4, -0.4, 0.2, -0.2 V after the wake preset
vdiff vd 0 pwl(0 0 {5.55*per} 0 {5.56*per} 0.4 {7.55*per} 0.4 {7.56*per} -0.4
+ {9.55*per} -0.4 {9.56*per} 0.2 {11.55*per} 0.2 {11.56*per} -0.2)
binp inp_src 0 v = v(vcm) + v(vd)/2
binn inn_src 0 v = v(vcm) - v(vd)/2
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vpark park 0 0
vtcon tcon 0 0

.tran 0.5n {14.6*per}
.save v(vd) v(outp) v(outn) v(clk) v(xdut.phhe) v(xdut.auxp) v(xdut.auxn)
.control
run
let vin = v(vd)
let vout = v(outp) - v(outn)
let clk = v(clk)
let phhe = v(xdut.phhe)
let aux = v(xdut.auxp) - v(xdut.auxn)
set wr_singlescale
set wr_vecnames
wrdata model_levels.dat vin vout clk phhe aux
.endc
.end
