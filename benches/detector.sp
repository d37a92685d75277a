* ----------------------------------------------------------------------------
* detector.sp  env_detector alone, power-up and null-mode separation
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Drive and residual
* ----------------------------------------------------------------------------
.param f0        = 2.44e9
.param v1        = 2.0
.param v2        = 0.25
.param theta     = 90
.param gain_err  = 0
.param phase_err = 0
.param rf        = 0
.param rdrive    = 5
.param hold      = 0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdet drain_a drain_b det_en test_pin vdd vdrain 0 env_detector

vvdd    vdd    0 {vdd}
vvdrain vdrain 0 {vdrain}

* drains in null mode, RF ramped in over 1 ns
bdrain_a source_a 0 v = {vdrain} + {rf}*min(time/1n, 1)*({v1}*sin(2*pi*{f0}*time)
+ + {v2}*sin(4*pi*{f0}*time + {theta}*pi/180))
bdrain_b source_b 0 v = {vdrain} + {rf}*min(time/1n, 1)*(-{v1}*(1 - {gain_err})*sin(2*pi*{f0}*time + {phase_err})
+ + {v2}*sin(4*pi*{f0}*time + {theta}*pi/180))
rdrain_a source_a drain_a {rdrive}
rdrain_b source_b drain_b {rdrive}
vac_a    drain_a  probe_a dc 0
cprobe_a probe_a 0 1f

* det_en steps at 1 ns, or is held high for the small-signal checks
vdet_en det_en 0 pwl(0 {hold*vdd} 1n {hold*vdd} 1.05n {vdd})

* test pin load and ac probe
.include $ROOT/benches/test_pin_load.sp
ipin_ac   0 test_pin dc 0 ac 0

* difference-stage probe
isense_ac 0 xdet.follower dc 0 ac 0

.options method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Tap ratio and gains, det_en held high
* ----------------------------------------------------------------------------
alterparam hold = 1
reset
alter vac_a ac = 1
ac lin 1 2.44e9 2.44e9
let tap_ratio = mag(v(xdet.tap)/v(drain_a))
set tap_ratio = "$&tap_ratio"
echo "tap_ratio = $tap_ratio"
alter vac_a ac = 0

alter isense_ac ac = 1u
ac dec 1 1k 1k
* gain is the difference stage alone, gain_to_pin the whole chain from
* follower less replica to test_pin
let gain = real((v(xdet.stage_b) - v(xdet.stage_a))/(v(xdet.follower) - v(xdet.replica)))
let gain_to_pin = real(v(test_pin)/(v(xdet.follower) - v(xdet.replica)))
set gain_to_pin = "$&gain_to_pin"
echo "gain = $&gain"
echo "gain_to_pin = $gain_to_pin"
alter isense_ac ac = 0

alter ipin_ac ac = 1
ac dec 1 1k 1k
let pin_tau_ns = mag(v(test_pin))*10.1e-12*1e9
echo "pin_tau_ns = $&pin_tau_ns"
alter ipin_ac ac = 0

op
let supply_on_ua = -i(vvdd)*1e6
let vdrain_on_ua = -i(vvdrain)*1e6
echo "supply_on_ua = $&supply_on_ua"
echo "vdrain_on_ua = $&vdrain_on_ua"

alterparam hold = 0
reset
op
let supply_off_na = (-i(vvdd) - i(vvdrain))*1e9
echo "supply_off_na = $&supply_off_na"
echo "pin_disabled_mv = $&v(test_pin)"

* ----------------------------------------------------------------------------
* Power-up with RF off
* ----------------------------------------------------------------------------
* inner nodes are held to the error that moves the pin by 1 mV
let node_tolerance = 1e-3/abs($gain_to_pin)
set node_tolerance = "$&node_tolerance"
save test_pin xdet.follower xdet.replica xdet.gate_low xdet.gate_high xdet.drive xdet.level
save @n.xdet.xmcore_p1.nsg13_lv_pmos[ids] @n.xdet.xmref_p.nsg13_lv_pmos[ids]
tran 5p 45n 0
meas tran core_end avg @n.xdet.xmcore_p1.nsg13_lv_pmos[ids] from=43n to=45n
meas tran tail_end avg @n.xdet.xmref_p.nsg13_lv_pmos[ids] from=43n to=45n
meas tran pin_off  avg v(test_pin)      from=43n to=45n
meas tran fol_off  avg v(xdet.follower) from=43n to=45n
meas tran rep_off  avg v(xdet.replica)  from=43n to=45n
meas tran gate_off avg v(xdet.gate_low)     from=43n to=45n
meas tran high_off avg v(xdet.gate_high)    from=43n to=45n
let diff_off = fol_off - rep_off
set diff_off = "$&diff_off"
set pin_off = "$&pin_off"
let late = time*(abs(v(test_pin) - pin_off) gt 1e-3)
let pin_settle_off_ns = (vecmax(late) - 1n)*1e9
let late = time*(abs(v(xdet.follower) - fol_off) gt $node_tolerance)
let follower_settle_ns = (vecmax(late) - 1n)*1e9
let late = time*(abs(v(xdet.replica) - rep_off) gt $node_tolerance)
let replica_settle_ns = (vecmax(late) - 1n)*1e9
let late = time*(abs(v(xdet.gate_low) - gate_off) gt $node_tolerance)
let gate_settle_ns = (vecmax(late) - 1n)*1e9
let late = time*(abs(v(xdet.gate_high) - high_off) gt $node_tolerance)
let gate_high_settle_ns = (vecmax(late) - 1n)*1e9
* reference currents after power-up, near zero if the core failed to start
let reference_ua = core_end*1e6
let tail_reference_ua = tail_end*1e6
echo "reference_ua = $&reference_ua"
echo "tail_reference_ua = $&tail_reference_ua"
echo "pin_off_v = $pin_off"
echo "pin_settle_off_ns = $&pin_settle_off_ns"
echo "follower_settle_ns = $&follower_settle_ns"
echo "replica_settle_ns = $&replica_settle_ns"
echo "gate_settle_ns = $&gate_settle_ns"
echo "gate_high_settle_ns = $&gate_high_settle_ns"
set settle_max = "$&pin_settle_off_ns"
destroy all

* ----------------------------------------------------------------------------
* Residual cases
* ----------------------------------------------------------------------------
* gain or phase error that puts 32 mV (-30 dBc) or 10 mV (-40 dBc) of
* fundamental on the tap, from the tap ratio measured above
let err_30 = 0.032/($tap_ratio*2.0)
let err_40 = 0.010/($tap_ratio*2.0)
set err_30 = "$&err_30"
set err_40 = "$&err_40"
echo "drive_v1 = 2.0"
echo "drive_v2 = 0.25"
echo "drive_theta_deg = 90"

alterparam rf = 1
set worst_separation = 1e6
set slope_max = 0
foreach case 1 2 3
  if $case = 1
    set name = gain
  end
  if $case = 2
    set name = phase_plus
  end
  if $case = 3
    set name = phase_minus
  end
  foreach level 30 40
    if $level = 30
      set err = $err_30
    else
      set err = $err_40
    end
    if $case = 1
      alterparam gain_err = $err
      alterparam phase_err = 0
    end
    if $case = 2
      alterparam gain_err = 0
      alterparam phase_err = $err
    end
    if $case = 3
      alterparam gain_err = 0
      alterparam phase_err = -$err
    end
    reset
    save test_pin xdet.tap xdet.follower xdet.replica
    tran 2p 45n 0
    let cosine_1 = v(xdet.tap)*cos(2*pi*2.44e9*time)
    let sine_1   = v(xdet.tap)*sin(2*pi*2.44e9*time)
    let cosine_2 = v(xdet.tap)*cos(4*pi*2.44e9*time)
    let sine_2   = v(xdet.tap)*sin(4*pi*2.44e9*time)
    meas tran tap_c1   integ cosine_1 from=32.70491n to=44.99999n
    meas tran tap_s1   integ sine_1   from=32.70491n to=44.99999n
    meas tran tap_c2   integ cosine_2 from=32.70491n to=44.99999n
    meas tran tap_s2   integ sine_2   from=32.70491n to=44.99999n
    meas tran pin_end  avg v(test_pin)      from=43n       to=45n
    meas tran pin_head avg v(test_pin)      from=40n       to=40.81967n
    meas tran pin_tail avg v(test_pin)      from=44.18033n to=45n
    meas tran fol_end  avg v(xdet.follower) from=43n       to=45n
    meas tran rep_end  avg v(xdet.replica)  from=43n       to=45n
    let span  = 44.99999n - 32.70491n
    let tap_1 = 2*sqrt(tap_c1^2 + tap_s1^2)/span*1e3
    let tap_2 = 2*sqrt(tap_c2^2 + tap_s2^2)/span*1e3
    let shift = (fol_end - rep_end - $diff_off)*1e3
    let slope = abs(pin_tail - pin_head)*1e3/4.18033
    let late  = time*(abs(v(test_pin) - pin_end) gt 1e-3)
    let settle = (vecmax(late) - 1n)*1e9
    echo "case $name $level dBc: tap_1f0_mv $&tap_1 tap_2f0_mv $&tap_2 shift_mv $&shift pin_v $&pin_end settle_ns $&settle"
    if $level = 30
      set pin_30   = "$&pin_end"
      set shift_30 = "$&shift"
      set tap_30   = "$&tap_1"
      set tap_2f0  = "$&tap_2"
    else
      set pin_40   = "$&pin_end"
      set shift_40 = "$&shift"
      set tap_40   = "$&tap_1"
    end
    if slope > $slope_max
      set slope_max = "$&slope"
    end
    if settle > $settle_max
      set settle_max = "$&settle"
    end
    destroy all
  end

* the pin falls as the residual grows, so the -30 dBc reading is the lower
  let separation = ($pin_40 - $pin_30)*1e3
  echo "separation_{$name}_mv = $&separation"
  if separation < $worst_separation
    set worst_separation = "$&separation"
    set worst = $name
    set worst_pin_30   = $pin_30
    set worst_pin_40   = $pin_40
    set worst_shift_30 = $shift_30
    set worst_shift_40 = $shift_40
    set worst_tap_30   = $tap_30
    set worst_tap_40   = $tap_40
    set worst_tap_2f0  = $tap_2f0
  end
end

* ----------------------------------------------------------------------------
* Figures, worst residual case
* ----------------------------------------------------------------------------
let reading_30 = ($worst_pin_30 - $pin_off)*1e3
let reading_40 = ($worst_pin_40 - $pin_off)*1e3
echo "worst case: $worst"
echo "separation_mv = $worst_separation"
echo "shift_30_mv = $worst_shift_30"
echo "shift_40_mv = $worst_shift_40"
echo "reading_30_mv = $&reading_30"
echo "reading_40_mv = $&reading_40"
echo "tap_1f0_30_mv = $worst_tap_30"
echo "tap_1f0_40_mv = $worst_tap_40"
echo "tap_2f0_mv = $worst_tap_2f0"
echo "pin_slope_mv_per_ns = $slope_max"
echo "pin_settle_ns = $settle_max"
.endc

.end
