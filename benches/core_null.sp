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

rdrive_a     drive_a coupling_a 50
rdrive_b     drive_b coupling_b 50
xcouple_a    coupling_a gate_a cap_cmim w=51.6e-6 l=51.6e-6 m=1
xcouple_b    coupling_b gate_b cap_cmim w=51.6e-6 l=51.6e-6 m=1

* ----------------------------------------------------------------------------
* Gate and cascode bias
* ----------------------------------------------------------------------------

xreplica_cascode iref vcas replica_mid 0 sg13_hv_nmos w=30u l=0.45u ng=5 m=1
+ as=6.48p ad=6.48p ps=38.4u pd=38.4u
xreplica_unit    replica_mid iref 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
+ as=3.6p ad=1.8p ps=21.44u pd=10.72u
xreplica_hold    iref 0 cap_cmim w=40e-6 l=40e-6 m=4

xfeed_a      iref gate_a 0 rppd w=2e-6 l=4.8e-6 m=1 b=0
xfeed_b      iref gate_b 0 rppd w=2e-6 l=4.8e-6 m=1 b=0

xcascode_feed vdrain vcas 0 rppd w=5e-6 l=3.6e-6 m=1 b=0
xcascode_hold vcas 0 cap_cmim w=40e-6 l=40e-6 m=8

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

xcore drain_a drain_b gate_a gate_b vcas 0 pa_core

.save v(out) v(drain_a) v(drain_b) v(gate_a) v(gate_b) v(iref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Peak segment of 25 periods, then 35.5 periods of antiphase drives. The
* drains' null mode has a loaded Q near 16, and a null window ending 25
* periods after the switch still read 2 to 3 dB high at tt.
tran 5p 24.8n 0 20p
rusage trantime
wrdata core_null.dat v(out) v(drain_a) v(drain_b) v(gate_a) v(gate_b) v(iref)
.endc

.end
