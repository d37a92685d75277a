start-up of the swing regulator
* ----------------------------------------------------------------------------
* swing_startup.sp  swing regulator settling after the supply ramp
* ----------------------------------------------------------------------------

.param start=0

* supply ramps, reference on, normal mode
vramp     supply    0        pwl(0 0 1u {vdd})
rsupply   supply    vdd      1
vramp_d   supply_d  0        pwl(0 0 1u {vdrain})
rsupply_d supply_d  vdrain   1
iiref     0         iref     pwl(0 0 1u 10u)
riref     iref      0        1meg
ciref     iref      0        100f
vdet_en   det_en    0        0

* gate nodes, and the chains as their mean current
cgate_a   gate_a    0        0.4p
cgate_b   gate_b    0        0.4p
rchains   vswing    0        330

xdut      iref gate_a gate_b vcas vdd vdrain 0 det_en vswing bias_replica

.ic v(xdut.swing_gate)={start*vdd}
.save v(vswing)

* ----------------------------------------------------------------------------
* Two starts of the pass device's gate
* ----------------------------------------------------------------------------

.control
set num_threads=1
set worst = 0

foreach start 0 1
  alterparam start = $start
  reset
  tran 0.1n 1.5u 0 0.5n

  meas tran swing_final find v(vswing) at=1.5u

  * last time outside 10 mV after the ramp
  let outside = abs(v(vswing) - swing_final) gt 0.01
  let last = vecmax(outside * time)
  let settle = 1e9 * (last gt 1u) * abs(last - 1u)
  echo "settle_from_$start = $&settle ns, vswing $&swing_final V"

  let previous = $worst
  if settle > previous
    set worst = "$&settle"
  end
end

echo "settle_ns = $worst"
.endc

.end
