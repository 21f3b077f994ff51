clockgen bench: phase gaps and edge order of the clock generator on its real loads
.param per=100n
vdd vdd 0 {vdd}

xclock vdd 0 clk pd park tcon phs phsb php phpb phse phseb phh phhb phhe phheb pre preb
+ pdi pdib tm tmb rhs_clockgen
rclk clk_src clk 50
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* power-down released at 120 ns, so the preset ends at the fourth rising CLK edge after it
vpd pd 0 pwl(0 {vdd} 120n {vdd} 120.2n 0)
vpark park 0 0
vtcon tcon 0 0

* The lines drive the switch array, the CMFB and the core's preset devices, with every
* signal node held at its level in operation, plus about 15 fF of wire a line.
.include $ROOT/benches/clockgen_core_load.inc
xswitch vdd 0 vcm vcm vcm vcm vicm vicm stage1 stage1 stage1 stage1 stage1 stage1 vicm vicm
+ vcm vicm vcm vcm phs phsb php phpb phse phseb phh phhb phhe phheb pre preb tm tmb rhs_switches
xcmfb vdd 0 vcm vcm vicm vicm vcm vicm vcm vcm phh phhb phhe phheb phs phsb pre preb rhs_cmfb
xcore vdd 0 pre preb vcm core_preset_load

* signal levels
evcm vcm 0 vdd 0 0.5
evicm vicm 0 vdd 0 0.48
* first-stage outputs a main PMOS VSG under the supply
vstage1 vdd stage1 0.45

* wire
cphs phs 0 15f
cphsb phsb 0 15f
cphp php 0 15f
cphpb phpb 0 15f
cphse phse 0 15f
cphseb phseb 0 15f
cphh phh 0 15f
cphhb phhb 0 15f
cphhe phhe 0 15f
cphheb phheb 0 15f
cpre pre 0 15f
cpreb preb 0 15f

* edges of the fourth period
.tran 0.1n {6*per}
.meas tran sample_rise when v(phs)={vdd/2} rise=1 td={3*per}
.meas tran sample_fall when v(phs)={vdd/2} fall=1 td={3*per}
.meas tran pre_fall when v(php)={vdd/2} fall=1 td={3*per}
.meas tran early_rise when v(phse)={vdd/2} rise=1 td={3*per}
.meas tran early_fall when v(phse)={vdd/2} fall=1 td={3*per}
.meas tran hold_rise when v(phh)={vdd/2} rise=1 td={3*per}
.meas tran hold_fall when v(phh)={vdd/2} fall=1 td={3*per}
.meas tran hold_early_rise when v(phhe)={vdd/2} rise=1 td={3*per}
.meas tran hold_early_fall when v(phhe)={vdd/2} fall=1 td={3*per}
.meas tran gap_ns param='1e9*(sample_rise - hold_fall)'
.meas tran gap_ns param='1e9*(min(hold_rise, hold_early_rise) - sample_fall)'
.meas tran phse_lead_ns param='1e9*(sample_fall - early_fall)'
.meas tran phhe_lead_ns param='1e9*(hold_fall - hold_early_fall)'
.meas tran php_gap_ns param='1e9*(early_rise - pre_fall)'
.meas tran php_width_ns param='1e9*(pre_fall - sample_rise)'
.meas tran preset_end when v(pre)={vdd/2} fall=1
.meas tran preset_release_ns param='1e9*(preset_end - 120n)'
.end
