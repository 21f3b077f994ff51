overload bench: input far out of range for five periods, then normal levels
.param per=100n
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler
.include $ROOT/benches/overload_levels.inc

* 1.2 V differential and the input CM 0.2 V off VCM, first up and then down
binp inp_src 0 v = v(vcm) + v(vcmshift) + v(vd)/2
binn inn_src 0 v = v(vcm) + v(vcmshift) - v(vd)/2
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vpark park 0 0
vtcon tcon 0 0

.tran 0.5n {22.7*per}
.save v(vd) v(outp) v(outn) v(clk) v(xdut.phse)
.control
run
let vin = v(vd)
let vout = v(outp) - v(outn)
let clk = v(clk)
let phse = v(xdut.phse)
set wr_singlescale
set wr_vecnames
wrdata overload.dat vin vout clk phse
.endc
.end
