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
* Enables and test mode
* ----------------------------------------------------------------------------

ven_a     en_a   0 {vdd}
ven_b     en_b   0 {vdd}
vdet_en   det_en 0 0

* ----------------------------------------------------------------------------
* Drivers, core and bias as in the top cell
* ----------------------------------------------------------------------------

* The banks and detector are left out, as in the core-alone bench, so the
* drains are not tuned as in the whole IP.

xdriver_a rf_a en_a gate_a vdd 0 vswing driver
xdriver_b rf_b en_b gate_b vdd 0 vswing driver

xcore     drain_a drain_b gate_a gate_b vcas 0 pa_core

xbias     iref gate_a gate_b vcas vdd vdrain 0 det_en vswing bias_replica

.save v(gate_a) v(gate_b) v(vswing)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* 40 ns of drive, the last 20 periods measured. The maximum step stays at
* 5 ps, because 20 ps moved one sample's delay by 0.22 ps against a 2 ps
* step, while 5 ps agreed within 0.01 ps.
tran 5p 40n 0 5p
rusage trantime
wrdata driver_mismatch.dat v(gate_a) v(gate_b) v(vswing)
.endc

.end
