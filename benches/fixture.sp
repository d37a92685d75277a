* ----------------------------------------------------------------------------
* fixture.sp  bench surroundings of the whole IP
* ----------------------------------------------------------------------------

.include $ROOT/cells/outphaser.spice
.include $ROOT/cells/wire_loads.spice

.include $ROOT/benches/network.sp

* ----------------------------------------------------------------------------
* Drives through 50 ohm, sources from the bench's drive include
* ----------------------------------------------------------------------------

rdrive_a drive_a rf_a 50
cpad_rf_a rf_a 0 100f
rdrive_b drive_b rf_b 50
cpad_rf_b rf_b 0 100f

* ----------------------------------------------------------------------------
* Code clock and reset
* ----------------------------------------------------------------------------

vclock clock_source 0 pulse(0 {vdd} 0.95n 100p 100p 4.9n 10n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.45n 0 0.55n {vdd})
rreset reset_source rst_n 50

* ----------------------------------------------------------------------------
* Decoder in Icarus, bridged into the analog
* ----------------------------------------------------------------------------

adecoder_in [clk rst_n test1 test0 code7 code6 code5 code4 code3 code2 code1 code0]
+ [d_clk d_rst_n d_test1 d_test0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ decoder_input
.model decoder_input adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)

adecoder [d_clk d_rst_n d_test1 d_test0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_en_a d_en_b d_det_en d_word_a4 d_word_a3 d_word_a2 d_word_a1 d_word_a0
+ d_word_b4 d_word_b3 d_word_b2 d_word_b1 d_word_b0 d_unit3 d_unit2 d_unit1 d_unit0] decoder_logic
.model decoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/decoder.vvp"]

adecoder_out [d_en_a d_en_b d_det_en d_word_a4 d_word_a3 d_word_a2 d_word_a1 d_word_a0
+ d_word_b4 d_word_b3 d_word_b2 d_word_b1 d_word_b0 d_unit3 d_unit2 d_unit1 d_unit0]
+ [en_a en_b det_en word_a4 word_a3 word_a2 word_a1 word_a0
+ word_b4 word_b3 word_b2 word_b1 word_b0 unit3 unit2 unit1 unit0] decoder_output
.model decoder_output dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)

* ----------------------------------------------------------------------------
* The IP
* ----------------------------------------------------------------------------

xip rf_a rf_b drain_a drain_b
+ word_a4 word_a3 word_a2 word_a1 word_a0
+ word_b4 word_b3 word_b2 word_b1 word_b0
+ unit3 unit2 unit1 unit0
+ en_a en_b det_en iref test_pin vdd vdrain 0 outphaser
