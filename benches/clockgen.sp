clockgen bench: phase gaps and edge order of the clock generator alone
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

* gate loads of the switch array and the CMFB, plus about 15 fF of wire a line
cphs phs 0 30f
cphsb phsb 0 65f
cphp php 0 45f
cphpb phpb 0 15f
cphse phse 0 100f
cphseb phseb 0 65f
cphh phh 0 115f
cphhb phhb 0 215f
cphhe phhe 0 25f
cphheb phheb 0 30f
cpre pre 0 135f
cpreb preb 0 210f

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
