stack bench: VDS over VDSAT of the telescopic stack across the op-amp input CM window
* The stack is judged on the leaf schematics, which the drawn core hides from the cell list.
.include $ROOT/build/netlist/rhs_opamp_core.spice
vdd vdd 0 {vdd}
evcm vcm 0 vdd 0 0.5
vpd pdi 0 0
vpdb pdib 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}

* bias currents from a kit PMOS mirror, as in the sampler fixture
ibref ibref 0 10u
rbref ibref 0 10meg
xmref ibref ibref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmouth ibiash ibref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmouts ibiass ibref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* hold: first stage into the main stage
xhold vdd 0 ibiash pdi pdib inph innh o1ph o1nh ctrlh vbcmh vicmh vbnh vbnah vcm rhs_input_stage
xmain vdd 0 o1nh o1ph outph outnh vbnh pre preb rhs_main_stage
cmainp outph 0 2p
cmainn outnh 0 2p

* sample: first stage into the auxiliary stage
xsample vdd 0 ibiass pdi pdib inps inns o1ps o1ns ctrls vbcms vicms vbns vbnas vcm rhs_input_stage
xaux vdd 0 o1ns o1ps auxp auxn vbnas pre preb pdib rhs_aux_stage
cauxp auxp 0 1.2p
cauxn auxn 0 1.2p

* The switched-capacitor CMFB has no DC path. In steady state its control node sits at
* VBCM plus the sensed CM error, so these sources write that level directly.
bctrlh ctrlh 0 v = v(vbcmh) + 0.5*(v(outph) + v(outnh)) - v(vcm)
bctrls ctrls 0 v = v(vbcms) + 0.5*(v(auxp) + v(auxn)) - v(vicms)

* input CM swept around VICM
vshift shift 0 0
binph inph 0 v = v(vicmh) + v(shift)
binnh innh 0 v = v(vicmh) + v(shift)
binps inps 0 v = v(vicms) + v(shift)
binns inns 0 v = v(vicms) + v(shift)

* The bias has a zero-current state at DC, so start from the working one.
.nodeset v(vicmh)=0.6 v(vicms)=0.6 v(o1ph)=0.6 v(o1nh)=0.6 v(o1ps)=0.6 v(o1ns)=0.6

.dc vshift -0.1 0.1 2.5m
.control
set ndevices = ( xmtail xminp xminn xmncp xmncn xmcmtail xmcmc xmcmr )
set pdevices = ( xmpcp xmpcn xmlp xmln xmlcp xmlcn )
save v(shift) v(vicmh) v(vicms) v(vcm)
foreach stage xhold xsample
  foreach dev $ndevices
    save @n.{$stage}.{$dev}.nsg13_lv_nmos[vsat]
  end
  foreach dev $pdevices
    save @n.{$stage}.{$dev}.nsg13_lv_pmos[vsat]
  end
end
run

* window: VICM +- 45 mV, widened to reach VCM, where the preset parks the inputs.
* The operating margin leaves the park level out.
let offset = v(vcm)[0] - v(vicmh)[0]
let low = -0.045
let high = 0.045
if offset lt low
  let low = offset
end
if offset gt high
  let high = offset
end
let outside = 10*((v(shift) lt low - 1e-6) + (v(shift) gt high + 1e-6))
let beyond = 10*((v(shift) lt -0.045 - 1e-6) + (v(shift) gt 0.045 + 1e-6))
let vicm_v = v(vicmh)[0]
let window_low_mv = 1e3*low
let window_high_mv = 1e3*high
echo "vicm_v = $&vicm_v"
echo "window_low_mv = $&window_low_mv"
echo "window_high_mv = $&window_high_mv"

let worst = 1e4
let operating = 1e4
foreach stage xhold xsample
  foreach dev $ndevices
    let margin = 1e3*vecmin(@n.{$stage}.{$dev}.nsg13_lv_nmos[vsat] + outside)
    let inside = 1e3*vecmin(@n.{$stage}.{$dev}.nsg13_lv_nmos[vsat] + beyond)
    echo "margin_{$stage}_{$dev}_mv = $&margin"
    if margin lt worst
      let worst = margin
    end
    if inside lt operating
      let operating = inside
    end
  end
  foreach dev $pdevices
    let margin = 1e3*vecmin(@n.{$stage}.{$dev}.nsg13_lv_pmos[vsat] + outside)
    let inside = 1e3*vecmin(@n.{$stage}.{$dev}.nsg13_lv_pmos[vsat] + beyond)
    echo "margin_{$stage}_{$dev}_mv = $&margin"
    if margin lt worst
      let worst = margin
    end
    if inside lt operating
      let operating = inside
    end
  end
end
let stack_margin_mv = worst
let operating_margin_mv = operating
echo "stack_margin_mv = $&stack_margin_mv"
echo "operating_margin_mv = $&operating_margin_mv"
.endc
.end
