model sampler block: DC levels, then a burst of 0.8 Vpp at 15/32 of the sample rate
.param per=100n fburst={15/(32*per)}
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

* after the wake preset one period each at 0, 0.4, -0.4, 0.2 and -0.2 V, changed in the hold phase
vlevels vl 0 pwl(0 0 {4.7*per} 0 {4.701*per} 0.4 {5.7*per} 0.4 {5.701*per} -0.4 {6.7*per} -0.4
+ {6.701*per} 0.2 {7.7*per} 0.2 {7.701*per} -0.2 {8.7*per} -0.2 {8.701*per} 0)
* the burst starts in the hold phase before its first sample
vburst vb 0 sin(0 0.4 {fburst} {8.8*per})
binp inp_src 0 v = v(vcm) + (v(vl) + v(vb))/2
binn inn_src 0 v = v(vcm) - (v(vl) + v(vb))/2
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vpark park 0 0
vtcon tcon 0 0

.tran 0.5n {24.6*per}
.save v(vl) v(vb) v(outp) v(outn) v(clk) v(xdut.phhe) v(xdut.phse) v(xdut.auxp) v(xdut.auxn)
+ v(xdut.rp) v(xdut.rn)
.control
run
let vin = v(vl) + v(vb)
let vout = v(outp) - v(outn)
let clk = v(clk)
let phhe = v(xdut.phhe)
let phse = v(xdut.phse)
let aux = v(xdut.auxp) - v(xdut.auxn)
let vopin = v(xdut.rp) - v(xdut.rn)
set wr_singlescale
set wr_vecnames
wrdata model_sampler.dat vin vout clk phhe phse aux vopin
.endc
.end
