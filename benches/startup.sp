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

xdut     rf en gate vdd 0 vdd driver

* stand-in gate load and 1.2 kohm feed
xload    drain gate 0 0 sg13_lv_nmos w=320u l=0.13u ng=64 m=1
+        as=62.3p ad=60.8p ps=354.92u pd=344.32u
vdrain   drain    0        1.0
xfeed    gate bias 0 rppd w=1e-6 l=4.4e-6 m=1 b=0
vbias    bias     0        0.45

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
