noise bench: sampled and held output noise of the sampler, an estimate from .noise
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc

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
rma_dc mia xa_ref 1meg noisy=0
rmb_dc mib xb_ref 1meg noisy=0

* charge on the sampling capacitors, both sides
bstored stored 0 v = v(xswitch.lp) - v(rp) - v(xswitch.ln) + v(rn)

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(rp)={0.48*vdd} v(rn)={0.48*vdd}
+ v(auxp)={0.48*vdd} v(auxn)={0.48*vdd} v(o1p)={vdd-0.45} v(o1n)={vdd-0.45}
+ v(mia)={vdd-0.45} v(mib)={vdd-0.45} v(xia)={vdd-0.45} v(xib)={vdd-0.45} v(vctrl)={vdd/2}

* Noise below 100 kHz is taken out by the offset storing, which runs every period. Above
* that both phases are counted in full and added as if uncorrelated, so the estimate errs
* high where the op-amp's flicker noise reaches into the megahertz range.
.control
set wr_singlescale
set wr_vecnames

* sampling: voltage across the capacitors when S3 opens
noise v(stored) vinp_src dec 20 100k 10g
setplot noise1
let density = onoise_spectrum
wrdata noise_sample.dat density

* hold: op-amp noise at the outputs through the flip-around loop
alter vsel dc = 1
noise v(outp, outn) vinp_src dec 20 100k 10g
setplot noise3
let density = onoise_spectrum
wrdata noise_hold.dat density

let noise_sample_uv = 1e6*noise2.onoise_total
let noise_hold_uv = 1e6*noise4.onoise_total
let noise_uv = sqrt(noise_sample_uv^2 + noise_hold_uv^2)
print noise_sample_uv noise_hold_uv noise_uv
.endc
.end
