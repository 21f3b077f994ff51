stability bench: loop gains by Tian's method with the clock held in each phase
.param per=100n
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
vinp_src inp_src vcm 0
vinn_src inn_src vcm 0

* the sampler drawn out, with probes at the op-amp inputs (differential) and at the
* outputs of the stage that closes the loop (common mode)
xcore vdd 0 ibias pdi pdib rn_amp rp_amp o1p o1n mia mib xia xib mp_x mn_x ap_x an_x
+ vcm vicm vbcm vctrl pre preb rhs_opamp_core
xcmfb vdd 0 outp outn auxp auxn vcm vicm vbcm vctrl phh phhb phh phhb phs phsb pre preb rhs_cmfb
xswitch vdd 0 inp inn outp outn auxp auxn o1p o1n mia mib xia xib rp rn vcm vicm atbp atbn
+ phs phsb php phpb phse phseb phh phhb phh phhb pre preb tm tmb rhs_switches

vprobe_p rp_amp rp dc 0 ac 0
iprobe_p 0 rp_amp dc 0 ac 0
vprobe_n rn_amp rn dc 0 ac 0
iprobe_n 0 rn_amp dc 0 ac 0
vprobe_mp outp mp_x dc 0 ac 0
iprobe_mp 0 outp dc 0 ac 0
vprobe_mn outn mn_x dc 0 ac 0
iprobe_mn 0 outn dc 0 ac 0
vprobe_ap auxp ap_x dc 0 ac 0
iprobe_ap 0 auxp dc 0 ac 0
vprobe_an auxn an_x dc 0 ac 0
iprobe_an 0 auxn dc 0 ac 0

* DC only: the charge that the capacitors hold in operation. 100 H chokes set the DC and
* open above a few kHz. In hold the op-amp inputs take their common mode from VICM, as they
* do once the output sits at VCM. In sampling they follow the auxiliary outputs, so S3
* carries no DC current, and the floor at VICM - 0.15 V keeps the latched point out.
brp_ref rp_ref 0 v = v(sel)*(v(vicm) + (v(outp) - v(outn))/2)
+ + (1 - v(sel))*max(v(auxp), v(vicm) - 0.15)
brn_ref rn_ref 0 v = v(sel)*(v(vicm) - (v(outp) - v(outn))/2)
+ + (1 - v(sel))*max(v(auxn), v(vicm) - 0.15)
lrp_dc rp rp_ref 100
lrn_dc rn rn_ref 100

* boot capacitors charged to VDD, so S1 conducts with its gate VDD above the input in sampling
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
rxa_dc xia xa_ref 1meg
rxb_dc xib xb_ref 1meg
rma_dc mia xa_ref 1meg
rmb_dc mib xb_ref 1meg

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(rp)={0.48*vdd} v(rn)={0.48*vdd}
+ v(auxp)={0.48*vdd} v(auxn)={0.48*vdd} v(o1p)={vdd-0.45} v(o1n)={vdd-0.45}
+ v(mia)={vdd-0.45} v(mib)={vdd-0.45} v(xia)={vdd-0.45} v(xib)={vdd-0.45} v(vctrl)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
let phase = 0
set cm = a
set node = aux
foreach name sample hold
  if phase = 1
    alter vsel dc = 1
  end
  * differential, voltage then current
  alter vprobe_p acmag = 1
  alter vprobe_n acmag = 1
  alter @vprobe_n[acphase] = 180
  ac dec 20 10k 10g
  let a = (v(rp_amp) - v(rn_amp))/2
  wrdata stab_{$name}_dm_v.dat a
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0
  alter iprobe_p acmag = 1
  alter iprobe_n acmag = 1
  alter @iprobe_n[acphase] = 180
  ac dec 20 10k 10g
  let d = (i(vprobe_p) - i(vprobe_n))/2
  wrdata stab_{$name}_dm_i.dat d
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 0
  * common mode at the outputs of the stage in the loop
  alter vprobe_{$cm}p acmag = 1
  alter vprobe_{$cm}n acmag = 1
  ac dec 20 10k 10g
  let a = (v({$node}p) + v({$node}n))/2
  wrdata stab_{$name}_cm_v.dat a
  alter vprobe_{$cm}p acmag = 0
  alter vprobe_{$cm}n acmag = 0
  alter iprobe_{$cm}p acmag = 1
  alter iprobe_{$cm}n acmag = 1
  ac dec 20 10k 10g
  let d = (i(vprobe_{$cm}p) + i(vprobe_{$cm}n))/2
  wrdata stab_{$name}_cm_i.dat d
  alter iprobe_{$cm}p acmag = 0
  alter iprobe_{$cm}n acmag = 0
  set cm = m
  set node = out
  let phase = phase + 1
end
.endc
.end
