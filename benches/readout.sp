readout bench: the test sequence reading the offset onto the test bus
.param per=100n test_count=4
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler
.include $ROOT/benches/sequencer.inc

vclku clku 0 pulse(0 1 {per/2} 200p 200p {per/2-200p} {per})
bclk clk_src 0 v = v(vdd)*v(clku)
vinp_src inp_src vcm 0
vinn_src inn_src vcm 0
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vrstu rstu 0 pwl(0 0 20n 0 20.2n 1)
brst rst 0 v = v(vdd)*v(rstu)
vtestu testu 0 pwl(0 0 360n 0 360.2n 1)
btest test 0 v = v(vdd)*v(testu)

.save v(atbp) v(atbn) v(tcon) v(park)
* The wake preset and the first samples run at SPICE's default Newton tolerance, and
* reltol=1e-4 takes over at 400 ns, before the samples that store the offset read here.
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-3
stop when time > 400n
tran 2n 1.25u
delete all
option reltol=1e-4
resume
let atb = v(atbp) - v(atbn)
let tcon = v(tcon)
let park = v(park)
wrdata readout.dat atb tcon park
.endc
.end
