* test sequencer in d_cosim, count = 8
.model to_digital adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rhs_test_seq.vvp"]
bcount_one count_one 0 v = v(vdd)
vcount_zero count_zero 0 0
aseq_in [clk rst pd test count_zero count_zero count_zero count_zero count_one count_zero count_zero
+ count_zero] [clk_d rst_d pd_d test_d count7 count6 count5 count4 count3 count2 count1 count0]
+ to_digital
aseq [clk_d rst_d pd_d test_d count7 count6 count5 count4 count3 count2 count1 count0]
+ [park_d tcon_d] sequencer
aseq_out [park_d tcon_d] [park tcon] to_analog
