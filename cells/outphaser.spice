* ----------------------------------------------------------------------------
* outphaser.spice  top cell of the outphasing PA
* ----------------------------------------------------------------------------

.subckt outphaser rf_a rf_b drain_a drain_b
+ word_a4 word_a3 word_a2 word_a1 word_a0
+ word_b4 word_b3 word_b2 word_b1 word_b0
+ en_a en_b det_en iref test_pin vdd vdrain vss

* drivers
xdriver_a rf_a en_a gate_a vdd vss vswing driver
xdriver_b rf_b en_b gate_b vdd vss vswing driver

* Class-B stage
xcore drain_a drain_b gate_a gate_b vcas vss pa_core

* compensation banks
xbank_a drain_a word_a4 word_a3 word_a2 word_a1 word_a0 vdd vdrain vss comp_bank
xbank_b drain_b word_b4 word_b3 word_b2 word_b1 word_b0 vdd vdrain vss comp_bank

* bias
xbias iref gate_a gate_b vcas vdd vdrain vss det_en vswing bias_replica

* test-mode detector
xdetector drain_a drain_b det_en test_pin vdd vdrain vss env_detector

* estimated routing of the leaves not yet drawn
xwires rf_a rf_b test_pin en_a en_b det_en
+ word_a4 word_a3 word_a2 word_a1 word_a0
+ word_b4 word_b3 word_b2 word_b1 word_b0 vss wire_loads

.ends outphaser
