readout reference: op-amp input offset at DC with the clock held low
.param per=100n
vdd vdd 0 {vdd}
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

vinp_src inp_src vcm 0
vinn_src inn_src vcm 0
vclk clk_src 0 0
vpd pd 0 0
vpark park 0 0
vtcon tcon 0 0

* The sampler and its fixture come first and in the order of the test-mode deck, so both
* decks draw the same mismatch sample from the same seed. Nothing below draws.

* The CMFB control and the main stage inputs have no DC path. A choke gives the control
* node its switched-capacitor level (VBCM plus the auxiliary CM error) and 1 Mohm ties
* each main input to its first-stage output, as S5 would.
bctl_ref ctl_ref 0 v = v(xdut.xamp.vbcm) + (v(xdut.auxp) + v(xdut.auxn))/2 - v(xdut.vicm)
lctl xdut.xamp.xcmfb.ctla ctl_ref 100
rmia xdut.mia xdut.o1n 1meg
rmib xdut.mib xdut.o1p 1meg

* The preset counter has two stable states at DC, so the finished one is forced.
rfinished xdut.xclock.fourth_q vdd 100
rfinished_n xdut.xclock.fourth_qb 0 100

* op-amp at its working point
.nodeset v(xdut.rp)={0.48*vdd} v(xdut.rn)={0.48*vdd} v(xdut.auxp)={0.48*vdd} v(xdut.auxn)={0.48*vdd}
+ v(xdut.o1p)={vdd-0.45} v(xdut.o1n)={vdd-0.45} v(xdut.xia)={vdd-0.45} v(xdut.xib)={vdd-0.45}

.control
op
let offset = v(xdut.rp) - v(xdut.rn)
let input_cm = (v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vicm)
let preset = v(xdut.pre)
let sample = v(xdut.phse)
print offset input_cm preset sample
.endc
.end
