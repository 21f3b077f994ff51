model S1 block: bootstrapped S1 and C on both sides, opposite ramps over the signal span
.param per=100n span=0.25
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
rclk clk_src clk 50
vpd pd 0 0
vpark park 0 0
vtcon tcon 0 0
xclock vdd 0 clk pd park tcon phs phsb php phpb phse phseb phh phhb phhe phheb pre preb pdi pdib tm tmb rhs_clockgen

* ramps through the second half of the second sample phase, after a hold has charged the boot caps
vinp inp 0 pwl(0 {vdd/2-span} {per+20n} {vdd/2-span} {per+45n} {vdd/2+span} {per+50n} {vdd/2+span})
vinn inn 0 pwl(0 {vdd/2+span} {per+20n} {vdd/2+span} {per+45n} {vdd/2-span} {per+50n} {vdd/2-span})

* op-amp side at its working levels
vicm vicm 0 {0.42*vdd}
vcm vcm 0 {vdd/2}
vrp rp 0 {0.42*vdd}
vrn rn 0 {0.42*vdd}
vauxp auxp 0 {0.42*vdd}
vauxn auxn 0 {0.42*vdd}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vo1p o1p 0 {vdd/2}
vo1n o1n 0 {vdd/2}
cmia mia 0 0.5p
cmib mib 0 0.5p
cxia xia 0 0.2p
cxib xib 0 0.2p
catbp atbp 0 5p
catbn atbn 0 5p
xswitch vdd 0 inp inn outp outn auxp auxn o1p o1n mia mib xia xib rp rn vcm vicm atbp atbn
+ phs phsb php phpb phse phseb phh phhb phhe phheb pre preb tm tmb rhs_switches

.tran 0.1n {per+47n} {per+15n}
.save v(inp) v(inn) v(xswitch.lp) v(xswitch.ln) i(vinp) i(vinn)
.control
run
let inp = v(inp)
let inn = v(inn)
let lp = v(xswitch.lp)
let ln = v(xswitch.ln)
let ipos = -i(vinp)
let ineg = -i(vinn)
set wr_singlescale
set wr_vecnames
wrdata model_s1.dat inp inn lp ln ipos ineg
.endc
.end
