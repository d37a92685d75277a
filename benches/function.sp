* ----------------------------------------------------------------------------
* function.sp  output amplitude against code through the decoder
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/build/drives/function.inc

.save v(out) v(xip.gate_a) v(xip.gate_b) v(xip.xbias.vbias)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
set xtrtol=7

* codes 64 to 255, 30 ns each, words from the decoder
tran 5p 210n 0 20p
rusage trantime
wrdata function.dat v(out) v(xip.gate_a) v(xip.gate_b) v(xip.xbias.vbias)
.endc

.end
