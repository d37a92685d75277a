* ----------------------------------------------------------------------------
* core_null.sp  antiphase null residual of pa_core alone
* ----------------------------------------------------------------------------

.include $ROOT/benches/network.sp

* ----------------------------------------------------------------------------
* Drive timing
* ----------------------------------------------------------------------------

.param edge      = 45p
.param swing     = 1.0
.param high      = {period/2 - edge}
.param segment   = 25

* ----------------------------------------------------------------------------
* Drives as the drivers deliver them
* ----------------------------------------------------------------------------

* Drive B is two pulse trains in series: in phase with A for the peak
* segment, then half a period late, so the null starts with one long low.
vdrive_a      drive_a 0            pulse(0 {swing} 0 {edge} {edge} {high} {period})
vdrive_b      drive_b drive_b_late pulse(0 {swing} 0 {edge} {edge} {high} {period} {segment})
vdrive_b_late drive_b_late 0 pulse(0 {swing} {(segment + 0.5)*period} {edge} {edge} {high} {period})

* Each group has its own slice of the last stage, coupling capacitor and
* feed, all scaled to its units (16 units: 50 ohm and 4 pF), so every group's
* gate sees the same waveform. The feed is m copies of one unit's 10.4 kohm
* (w 0.5 um, l 20 um), which keeps the end resistance in scale too.
.subckt gate_group drive gate iref units=1
rdrive  drive coupling {800/units}
xcouple coupling gate cap_cmim w={51.6e-6*sqrt(units/16)} l={51.6e-6*sqrt(units/16)} m=1
xfeed   iref gate 0 rppd w=0.5e-6 l=20e-6 m={units} b=0
.ends gate_group

xgroup_a0 drive_a gate_a0 iref gate_group units=1
xgroup_a1 drive_a gate_a1 iref gate_group units=1
xgroup_a2 drive_a gate_a2 iref gate_group units=2
xgroup_a3 drive_a gate_a3 iref gate_group units=4
xgroup_a4 drive_a gate_a4 iref gate_group units=8
xgroup_b0 drive_b gate_b0 iref gate_group units=1
xgroup_b1 drive_b gate_b1 iref gate_group units=1
xgroup_b2 drive_b gate_b2 iref gate_group units=2
xgroup_b3 drive_b gate_b3 iref gate_group units=4
xgroup_b4 drive_b gate_b4 iref gate_group units=8

* ----------------------------------------------------------------------------
* Gate and cascode bias
* ----------------------------------------------------------------------------

xreplica_cascode iref vcas replica_mid 0 sg13_hv_nmos w=30u l=0.45u ng=5 m=1
+ as=6.48p ad=6.48p ps=38.4u pd=38.4u
xreplica_unit    replica_mid iref 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
+ as=3.6p ad=1.8p ps=21.44u pd=10.72u
xreplica_hold    iref 0 cap_cmim w=40e-6 l=40e-6 m=4

xcascode_feed vdrain vcas 0 rppd w=5e-6 l=3.6e-6 m=1 b=0
xcascode_hold vcas 0 cap_cmim w=40e-6 l=40e-6 m=8

* ----------------------------------------------------------------------------
* Core, every group on
* ----------------------------------------------------------------------------

xcore drain_a drain_b gate_a0 gate_a1 gate_a2 gate_a3 gate_a4
+ gate_b0 gate_b1 gate_b2 gate_b3 gate_b4 vcas 0 pa_core

.save v(out) v(drain_a) v(drain_b) v(gate_a0) v(gate_a4) v(gate_b0) v(gate_b4) v(iref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Peak segment of 25 periods, then 35.5 periods of antiphase drives. The
* drains' null mode has a loaded Q near 16, and a null window ending 25
* periods after the switch still read 2 to 3 dB high at tt.
tran 5p 24.8n 0 20p
rusage trantime
wrdata core_null.dat v(out) v(drain_a) v(drain_b) v(gate_a0) v(gate_a4) v(gate_b0) v(gate_b4) v(iref)
.endc

.end
