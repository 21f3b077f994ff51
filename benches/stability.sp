stability bench: loop gains by Tian's method with the clock held in each phase
.param per=100n
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc

* clock held low (sampling) or high (hold) through vsel
vsel sel 0 0
bclk clk_src 0 v = v(vdd)*v(sel)
vinp_src inp_src vcm 0
vinn_src inn_src vcm 0
vpd pd 0 0
vpark park 0 0
vtcon tcon 0 0

* the sampler drawn out, with probes at the op-amp inputs (differential) and at the
* outputs of the stage that closes the loop (common mode)
xclock vdd 0 clk pd park tcon phs phsb php phpb phse phseb phh phhb pre preb pdi pdib tm tmb rhs_clockgen
xinput vdd 0 ibias pdi pdib rn_amp rp_amp o1p o1n vctrl vbcm vicm vbn vbna rhs_input_stage
xmain vdd 0 mia mib mp_x mn_x vbn pre preb rhs_main_stage
xaux vdd 0 xia xib ap_x an_x vbna rhs_aux_stage
xcmfb vdd 0 outp outn auxp auxn vcm vicm vbcm vctrl phh phhb phs phsb pre preb rhs_cmfb
xswitch vdd 0 inp inn outp outn auxp auxn o1p o1n mia mib xia xib rp rn vcm vicm atbp atbn
+ phs phsb php phpb phse phseb phh phhb pre preb tm tmb rhs_switches

vprobe_p rp_amp rp dc 0 ac 0
iprobe_p 0 rp_amp dc 0 ac 0
vprobe_n rn_amp rn dc 0 ac 0
iprobe_n 0 rn_amp dc 0 ac 0
vprobe_mp mp_x outp dc 0 ac 0
iprobe_mp 0 mp_x dc 0 ac 0
vprobe_mn mn_x outn dc 0 ac 0
iprobe_mn 0 mn_x dc 0 ac 0
vprobe_ap ap_x auxp dc 0 ac 0
iprobe_ap 0 ap_x dc 0 ac 0
vprobe_an an_x auxn dc 0 ac 0
iprobe_an 0 an_x dc 0 ac 0

* DC only: the charge that the capacitors hold in operation. 10 Gohm puts these
* poles below 100 Hz, far under every loop's crossover.
brp_ref rp_ref 0 v = v(outp) - v(vcm) + v(vicm)
brn_ref rn_ref 0 v = v(outn) - v(vcm) + v(vicm)
rrp_dc rp rp_ref 10G
rrn_dc rn rn_ref 10G
bctl_ref ctl_ref 0 v = v(vbcm) + v(sel)*((v(outp)+v(outn))/2 - v(vcm))
+ + (1-v(sel))*((v(auxp)+v(auxn))/2 - v(vicm))
rctl_dc vctrl ctl_ref 10G
bxa_ref xa_ref 0 v = v(o1n)
bxb_ref xb_ref 0 v = v(o1p)
rxa_dc xia xa_ref 10G
rxb_dc xib xb_ref 10G
rma_dc mia xa_ref 10G
rmb_dc mib xb_ref 10G

.control
set wr_singlescale
set wr_vecnames
let phase = 0
set cm = a
foreach name sample hold
  if phase = 1
    alter vsel dc = 1
  end
  * differential, voltage then current
  alter vprobe_p acmag = 1
  alter vprobe_n acmag = 1
  alter @vprobe_n[acphase] = 180
  ac dec 20 1k 10g
  let a = (v(rp_amp) - v(rn_amp))/2
  wrdata stab_{$name}_dm_v.dat a
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0
  alter iprobe_p acmag = 1
  alter iprobe_n acmag = 1
  alter @iprobe_n[acphase] = 180
  ac dec 20 1k 10g
  let d = (i(vprobe_p) - i(vprobe_n))/2
  wrdata stab_{$name}_dm_i.dat d
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 0
  * common mode at the outputs of the stage in the loop
  alter vprobe_{$cm}p acmag = 1
  alter vprobe_{$cm}n acmag = 1
  ac dec 20 1k 10g
  let a = (v({$cm}p_x) + v({$cm}n_x))/2
  wrdata stab_{$name}_cm_v.dat a
  alter vprobe_{$cm}p acmag = 0
  alter vprobe_{$cm}n acmag = 0
  alter iprobe_{$cm}p acmag = 1
  alter iprobe_{$cm}n acmag = 1
  ac dec 20 1k 10g
  let d = (i(vprobe_{$cm}p) + i(vprobe_{$cm}n))/2
  wrdata stab_{$name}_cm_i.dat d
  alter iprobe_{$cm}p acmag = 0
  alter iprobe_{$cm}n acmag = 0
  set cm = m
  let phase = phase + 1
end
.endc
.end
