* test sequencer in d_cosim
.model to_digital adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rhs_test_seq.vvp"]
* count pins, bits of the deck's test_count
bcount7 count7_pin 0 v = v(vdd)*({floor(test_count/128) - 2*floor(test_count/256)})
bcount6 count6_pin 0 v = v(vdd)*({floor(test_count/64) - 2*floor(test_count/128)})
bcount5 count5_pin 0 v = v(vdd)*({floor(test_count/32) - 2*floor(test_count/64)})
bcount4 count4_pin 0 v = v(vdd)*({floor(test_count/16) - 2*floor(test_count/32)})
bcount3 count3_pin 0 v = v(vdd)*({floor(test_count/8) - 2*floor(test_count/16)})
bcount2 count2_pin 0 v = v(vdd)*({floor(test_count/4) - 2*floor(test_count/8)})
bcount1 count1_pin 0 v = v(vdd)*({floor(test_count/2) - 2*floor(test_count/4)})
bcount0 count0_pin 0 v = v(vdd)*({floor(test_count/1) - 2*floor(test_count/2)})
aseq_in [clk rst pd test count7_pin count6_pin count5_pin count4_pin count3_pin count2_pin count1_pin
+ count0_pin] [clk_d rst_d pd_d test_d count7 count6 count5 count4 count3 count2 count1 count0]
+ to_digital
aseq [clk_d rst_d pd_d test_d count7 count6 count5 count4 count3 count2 count1 count0]
+ [park_d tcon_d] sequencer
aseq_out [park_d tcon_d] [park tcon] to_analog
