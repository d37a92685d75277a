startup of the driver input buffer
* ----------------------------------------------------------------------------
* startup.sp  input buffer settling after the supply ramp
* ----------------------------------------------------------------------------

.param start=0

* supply ramp, enable low as after reset, drive at rest
vramp    supply   0        pwl(0 0 1u {vdd})
rsupply  supply   vdd      1
ven      en       0        0
vsrc     source   0        0
rsrc     source   rf       50
cpad     rf       0        100f

* every group on, each group's gate fed from vbias
vunits   units_n  0        0
vbias    vbias    0        0.45
xdut     rf en units_n units_n units_n units_n gate0 gate1 gate2 gate3 gate4
+        vbias vbias vbias vbias vbias vdd 0 vdd driver

* Each group's gate carries a stand-in of its own units' input devices in
* place of the drawn core, because the buffer sees the gates only through
* the last stages on the same supply, and one branch then needs no
* partner driver for the core's other gates.
vdrain   drain    0        1.0
xload0   drain gate0 0 0 sg13_lv_nmos w=30u l=0.13u ng=6 m=1
+        as=5.7p ad=7.2p ps=32.28u pd=42.88u
xload1   drain gate1 0 0 sg13_lv_nmos w=30u l=0.13u ng=6 m=1
+        as=5.7p ad=7.2p ps=32.28u pd=42.88u
xload2   drain gate2 0 0 sg13_lv_nmos w=30u l=0.13u ng=6 m=2
+        as=5.7p ad=7.2p ps=32.28u pd=42.88u
xload3   drain gate3 0 0 sg13_lv_nmos w=30u l=0.13u ng=6 m=4
+        as=5.7p ad=7.2p ps=32.28u pd=42.88u
xload4   drain gate4 0 0 sg13_lv_nmos w=30u l=0.13u ng=6 m=8
+        as=5.7p ad=7.2p ps=32.28u pd=42.88u

.ic v(xdut.bin)={start*vdd}
.save v(xdut.bin) v(xdut.buf)

* ----------------------------------------------------------------------------
* Two starts of the buffer input
* ----------------------------------------------------------------------------

.control
set num_threads=1
set worst = 0

foreach start 0 1
  alterparam start = $start
  reset
  tran 0.1n 1.5u 0 0.5n

  * final levels
  meas tran in_final  find v(xdut.bin) at=1.5u
  meas tran out_final find v(xdut.buf) at=1.5u

  * last time outside 10 mV after the ramp
  let outside = (abs(v(xdut.bin) - in_final) gt 0.01) + (abs(v(xdut.buf) - out_final) gt 0.01)
  let last = vecmax((outside gt 0) * time)
  let settle = 1e9 * (last gt 1u) * abs(last - 1u)
  echo "settle_from_$start = $&settle ns, input $&in_final V, output $&out_final V"

  let previous = $worst
  if settle > previous
    set worst = "$&settle"
  end
end

echo "settle_ns = $worst"
.endc

.end
