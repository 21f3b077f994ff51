function bench: seeded full-scale levels through the whole sampler
.param per=100n
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler
.include $ROOT/benches/function_levels.inc

binp inp_src 0 v = v(vcm) + v(vd)/2
binn inn_src 0 v = v(vcm) - v(vd)/2
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vpark park 0 0
vtcon tcon 0 0

.tran 0.5n {20.7*per}
.save v(vd) v(outp) v(outn) v(clk) v(xdut.phse) v(xdut.phh) v(xdut.rp) v(xdut.rn) v(vcm)
.control
run
let vin = v(vd)
let vout = v(outp) - v(outn)
let clk = v(clk)
let phse = v(xdut.phse)
let phh = v(xdut.phh)
let vopin = v(xdut.rp) - v(xdut.rn)
let outcm = (v(outp) + v(outn))/2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata function.dat vin vout clk phse phh vopin outcm
.endc
.end
