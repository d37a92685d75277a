start-up of the swing regulator
* ----------------------------------------------------------------------------
* swing_startup.sp  swing regulator settling after the supply ramp
* ----------------------------------------------------------------------------

.param start=0 mode=0 light=0
.param bit0=1 bit1=1 bit2=1 bit3=1

* supply ramps, reference on
vramp     supply    0        pwl(0 0 1u {vdd})
rsupply   supply    vdd      1
vramp_d   supply_d  0        pwl(0 0 1u {vdrain})
rsupply_d supply_d  vdrain   1
iiref     0         iref     pwl(0 0 1u 10u)
riref     iref      0        1meg
ciref     iref      0        100f

* test mode and unit word
vdet_en   det_en    0        {mode*vdd}
vunit0    unit0     0        {bit0*vdd}
vunit1    unit1     0        {bit1*vdd}
vunit2    unit2     0        {bit2*vdd}
vunit3    unit3     0        {bit3*vdd}

* both drivers' chains, at 16 units or at 3 (light)
.include $ROOT/benches/chain_loads.spice
rchains   vswing    0        {light ? rchains_k3 : rchains_k16}

xdut      iref vbias vcas vdd vdrain 0 det_en vswing unit0 unit1 unit2 unit3
+         gbias1 gbias2 gbias3 gbias4 unit0_n unit1_n unit2_n unit3_n bias_replica

.ic v(xdut.swing_gate)={start*vdd}
.save v(vswing)

* ----------------------------------------------------------------------------
* Both loads, both modes, two starts of the pass device's gate
* ----------------------------------------------------------------------------

.control
set num_threads=1
set worst = 0
set worst_k16 = 0
set worst_k3 = 0

foreach k 16 3
  if $k = 16
    alterparam light = 0
    alterparam bit0 = 1
    alterparam bit2 = 1
    alterparam bit3 = 1
  else
    alterparam light = 1
    alterparam bit0 = 0
    alterparam bit2 = 0
    alterparam bit3 = 0
  end
  foreach mode 0 1
    foreach start 0 1
      alterparam mode = $mode
      alterparam start = $start
      reset
      tran 0.1n 1.5u 0 0.5n

      meas tran swing_final find v(vswing) at=1.5u
      if $start = 0
        echo "vswing_k{$k}_mode{$mode}_v = $&swing_final"
      end

      * last time outside 10 mV after the ramp
      let outside = abs(v(vswing) - swing_final) gt 0.01
      let last = vecmax(outside * time)
      let settle = 1e9 * (last gt 1u) * abs(last - 1u)
      echo "settle_k{$k}_mode{$mode}_from{$start} = $&settle ns, vswing $&swing_final V"

      let previous = $worst
      if settle > previous
        set worst = "$&settle"
      end
      if $k = 16
        let previous = $worst_k16
        if settle > previous
          set worst_k16 = "$&settle"
        end
      else
        let previous = $worst_k3
        if settle > previous
          set worst_k3 = "$&settle"
        end
      end
    end
  end
end

echo "settle_k16_ns = $worst_k16"
echo "settle_k3_ns = $worst_k3"
echo "settle_ns = $worst"
.endc

.end
