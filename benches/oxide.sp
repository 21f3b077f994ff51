oxide bench: gate-oxide voltages of the switches and the bootstrap with full-scale steps
.param per=100n incm_mv=50
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

* full-scale steps every period, input common mode at the top of its range
vdiff vd 0 pulse(-0.4 0.4 {4.55*per} 1n 1n {per-1n} {2*per})
binp inp_src 0 v = v(vcm) + {incm_mv*1m} + v(vd)/2
binn inn_src 0 v = v(vcm) + {incm_mv*1m} - v(vd)/2
vclk clk_src 0 pulse(0 {vdd} {per/2} 200p 200p {per/2-200p} {per})
* PD for the first 10 ns, so every run starts parked and the preset counts from a known state
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vpark park 0 0
vtcon tcon 0 0

.tran 0.2n {8.7*per}
* every net that a device of the switch array or the CMFB touches
.save v(vdd) v(inp) v(inn) v(outp) v(outn) v(vcm) v(atbp) v(atbn)
.save v(xdut.auxp) v(xdut.auxn) v(xdut.o1p) v(xdut.o1n) v(xdut.mia) v(xdut.mib)
+ v(xdut.xia) v(xdut.xib) v(xdut.rp) v(xdut.rn) v(xdut.vicm)
.save v(xdut.phs) v(xdut.phsb) v(xdut.php) v(xdut.phpb) v(xdut.phse) v(xdut.phseb)
+ v(xdut.phh) v(xdut.phhb) v(xdut.phhe) v(xdut.phheb) v(xdut.pre) v(xdut.preb)
+ v(xdut.tm) v(xdut.tmb)
.save v(xdut.xswitch.lp) v(xdut.xswitch.ln) v(xdut.xswitch.gatep) v(xdut.xswitch.gaten)
+ v(xdut.xswitch.topp) v(xdut.xswitch.topn) v(xdut.xswitch.bottomp) v(xdut.xswitch.bottomn)
+ v(xdut.xswitch.controlp) v(xdut.xswitch.controln) v(xdut.xswitch.midp) v(xdut.xswitch.midn)
.save v(xdut.xswitch.gate4p) v(xdut.xswitch.gate4n) v(xdut.xswitch.top4p) v(xdut.xswitch.top4n)
+ v(xdut.xswitch.bottom4p) v(xdut.xswitch.bottom4n) v(xdut.xswitch.control4p) v(xdut.xswitch.control4n)
+ v(xdut.xswitch.mid4p) v(xdut.xswitch.mid4n)
.save v(xdut.xamp.vbcm) v(xdut.xamp.vctrl) v(xdut.xamp.xcmfb.ctlm) v(xdut.xamp.xcmfb.ctla)
+ v(xdut.xamp.xcmfb.mainp_out) v(xdut.xamp.xcmfb.mainn_out) v(xdut.xamp.xcmfb.mainp_ctl)
+ v(xdut.xamp.xcmfb.mainn_ctl) v(xdut.xamp.xcmfb.auxp_out) v(xdut.xamp.xcmfb.auxn_out)
+ v(xdut.xamp.xcmfb.auxp_ctl) v(xdut.xamp.xcmfb.auxn_ctl)
.control
run
set wr_singlescale
set wr_vecnames
wrdata oxide.dat all
.endc
.end
