pd bench: power-down current with the clock stopped low, from both start states
.param per=100n start_level=0
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

vclk clk_src 0 0
vinp_src inp_src vcm 0
vinn_src inn_src vcm 0
vpd pd 0 {vdd}
vpark park 0 0
vtcon tcon 0 0

* Every analog gate node starts at one rail (start_level 0 is VSS, 1 is VDD), so a node
* that nothing drives in power-down keeps that level and shows up in the current.
.ic v(xdut.o1p)={start_level*vdd} v(xdut.o1n)={start_level*vdd}
+ v(xdut.mia)={start_level*vdd} v(xdut.mib)={start_level*vdd}
+ v(xdut.xia)={start_level*vdd} v(xdut.xib)={start_level*vdd}
+ v(xdut.rp)={start_level*vdd} v(xdut.rn)={start_level*vdd}
+ v(xdut.auxp)={start_level*vdd} v(xdut.auxn)={start_level*vdd}
+ v(outp)={start_level*vdd} v(outn)={start_level*vdd}
+ v(xdut.vicm)={start_level*vdd} v(xdut.xamp.vbcm)={start_level*vdd}
+ v(xdut.xamp.xcore.vbn)={start_level*vdd} v(xdut.xamp.xcore.vbna)={start_level*vdd}
+ v(xdut.xamp.vctrl)={start_level*vdd}
+ v(xdut.xamp.xcore.xinput_nbias)={start_level*vdd} v(xdut.xamp.xcore.xinput_pbias)={start_level*vdd}
+ v(xdut.xamp.xcore.xinput_pcascode)={start_level*vdd} v(xdut.xamp.xcore.xinput_ncascode)={start_level*vdd}
+ v(xdut.xamp.xcore.xinput_cmload)={start_level*vdd} v(xdut.xamp.xcore.xinput_cmdump)={start_level*vdd}
+ v(xdut.xamp.xcore.xmain_xa)={start_level*vdd} v(xdut.xamp.xcore.xmain_xb)={start_level*vdd}
+ v(xdut.xamp.xcore.xmain_gatequiet)={start_level*vdd} v(xdut.xamp.xcore.xaux_gatequiet)={start_level*vdd}
+ v(xdut.xamp.xcmfb.ctlm)={start_level*vdd} v(xdut.xamp.xcmfb.ctla)={start_level*vdd}
+ v(xdut.xswitch.gatep)={start_level*vdd} v(xdut.xswitch.gaten)={start_level*vdd}
+ v(xdut.xswitch.controlp)={start_level*vdd} v(xdut.xswitch.controln)={start_level*vdd}
+ v(xdut.xswitch.gate4p)={start_level*vdd} v(xdut.xswitch.gate4n)={start_level*vdd}
+ v(xdut.xswitch.control4p)={start_level*vdd} v(xdut.xswitch.control4n)={start_level*vdd}

* nothing switches, so the step may grow
.tran 1n 3u 0 20n
.save i(vdd) i(vibias) i(evcm) v(xdut.xia) v(xdut.xamp.xcore.xmain_xa)
.control

* The VCM pin's current counts too, because the ADC's reference supplies it.
* start from VSS
run
meas tran supply_low avg i(vdd) from=2u to=3u
meas tran bias_low avg i(vibias) from=2u to=3u
meas tran vcm_low avg i(evcm) from=2u to=3u
meas tran xia_start_low find v(xdut.xia) at=0
let low_na = 1e9*(bias_low - supply_low + abs(vcm_low))

* start from VDD
alterparam start_level = 1
reset
run
meas tran supply_high avg i(vdd) from=2u to=3u
meas tran bias_high avg i(vibias) from=2u to=3u
meas tran vcm_high avg i(evcm) from=2u to=3u
meas tran xia_start_high find v(xdut.xia) at=0

let high_na = 1e9*(bias_high - supply_high + abs(vcm_high))
let low_na = tran1.low_na
let current_na = high_na
if low_na > high_na
  let current_na = low_na
end
print low_na high_na current_na
.endc
.end
