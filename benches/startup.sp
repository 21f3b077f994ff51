startup bench: supply ramp with PD low from every node at 0 V, 0.3 V in
.param per=100n counter_state=0 latched=0
vdd vdd 0 pwl(0 {latched*vdd} 1u {vdd})
.include $ROOT/benches/fixture.inc
xdut vdd 0 inp inn outp outn vcm ibias clk pd park tcon atbp atbn rhs_sampler

vclku clku 0 pulse(0 1 {per/2} 200p 200p {per/2-200p} {per})
bclk clk_src 0 v = v(vdd)*v(clku)
vpd pd 0 0
vpark park 0 0
vtcon tcon 0 0
binp inp_src 0 v = v(vcm) + 0.15
binn inn_src 0 v = v(vcm) - 0.15

* A slight lead on the true outputs tips the counter latches to 'finished' as the
* supply rises (counter_state = 1), as silicon may power up; 0 leaves every node at 0 V.
.ic v(xdut.xclock.first_q)={0.05*counter_state + latched*vdd}
+ v(xdut.xclock.second_q)={0.05*counter_state + latched*vdd}
+ v(xdut.xclock.third_q)={0.05*counter_state + latched*vdd}
+ v(xdut.xclock.fourth_q)={0.05*counter_state + latched*vdd}

* latched start (latched = 1): supply up, power-on reset and counter done, so no preset
* helps. The op-amp inputs and outputs sit at 0 V and the first-stage outputs and both
* second-stage gates at VDD, which is the latched operating point of the op-amp.
* VDD, clear_n and the reset capacitor's inner node (1 inside the kit's cap_cmim) are set
* too. Under uic an unset node starts at 0 V, and VDD stepping up or the capacitor
* sharing its charge would fire the power-on reset and run a preset after all.
.ic v(vdd)={latched*vdd} v(xdut.xclock.por_node)={latched*vdd} v(xdut.xclock.xcpor.1)={latched*vdd}
+ v(xdut.xclock.por_raw)=0 v(xdut.xclock.clear_n)={latched*vdd}
+ v(xdut.o1p)={latched*vdd} v(xdut.o1n)={latched*vdd} v(xdut.mia)={latched*vdd} v(xdut.mib)={latched*vdd}
+ v(xdut.xia)={latched*vdd} v(xdut.xib)={latched*vdd} v(xdut.rp)=0 v(xdut.rn)=0 v(outp)=0 v(outn)=0

* Breakpoints just after each rising CLK edge in the latched start, where S4's bootstrap
* lifts its gate. Without them that run stopped there at cold with 'timestep too small'.
* The other two runs get one breakpoint only, so their steps are as before.
vbreak breakpoints 0 pulse(0 1 {per/2+0.8n} 0.4n 0.4n 0.4n {per + (1 - latched)*10u})
rbreak breakpoints 0 1meg
.tran 1n 2.8u uic
.save v(outp) v(outn) v(clk) v(vdd) v(xdut.pre)
.control
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
let clk = v(clk)
let ref = v(vdd)
wrdata startup.dat vout clk ref
alterparam counter_state = 1
reset
run
let vout = v(outp) - v(outn)
let clk = v(clk)
let ref = v(vdd)
wrdata startup_finished.dat vout clk ref
alterparam counter_state = 0
alterparam latched = 1
reset
tran 1n 2.8u uic
let vout = v(outp) - v(outn)
let clk = v(clk)
let ref = v(vdd)
wrdata startup_latched.dat vout clk ref
.endc
.end
