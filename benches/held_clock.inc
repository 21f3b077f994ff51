* the sampler's clock held in one phase (sel = 0 sampling, sel = 1 hold), preset and
* power-down off, with the DC charges that the capacitors hold in operation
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

* DC only: 100 H chokes set the charges and open above a few kHz. The chokes, the reference
* sources and the 1 Mohm paths (noisy=0) add no noise of their own. In hold the op-amp
* inputs take their common mode from VICM, as they do once the output sits at VCM. In
* sampling they follow the auxiliary outputs, so S3 carries no DC current, and the floor at
* VICM - 0.15 V keeps the latched point out.
brp_ref rp_ref 0 v = v(sel)*(v(vicm) + (v(outp) - v(outn))/2)
+ + (1 - v(sel))*max(v(auxp), v(vicm) - 0.15)
brn_ref rn_ref 0 v = v(sel)*(v(vicm) - (v(outp) - v(outn))/2)
+ + (1 - v(sel))*max(v(auxn), v(vicm) - 0.15)
lrp_dc rp rp_ref 100
lrn_dc rn rn_ref 100

* boot capacitors charged to VDD, so S1 conducts with its gate VDD above the input in
* sampling, and S4 with its gate VDD above the plate in hold
bgatep_ref gatep_ref 0 v = (1 - v(sel))*(v(inp) + v(vdd))
bgaten_ref gaten_ref 0 v = (1 - v(sel))*(v(inn) + v(vdd))
lgatep_dc xswitch.gatep gatep_ref 100
lgaten_dc xswitch.gaten gaten_ref 100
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

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(rp)={0.48*vdd} v(rn)={0.48*vdd}
+ v(auxp)={0.48*vdd} v(auxn)={0.48*vdd} v(o1p)={vdd-0.45} v(o1n)={vdd-0.45}
+ v(mia)={vdd-0.45} v(mib)={vdd-0.45} v(xia)={vdd-0.45} v(xib)={vdd-0.45} v(vctrl)={vdd/2}
