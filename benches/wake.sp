wake bench: supply ramp in power-down with TEST high across it, then wake with 0.3 V in
.param per=100n tpd=1.6u test_count=8
vdd vdd 0 pwl(0 0 1u {vdd})
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler
.include $ROOT/benches/sequencer.inc

* pins follow the supply ramp
vclku clku 0 pulse(0 1 {per/2} 200p 200p {per/2-200p} {per})
bclk clk_src 0 v = v(vdd)*v(clku)
vpdu pdu 0 pwl(0 1 {tpd} 1 {tpd+200p} 0)
bpd pd 0 v = v(vdd)*v(pdu)
vrstu rstu 0 pwl(0 0 1.1u 0 1.1002u 1)
brst rst 0 v = v(vdd)*v(rstu)
vtestu testu 0 pwl(0 0 1.3u 0 1.3002u 1)
btest test 0 v = v(vdd)*v(testu)
binp inp_src 0 v = v(vcm) + 0.15
binn inn_src 0 v = v(vcm) - 0.15

* a settling time, so SPICE's default Newton tolerance serves and halves the run
.option reltol=1e-3
.tran 1n {tpd+1.2u} uic
.save v(outp) v(outn) v(clk) v(pd) v(vdd) v(xdut.rp) v(xdut.rn) v(xdut.vicm) v(vcm) v(xdut.auxp)
.save v(xdut.xamp.xcore.xmain_xa) v(xdut.xamp.xcore.vbn) v(xdut.xamp.vctrl) v(xdut.xamp.vbcm)
+ v(xdut.xia) v(xdut.mia)
.control
run
let vout = v(outp) - v(outn)
let clk = v(clk)
let ref = v(pd)
let x = v(xdut.xamp.xcore.xmain_xa)
let out_cm = (v(outp) + v(outn))/2 - v(vcm)
let in_cm = (v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vicm)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout clk ref x out_cm in_cm

* Every storage node is parked in power-down, so 0.6 us of sleep after the ramp stands for
* any longer one. The park levels are printed as PD falls to show it.
meas tran outp_sleep find v(outp) when v(pd)=0.5 fall=1
meas tran outn_sleep find v(outn) when v(pd)=0.5 fall=1
meas tran vcm_sleep find v(vcm) when v(pd)=0.5 fall=1
meas tran auxp_sleep find v(xdut.auxp) when v(pd)=0.5 fall=1
meas tran input_sleep find v(xdut.rp) when v(pd)=0.5 fall=1
meas tran x_sleep find v(xdut.xamp.xcore.xmain_xa) when v(pd)=0.5 fall=1
meas tran vbn_sleep find v(xdut.xamp.xcore.vbn) when v(pd)=0.5 fall=1
meas tran control_sleep find v(xdut.xamp.vctrl) when v(pd)=0.5 fall=1
meas tran vbcm_sleep find v(xdut.xamp.vbcm) when v(pd)=0.5 fall=1
meas tran aux_gate_sleep find v(xdut.xia) when v(pd)=0.5 fall=1
meas tran main_gate_sleep find v(xdut.mia) when v(pd)=0.5 fall=1
meas tran vdd_sleep find v(vdd) when v(pd)=0.5 fall=1
let park_outp_mv = 1e3*abs(outp_sleep - vcm_sleep)
let park_outn_mv = 1e3*abs(outn_sleep - vcm_sleep)
let park_aux_mv = 1e3*abs(auxp_sleep - vcm_sleep)
let park_input_mv = 1e3*abs(input_sleep - vcm_sleep)
let park_x_mv = 1e3*abs(x_sleep - vbn_sleep)
let park_control_mv = 1e3*abs(control_sleep - vbcm_sleep)
let park_aux_gate_mv = 1e3*abs(vdd_sleep - aux_gate_sleep)
let park_main_gate_mv = 1e3*abs(vdd_sleep - main_gate_sleep)
print park_outp_mv park_outn_mv park_aux_mv park_input_mv park_x_mv park_control_mv
print park_aux_gate_mv park_main_gate_mv
.endc
.end
