* ----------------------------------------------------------------------------
* outphaser.spice  top cell of the outphasing PA
* ----------------------------------------------------------------------------

.subckt outphaser rf_a rf_b drain_a drain_b
+ word_a4 word_a3 word_a2 word_a1 word_a0
+ word_b4 word_b3 word_b2 word_b1 word_b0
+ unit3 unit2 unit1 unit0
+ en_a en_b det_en iref test_pin vdd vdrain vss

* drivers, one gate per unit group
xdriver_a rf_a en_a unit0_n unit1_n unit2_n unit3_n gate_a0 gate_a1 gate_a2 gate_a3 gate_a4
+ vbias gbias1 gbias2 gbias3 gbias4 vdd vss vswing driver
xdriver_b rf_b en_b unit0_n unit1_n unit2_n unit3_n gate_b0 gate_b1 gate_b2 gate_b3 gate_b4
+ vbias gbias1 gbias2 gbias3 gbias4 vdd vss vswing driver

* Class-B stage
xcore drain_a drain_b gate_a0 gate_a1 gate_a2 gate_a3 gate_a4
+ gate_b0 gate_b1 gate_b2 gate_b3 gate_b4 vcas vss pa_core

* compensation banks
xbank_a drain_a word_a4 word_a3 word_a2 word_a1 word_a0 vdd vdrain vss comp_bank
xbank_b drain_b word_b4 word_b3 word_b2 word_b1 word_b0 vdd vdrain vss comp_bank

* bias and group feeds
xbias iref vbias vcas vdd vdrain vss det_en vswing unit0 unit1 unit2 unit3
+ gbias1 gbias2 gbias3 gbias4 unit0_n unit1_n unit2_n unit3_n bias_replica

* test-mode detector
xdetector drain_a drain_b det_en test_pin vdd vdrain vss env_detector

* estimated routing of the leaves not yet drawn
xwires rf_a rf_b test_pin en_a en_b det_en
+ word_a4 word_a3 word_a2 word_a1 word_a0
+ word_b4 word_b3 word_b2 word_b1 word_b0
+ unit3 unit2 unit1 unit0 vss wire_loads

.ends outphaser
