* the sampler with its clock held in one phase, for .noise
* phases held for sampling (sel = 0) or hold (sel = 1), preset and power-down off
vsel sel 0 0
bphs phs 0 v = v(vdd)*(1 - v(sel))
bphsb phsb 0 v = v(vdd)*v(sel)
bphse phse 0 v = v(vdd)*(1 - v(sel))
bphseb phseb 0 v = v(vdd)*v(sel)
bphh phh 0 v = v(vdd)*v(sel)
bphhb phhb 0 v = v(vdd)*(1 - v(sel))
vphp php 0 0
bphpb phpb 0 v = v(vdd)
vpre pre 0 0
bpreb preb 0 v = v(vdd)
vpdi pdi 0 0
bpdib pdib 0 v = v(vdd)
vtm tm 0 0
btmb tmb 0 v = v(vdd)
vinp_src inp_src vcm 0 ac 1
vinn_src inn_src vcm 0

* the sampler drawn out as in the stability bench
xcore vdd 0 ibias pdi pdib rn rp o1p o1n mia mib xia xib outp outn auxp auxn
+ vcm vicm vbcm vctrl pre preb rhs_opamp_core
xcmfb vdd 0 outp outn auxp auxn vcm vicm vbcm vctrl phh phhb phh phhb phs phsb pre preb rhs_cmfb
xswitch vdd 0 inp inn outp outn auxp auxn o1p o1n mia mib xia xib rp rn vcm vicm atbp atbn
+ phs phsb php phpb phse phseb phh phhb phh phhb pre preb tm tmb rhs_switches

* DC only, as in the stability bench: 100 H chokes set the charges that the capacitors
* hold in operation and open above a few kHz. The chokes, the reference sources and the
* 1 Mohm paths (noisy=0) add no noise of their own.
brp_ref rp_ref 0 v = v(sel)*(v(vicm) + (v(outp) - v(outn))/2)
+ + (1 - v(sel))*max(v(auxp), v(vicm) - 0.15)
brn_ref rn_ref 0 v = v(sel)*(v(vicm) - (v(outp) - v(outn))/2)
+ + (1 - v(sel))*max(v(auxn), v(vicm) - 0.15)
lrp_dc rp rp_ref 100
lrn_dc rn rn_ref 100
bgatep_ref gatep_ref 0 v = (1 - v(sel))*(v(inp) + v(vdd))
bgaten_ref gaten_ref 0 v = (1 - v(sel))*(v(inn) + v(vdd))
lgatep_dc xswitch.gatep gatep_ref 100
lgaten_dc xswitch.gaten gaten_ref 100
* and S4's boot capacitors the same in hold, so its gate rides VDD above the plate
bgate4p_ref gate4p_ref 0 v = v(sel)*(v(xswitch.lp) + v(vdd))
bgate4n_ref gate4n_ref 0 v = v(sel)*(v(xswitch.ln) + v(vdd))
lgate4p_dc xswitch.gate4p gate4p_ref 100
lgate4n_dc xswitch.gate4n gate4n_ref 100
bctl_ref ctl_ref 0 v = v(vbcm) + v(sel)*((v(outp)+v(outn))/2 - v(vcm))
+ + (1-v(sel))*((v(auxp)+v(auxn))/2 - v(vicm))
lctl_dc vctrl ctl_ref 100
bxa_ref xa_ref 0 v = v(o1n)
bxb_ref xb_ref 0 v = v(o1p)
rxa_dc xia xa_ref 1meg noisy=0
rxb_dc xib xb_ref 1meg noisy=0
rma_dc mia ma_ref 1meg noisy=0
rmb_dc mib mb_ref 1meg noisy=0

* In sampling S5 is open and the main stage holds the last sample on its own gates. A DC
* servo sets MIA and MIB so that each output rests at VCM, and the 1 F on its node keeps it
* out of the small-signal circuit. XA and XB keep their own bias resistors.
vfree free 0 1
bma_ref ma_ref 0 v = (1 - v(free))*v(o1n) + v(free)*v(servop)
bmb_ref mb_ref 0 v = (1 - v(free))*v(o1p) + v(free)*v(servon)
vservo_base servo_base 0 {vdd - 0.5}
bservop 0 servop i = v(free)*1m*(v(outp) - v(vcm))
bservon 0 servon i = v(free)*1m*(v(outn) - v(vcm))
rservop servop servo_base 1g noisy=0
rservon servon servo_base 1g noisy=0
cservop servop 0 1
cservon servon 0 1

* charge on the sampling capacitors, both sides
bstored stored 0 v = v(xswitch.lp) - v(rp) - v(xswitch.ln) + v(rn)

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(rp)={0.48*vdd} v(rn)={0.48*vdd}
+ v(auxp)={0.48*vdd} v(auxn)={0.48*vdd} v(o1p)={vdd-0.45} v(o1n)={vdd-0.45}
+ v(mia)={vdd-0.45} v(mib)={vdd-0.45} v(xia)={vdd-0.45} v(xib)={vdd-0.45} v(vctrl)={vdd/2}
