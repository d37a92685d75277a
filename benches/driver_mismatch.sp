branch delay and gain mismatch of the two drivers
* ----------------------------------------------------------------------------
* driver_mismatch.sp  gate mismatch of both drivers on their real loads
* ----------------------------------------------------------------------------

.include $ROOT/benches/network.sp

.param edge = 60p
.param high = {period/2 - edge}

* ----------------------------------------------------------------------------
* One drive for both branches, in phase
* ----------------------------------------------------------------------------

vdrive    drive 0 pulse(0 1.2 0 {edge} {edge} {high} {period})

* 50 ohm sources, pads and the top cell's estimated rf routes
rdrive_a  drive rf_a 50
cpad_rf_a rf_a  0    100f
crf_a     rf_a  0    8f
rdrive_b  drive rf_b 50
cpad_rf_b rf_b  0    100f
crf_b     rf_b  0    8f

* ----------------------------------------------------------------------------
* Enables, test mode and unit word
* ----------------------------------------------------------------------------

ven_a     en_a   0 {vdd}
ven_b     en_b   0 {vdd}
vdet_en   det_en 0 0

* unit word, 15 for all 16 units and 6 for the inner ring's 7 (groups 0, 2
* and 3), each bit from a logic level through 50 ohm and its estimated route
.param unit_word = 15
.param unit_bit0 = {unit_word - 2*floor(unit_word/2)}
.param unit_bit1 = {floor(unit_word/2) - 2*floor(unit_word/4)}
.param unit_bit2 = {floor(unit_word/4) - 2*floor(unit_word/8)}
.param unit_bit3 = {floor(unit_word/8)}

vunit3    unit3_src 0 {vdd*unit_bit3}
runit3    unit3_src unit3 50
cunit3    unit3     0 20f
vunit2    unit2_src 0 {vdd*unit_bit2}
runit2    unit2_src unit2 50
cunit2    unit2     0 20f
vunit1    unit1_src 0 {vdd*unit_bit1}
runit1    unit1_src unit1 50
cunit1    unit1     0 20f
vunit0    unit0_src 0 {vdd*unit_bit0}
runit0    unit0_src unit0 50
cunit0    unit0     0 20f

* ----------------------------------------------------------------------------
* Drivers, core and bias as in the top cell
* ----------------------------------------------------------------------------

* The banks and detector are left out, as in the core-alone bench, so the
* drains are not tuned as in the whole IP.

xdriver_a rf_a en_a unit0_n unit1_n unit2_n unit3_n gate_a0 gate_a1 gate_a2 gate_a3 gate_a4
+         vbias gbias1 gbias2 gbias3 gbias4 vdd 0 vswing driver
xdriver_b rf_b en_b unit0_n unit1_n unit2_n unit3_n gate_b0 gate_b1 gate_b2 gate_b3 gate_b4
+         vbias gbias1 gbias2 gbias3 gbias4 vdd 0 vswing driver

xcore     drain_a drain_b gate_a0 gate_a1 gate_a2 gate_a3 gate_a4
+         gate_b0 gate_b1 gate_b2 gate_b3 gate_b4 vcas 0 pa_core

xbias     iref vbias vcas vdd vdrain 0 det_en vswing unit0 unit1 unit2 unit3
+         gbias1 gbias2 gbias3 gbias4 unit0_n unit1_n unit2_n unit3_n bias_replica

* Every group's gate is kept, because each group has its own last stage
* and the figures weigh the groups that are on by their units. The unit
* bits tell the figures which groups are on, and the drive gives each
* gate's phase.
.save v(gate_a0) v(gate_a1) v(gate_a2) v(gate_a3) v(gate_a4)
+     v(gate_b0) v(gate_b1) v(gate_b2) v(gate_b3) v(gate_b4) v(vswing)
+     v(unit0) v(unit1) v(unit2) v(unit3) v(vdd) v(drive)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* 40 ns of drive, the last 20 periods measured. The maximum step stays at
* 5 ps, because 20 ps moved one sample's delay by 0.22 ps against a 2 ps
* step, while 5 ps agreed within 0.01 ps.
tran 5p 40n 0 5p
rusage trantime
wrdata driver_mismatch.dat v(gate_a0) v(gate_a1) v(gate_a2) v(gate_a3) v(gate_a4) v(gate_b0) v(gate_b1) v(gate_b2) v(gate_b3) v(gate_b4) v(vswing) v(unit0) v(unit1) v(unit2) v(unit3) v(vdd) v(drive)
.endc

.end
