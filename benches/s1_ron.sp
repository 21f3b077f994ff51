s1_ron bench: on-resistance of the bootstrapped S1 over the signal span
.param per=100n
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
rclk clk_src clk 50
vpd pd 0 0
vpark park 0 0
vtcon tcon 0 0
xclock vdd 0 clk pd park tcon phs phsb php phpb phse phseb phh phhb phhe phheb pre preb pdi pdib tm tmb rhs_clockgen

* input ramps 0.32 to 0.82 V through the second half of each sample phase
vin inp 0 pwl(0 0.32 {per+20n} 0.32 {per+45n} 0.82 {per+55n} 0.32 {2*per+20n} 0.32 {2*per+45n} 0.82 {2*per+55n} 0.32)
vinn inn 0 0.57
vicm vicm 0 0.5
vcm vcm 0 {vdd/2}
vrp rp 0 0.5
vrn rn 0 0.5
vauxp auxp 0 0.5
vauxn auxn 0 0.5
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vo1p o1p 0 0.6
vo1n o1n 0 0.6
cmia mia 0 0.5p
cmib mib 0 0.5p
cxia xia 0 0.2p
cxib xib 0 0.2p
catbp atbp 0 5p
catbn atbn 0 5p
xswitch vdd 0 inp inn outp outn auxp auxn o1p o1n mia mib xia xib rp rn vcm vicm atbp atbn
+ phs phsb php phpb phse phseb phh phhb phhe phheb pre preb tm tmb rhs_switches

.tran 20p {2*per+60n}
.meas tran i_mid find i(vin) at={2*per+32.5n}
.control
run
* ramp of the second period, ends trimmed
let t0 = 2*100n + 22n
let t1 = 2*100n + 43n
let vin_now = v(inp)
let ron = (v(inp) - v(xswitch.lp)) / (-i(vin))
meas tran ron_low find ron when v(inp)=0.34 rise=2
meas tran ron_high find ron when v(inp)=0.80 rise=2
meas tran ron_max max ron from=222n to=243n
meas tran ron_min min ron from=222n to=243n
let ron_variation_ohm = ron_max - ron_min
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_variation_ohm = $&ron_variation_ohm"
.endc
.end
