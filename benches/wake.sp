wake bench: supply ramp in power-down with TEST high across it, then wake with 0.3 V in
.param per=100n tpd=3u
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
vtestu testu 0 pwl(0 0 2.5u 0 2.5002u 1)
btest test 0 v = v(vdd)*v(testu)
binp inp_src 0 v = v(vcm) + 0.15
binn inn_src 0 v = v(vcm) - 0.15

* Every storage node is parked in power-down, so 2 us of sleep after the ramp stands for
* any longer one. The park levels are printed just before PD falls to show it.
.meas tran outp_at_sleep find v(outp) at={tpd-2n}
.meas tran outn_at_sleep find v(outn) at={tpd-2n}
.meas tran vcm_at_sleep find v(vcm) at={tpd-2n}
.meas tran auxp_at_sleep find v(xdut.auxp) at={tpd-2n}
.meas tran input_at_sleep find v(xdut.rp) at={tpd-2n}
.meas tran vicm_at_sleep find v(xdut.vicm) at={tpd-2n}
.meas tran x_at_sleep find v(xdut.xamp.xmain.xa) at={tpd-2n}
.meas tran vbn_at_sleep find v(xdut.xamp.vbn) at={tpd-2n}
.meas tran control_at_sleep find v(xdut.xamp.vctrl) at={tpd-2n}
.meas tran vbcm_at_sleep find v(xdut.xamp.vbcm) at={tpd-2n}
.meas tran aux_gate_at_sleep find v(xdut.xia) at={tpd-2n}
.meas tran main_gate_at_sleep find v(xdut.mia) at={tpd-2n}
.meas tran vdd_at_sleep find v(vdd) at={tpd-2n}
.meas tran park_out_mv param='1e3*max(abs(outp_at_sleep - vcm_at_sleep), abs(outn_at_sleep - vcm_at_sleep))'
.meas tran park_aux_mv param='1e3*max(abs(auxp_at_sleep - vicm_at_sleep), abs(input_at_sleep - vicm_at_sleep))'
.meas tran park_x_mv param='1e3*abs(x_at_sleep - vbn_at_sleep)'
.meas tran park_control_mv param='1e3*abs(control_at_sleep - vbcm_at_sleep)'
.meas tran park_gates_mv param='1e3*max(abs(vdd_at_sleep - aux_gate_at_sleep), abs(vdd_at_sleep - main_gate_at_sleep))'

.tran 1n {tpd+2u} uic
.save v(outp) v(outn) v(clk) v(pd) v(vdd) v(xdut.rp) v(xdut.rn) v(xdut.vicm) v(vcm) v(xdut.auxp)
.save v(xdut.xamp.xmain.xa) v(xdut.xamp.vbn) v(xdut.xamp.vctrl) v(xdut.xamp.vbcm) v(xdut.xia) v(xdut.mia)
.control
run
let vout = v(outp) - v(outn)
let clk = v(clk)
let ref = v(pd)
let x = v(xdut.xamp.xmain.xa)
let out_cm = (v(outp) + v(outn))/2 - v(vcm)
let in_cm = (v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vicm)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout clk ref x out_cm in_cm
.endc
.end
