core bench: hold-loop gain of the op-amp core alone by Tian's method
.include $ROOT/netlist/rhs_opamp_core.spice
vdd vdd 0 {vdd}

* bias current from a kit PMOS mirror
ibref ibref 0 10u
cibref ibref 0 1p
rbref ibref 0 10meg
xmref ibref ibref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout ibias ibref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* references and held phase levels, preset and power-down off
evcm vcm 0 vdd 0 0.5
vlow low 0 0
* the hold-phase switch gates follow the supply at every corner
vhigh high vdd 0

* core, with probes at its inputs
xcore vdd 0 ibias low high rn_amp rp_amp o1p o1n mia mib xia xib outp outn auxp auxn
+ vcm vicm vbcm vctrl low high rhs_opamp_core
vprobe_p rp_amp rp dc 0 ac 0
iprobe_p 0 rp_amp dc 0 ac 0
vprobe_n rn_amp rn dc 0 ac 0
iprobe_n 0 rn_amp dc 0 ac 0

* S5 closed, with its dummies
xs5na o1n high mia 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xs5pa o1n low mia vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xs5dna mia low mia 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs5dpa mia high mia vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xs5nb o1p high mib 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xs5pb o1p low mib vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xs5dnb mib low mib 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xs5dpb mib high mib vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1

* S2 open, loading the first-stage outputs
xs2na o1n low xia 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xs2pa o1n high xia vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xs2nb o1p low xib 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xs2pb o1p high xib vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* S4 closed, flipping the sampling capacitors around the core. Its bootstrap holds the
* gate VDD above the plate side, which a source stands in for here.
xs4p outp gate4p lp 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xs4n outn gate4n ln 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
eboot4p gate4p lp vdd 0 1
eboot4n gate4n ln vdd 0 1
xcp rp lp cap_cmim w=27.7u l=27.7u m=1
xcn rn ln cap_cmim w=27.7u l=27.7u m=1

* S1, S3 and S6 open, loading the plates
xs1p inp 0 lp 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xs1n inn 0 ln 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
rinp inp vcm 500
rinn inn vcm 500
xs3np auxp low rp 0 sg13_lv_nmos w=28u l=0.13u ng=8 m=1
xs3pp auxp high rp vdd sg13_lv_pmos w=28u l=0.13u ng=8 m=1
xs3dnp rp high rp 0 sg13_lv_nmos w=14u l=0.13u ng=4 m=1
xs3dpp rp low rp vdd sg13_lv_pmos w=14u l=0.13u ng=4 m=1
xs3nn auxn low rn 0 sg13_lv_nmos w=28u l=0.13u ng=8 m=1
xs3pn auxn high rn vdd sg13_lv_pmos w=28u l=0.13u ng=8 m=1
xs3dnn rn high rn 0 sg13_lv_nmos w=14u l=0.13u ng=4 m=1
xs3dpn rn low rn vdd sg13_lv_pmos w=14u l=0.13u ng=4 m=1
xs6 rp low rn 0 sg13_lv_nmos w=12u l=0.13u ng=4 m=1

* park switches open
xparknop outp low vcm 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=1
xparkpop outp high vcm vdd sg13_lv_pmos w=20u l=0.13u ng=8 m=1
xparknon outn low vcm 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=1
xparkpon outn high vcm vdd sg13_lv_pmos w=20u l=0.13u ng=8 m=1
xparknrp rp low vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xparkprp rp high vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xparknrn rn low vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xparkprn rn high vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* loads: 2 pF, the CMFB sense capacitors and the switch-array wiring
cloadp outp 0 2p
cloadn outn 0 2p
xsensep vctrl outp cap_cmim w=10u l=10u m=1
xsensen vctrl outn cap_cmim w=10u l=10u m=1
cwirelp lp 0 25f
cwireln ln 0 25f
cwirerp rp 0 5f
cwirern rn 0 5f
cwireop outp 0 13f
cwireon outn 0 13f

* DC only, as in the stability bench: 100 H chokes set the op-amp input common mode to
* VICM, the stored differential charge and the CMFB control level, and open above a few kHz.
brp_ref rp_ref 0 v = v(vicm) + (v(outp) - v(outn))/2
brn_ref rn_ref 0 v = v(vicm) - (v(outp) - v(outn))/2
lrp_dc rp rp_ref 100
lrn_dc rn rn_ref 100
bctl_ref ctl_ref 0 v = v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)
lctl_dc vctrl ctl_ref 100
* the auxiliary inputs float in hold; 1 Mohm keeps them at the first-stage level
bxa_ref xa_ref 0 v = v(o1n)
bxb_ref xb_ref 0 v = v(o1p)
rxa_dc xia xa_ref 1meg
rxb_dc xib xb_ref 1meg

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(rp)={0.48*vdd} v(rn)={0.48*vdd}
+ v(o1p)={vdd-0.45} v(o1n)={vdd-0.45} v(mia)={vdd-0.45} v(mib)={vdd-0.45}
+ v(xia)={vdd-0.45} v(xib)={vdd-0.45} v(vctrl)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
alter vprobe_p acmag = 1
alter vprobe_n acmag = 1
alter @vprobe_n[acphase] = 180
ac dec 20 10k 10g
let a = (v(rp_amp) - v(rn_amp))/2
wrdata core_hold_v.dat a
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 1
alter iprobe_n acmag = 1
alter @iprobe_n[acphase] = 180
ac dec 20 10k 10g
let d = (i(vprobe_p) - i(vprobe_n))/2
wrdata core_hold_i.dat d
.endc
.end
