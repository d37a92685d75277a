* ----------------------------------------------------------------------------
* long_peak.sp  gate settling over a 150 ns peak run
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/build/drives/long_peak.inc

.save v(out) v(vdd) i(vsupply_vdd) v(vdrain) i(vsupply_vdrain) v(xip.gate_a) v(xip.gate_b) v(xip.xbias.vbias) v(xip.vswing)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
set xtrtol=7

* code 255 held for 150 ns
tran 5p 150n 0 20p
rusage trantime
wrdata long_peak.dat v(out) v(vdd) i(vsupply_vdd) v(vdrain) i(vsupply_vdrain) v(xip.gate_a) v(xip.gate_b) v(xip.xbias.vbias) v(xip.vswing)
.endc

.end
