* the sampler with its clock held in one phase, for .noise
.include $ROOT/benches/held_clock.inc
vinp_src inp_src vcm 0 ac 1
vinn_src inn_src vcm 0

* the sampler drawn out as in the stability bench
xcore vdd 0 ibias pdi pdib rn rp o1p o1n mia mib xia xib outp outn auxp auxn
+ vcm vicm vbcm vctrl pre preb rhs_opamp_core
xcmfb vdd 0 outp outn auxp auxn vcm vicm vbcm vctrl phh phhb phh phhb phs phsb pre preb rhs_cmfb
xswitch vdd 0 inp inn outp outn auxp auxn o1p o1n mia mib xia xib rp rn vcm vicm atbp atbn
+ phs phsb php phpb phse phseb phh phhb phh phhb pre preb tm tmb rhs_switches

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
