stability bench: loop gains by Tian's method with the clock held in each phase
.param per=100n
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/held_clock.inc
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

* main-stage gates follow the first stage at DC
rma_dc mia xa_ref 1meg
rmb_dc mib xb_ref 1meg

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
