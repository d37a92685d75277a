* ----------------------------------------------------------------------------
* wire_loads.spice  estimated routing capacitance of the top cell
* ----------------------------------------------------------------------------

* 0.1 fF per um of planned route to ground: rf 80 um, test pin 100 um,
* enables 150 um, det_en, bank words and unit word 200 um. The drawn core
* carries its own gate, drain and cascode wiring in its extracted netlist.
.subckt wire_loads rf_a rf_b test_pin en_a en_b det_en
+ word_a4 word_a3 word_a2 word_a1 word_a0 word_b4 word_b3 word_b2 word_b1 word_b0
+ unit3 unit2 unit1 unit0 vss

crf_a     rf_a     vss   8f
crf_b     rf_b     vss   8f
ctest_pin test_pin vss   10f
cen_a     en_a     vss   15f
cen_b     en_b     vss   15f
cdet_en   det_en   vss   20f
cword_a4  word_a4  vss   20f
cword_a3  word_a3  vss   20f
cword_a2  word_a2  vss   20f
cword_a1  word_a1  vss   20f
cword_a0  word_a0  vss   20f
cword_b4  word_b4  vss   20f
cword_b3  word_b3  vss   20f
cword_b2  word_b2  vss   20f
cword_b1  word_b1  vss   20f
cword_b0  word_b0  vss   20f
cunit3    unit3    vss   20f
cunit2    unit2    vss   20f
cunit1    unit1    vss   20f
cunit0    unit0    vss   20f

.ends wire_loads
