* rideholdsampler bench fixture
.include $ROOT/netlist/rhs_opamp_core.spice
.include $ROOT/netlist/rhs_opamp.spice
.include $ROOT/netlist/rhs_sampler.spice

* bias current from a kit PMOS mirror
ibref ibref 0 10u
* An ideal source on a lightly loaded diode node stalled the step control at looser
* tolerances, so the bench reference is decoupled as a bias line would be.
cibref ibref 0 10p
rbref ibref 0 10meg
xmref ibref ibref vdd_bias vdd_bias sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout ibias_m ibref vdd_bias vdd_bias sg13_lv_pmos w=4u l=2u ng=1 m=1
ebias_supply vdd_bias 0 vdd 0 1
vibias ibias_m ibias 0
* the IBIAS line's own capacitance, which also keeps the step control off the diode node
cibias ibias 0 1p

* clock through 50 ohm
rclk clk_src clk 50

* input through 500 ohm per side
rinp inp_src inp 500
rinn inn_src inn 500

* loads, ADC reference and test bus
evcm vcm 0 vdd 0 0.5
cloadp outp 0 2p
cloadn outn 0 2p
catbp atbp 0 5p
catbn atbn 0 5p
ratbp atbp vcm 10meg
ratbn atbn vcm 10meg

