* ----------------------------------------------------------------------------
* peak.sp  output power and efficiency at peak and back-off
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/build/drives/peak.inc

.save v(xip.vswing) v(out) v(drain_a) v(drain_b) i(lcomb_a) i(lcomb_b) i(lchoke_a) i(lchoke_b) v(choke_a) v(choke_b) v(vdrain) i(vsupply_vdrain) v(vdd) i(vsupply_vdd) v(xip.gate_a0) v(xip.gate_a1) v(xip.gate_a2) v(xip.gate_a3) v(xip.gate_a4) v(xip.gate_b0) v(xip.gate_b1) v(xip.gate_b2) v(xip.gate_b3) v(xip.gate_b4) v(xip.vbias) v(unit3) v(unit2) v(unit1) v(unit0) v(xip.vcas) v(xip.xcore.mid_a0) v(xip.xcore.mid_a1) v(xip.xcore.mid_a2) v(xip.xcore.mid_a3) v(xip.xcore.mid_a4) v(xip.xcore.mid_a5) v(xip.xcore.mid_a6) v(xip.xcore.mid_a7) v(xip.xcore.mid_a8) v(xip.xcore.mid_a9) v(xip.xcore.mid_a10) v(xip.xcore.mid_a11) v(xip.xcore.mid_a12) v(xip.xcore.mid_a13) v(xip.xcore.mid_a14) v(xip.xcore.mid_a15) v(xip.xcore.mid_b0) v(xip.xcore.mid_b1) v(xip.xcore.mid_b2) v(xip.xcore.mid_b3) v(xip.xcore.mid_b4) v(xip.xcore.mid_b5) v(xip.xcore.mid_b6) v(xip.xcore.mid_b7) v(xip.xcore.mid_b8) v(xip.xcore.mid_b9) v(xip.xcore.mid_b10) v(xip.xcore.mid_b11) v(xip.xcore.mid_b12) v(xip.xcore.mid_b13) v(xip.xcore.mid_b14) v(xip.xcore.mid_b15) v(xip.xbank_a.plate0) v(xip.xbank_a.gate0) v(xip.xbank_a.plate1) v(xip.xbank_a.gate1) v(xip.xbank_a.plate2) v(xip.xbank_a.gate2) v(xip.xbank_a.plate3) v(xip.xbank_a.gate3) v(xip.xbank_a.plate4) v(xip.xbank_a.gate4) v(xip.xbank_b.plate0) v(xip.xbank_b.gate0) v(xip.xbank_b.plate1) v(xip.xbank_b.gate1) v(xip.xbank_b.plate2) v(xip.xbank_b.gate2) v(xip.xbank_b.plate3) v(xip.xbank_b.gate3) v(xip.xbank_b.plate4) v(xip.xbank_b.gate4)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
set xtrtol=7

* code 255 for 30 ns, then code 128
tran 5p 60n 0 20p
rusage trantime
wrdata peak.dat v(xip.vswing) v(out) v(drain_a) v(drain_b) i(lcomb_a) i(lcomb_b) i(lchoke_a) i(lchoke_b) v(choke_a) v(choke_b) v(vdrain) i(vsupply_vdrain) v(vdd) i(vsupply_vdd) v(xip.gate_a0) v(xip.gate_a1) v(xip.gate_a2) v(xip.gate_a3) v(xip.gate_a4) v(xip.gate_b0) v(xip.gate_b1) v(xip.gate_b2) v(xip.gate_b3) v(xip.gate_b4) v(xip.vbias) v(unit3) v(unit2) v(unit1) v(unit0) v(xip.vcas) v(xip.xcore.mid_a0) v(xip.xcore.mid_a1) v(xip.xcore.mid_a2) v(xip.xcore.mid_a3) v(xip.xcore.mid_a4) v(xip.xcore.mid_a5) v(xip.xcore.mid_a6) v(xip.xcore.mid_a7) v(xip.xcore.mid_a8) v(xip.xcore.mid_a9) v(xip.xcore.mid_a10) v(xip.xcore.mid_a11) v(xip.xcore.mid_a12) v(xip.xcore.mid_a13) v(xip.xcore.mid_a14) v(xip.xcore.mid_a15) v(xip.xcore.mid_b0) v(xip.xcore.mid_b1) v(xip.xcore.mid_b2) v(xip.xcore.mid_b3) v(xip.xcore.mid_b4) v(xip.xcore.mid_b5) v(xip.xcore.mid_b6) v(xip.xcore.mid_b7) v(xip.xcore.mid_b8) v(xip.xcore.mid_b9) v(xip.xcore.mid_b10) v(xip.xcore.mid_b11) v(xip.xcore.mid_b12) v(xip.xcore.mid_b13) v(xip.xcore.mid_b14) v(xip.xcore.mid_b15) v(xip.xbank_a.plate0) v(xip.xbank_a.gate0) v(xip.xbank_a.plate1) v(xip.xbank_a.gate1) v(xip.xbank_a.plate2) v(xip.xbank_a.gate2) v(xip.xbank_a.plate3) v(xip.xbank_a.gate3) v(xip.xbank_a.plate4) v(xip.xbank_a.gate4) v(xip.xbank_b.plate0) v(xip.xbank_b.gate0) v(xip.xbank_b.plate1) v(xip.xbank_b.gate1) v(xip.xbank_b.plate2) v(xip.xbank_b.gate2) v(xip.xbank_b.plate3) v(xip.xbank_b.gate3) v(xip.xbank_b.plate4) v(xip.xbank_b.gate4)
.endc

.end
