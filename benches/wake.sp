wake bench: supply ramp in power-down with TEST high across it, then wake with 0.3 V in
.param per=100n tpd=10u
vdd vdd 0 pwl(0 0 1u {vdd})
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler
.include $ROOT/benches/sequencer.inc

* pins follow the supply ramp
vclku clku 0 pulse(0 1 {per/2} 200p 200p {per/2-200p} {per})
bclk clk_src 0 v = v(vdd)*v(clku)
vpdu pdu 0 pwl(0 1 {tpd} 1 {tpd+200p} 0)
bpd pd 0 v = v(vdd)*v(pdu)
vrstu rstu 0 pwl(0 0 1.5u 0 1.5002u 1)
brst rst 0 v = v(vdd)*v(rstu)
vtestu testu 0 pwl(0 0 3u 0 3.0002u 1)
btest test 0 v = v(vdd)*v(testu)
binp inp_src 0 v = v(vcm) + 0.15
binn inn_src 0 v = v(vcm) - 0.15

.tran 1n {tpd+3u} uic
.save v(outp) v(outn) v(clk) v(pd) v(xdut.rp) v(xdut.rn) v(xdut.xamp.xcore.xmain.xa) v(xdut.vicm) v(vcm)
.control
run
let vout = v(outp) - v(outn)
let clk = v(clk)
let ref = v(pd)
let x = v(xdut.xamp.xcore.xmain.xa)
let out_cm = (v(outp) + v(outn))/2 - v(vcm)
let in_cm = (v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vicm)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout clk ref x out_cm in_cm
.endc
.end
