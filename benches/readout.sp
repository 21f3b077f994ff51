readout bench: op-amp offset with the clock held low, then the test sequence reading it
.param per=100n
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler
.include $ROOT/benches/sequencer.inc

* clock held low from 300 to 900 ns
vclku clku 0 pulse(0 1 {per/2} 200p 200p {per/2-200p} {per})
vgate gate 0 pwl(0 1 300n 1 300.2n 0 900n 0 900.2n 1)
bclk clk_src 0 v = v(vdd)*v(clku)*v(gate)
vinp_src inp_src vcm 0
vinn_src inn_src vcm 0
vpd pd 0 0
vrstu rstu 0 pwl(0 0 150n 0 150.2n 1)
brst rst 0 v = v(vdd)*v(rstu)
vtestu testu 0 pwl(0 0 1300n 0 1300.2n 1)
btest test 0 v = v(vdd)*v(testu)

* The co-simulator runs once a session, and the preset needs two clock edges to
* release, so the offset comes from the end of the long low phase of this run.
.save v(atbp) v(atbn) v(tcon) v(clk) v(xdut.rp) v(xdut.rn) v(xdut.vicm) v(xdut.pre)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 2.6u
let atb = v(atbp) - v(atbn)
let tcon = v(tcon)
let vos = v(xdut.rp) - v(xdut.rn)
let vcm_in = (v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vicm)
let pre = v(xdut.pre)
let clk = v(clk)
wrdata readout.dat atb tcon vos vcm_in pre clk
.endc
.end
