.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met and their fixes
.. ----------------------------------------------------------------------------

=======================================
deskew_outphaser design notes
=======================================

1. Failures met in the first cut
================================

Each failure below was met while the first cut was built at the typical corner
and its blocks were run at the four corners on the schematic. The table gives
the cause and the fix; a fix that did not close the failure says so.

1.1 Whole IP and benches
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The second transient of a deck ran with the decoder dead (ngspice
       warned of 12/0 inputs and 13/0 outputs of the co-simulation).
     - Icarus's run-time library can't be started twice in one ngspice
       process, so d_cosim loses its ports after ``reset``.
     - Every whole-IP deck is one transient. The code and test word step in
       segments of 30 ns, and the drives change phase on the clock edge that
       registers them (``benches/drives.py``).
   * - XSPICE refused the top cell's word nets (``word_a[4]``), and ``let``
       and ``wrdata`` refused the unit nets (``mid_a[3]``).
     - Brackets in a node name read as a vector index.
     - Nets that a bench touches have plain names (``word_a4``, ``mid_a3``).
   * - ``.param`` expressions with ``pi`` stopped ngspice.
     - ngspice has no ``pi`` in parameter expressions.
     - omega0 is written out as 6.283185307 f0.
   * - Netlists came out with empty MOS pins and no capacitors.
     - The machine exports PDK=sky130A, which a ``?=`` in the Makefile kept,
       so xschem read the wrong kit's symbols.
     - The Makefile sets PDK with ``:=``.
   * - Back-off ratio of 33 % at tt on the first whole-IP run.
     - The chokes were tuned for 0.87 pF, but the chip presents 1.19 pF with
       its pad at words 16 (tuning bench), so about -j5 mS stayed on each
       drain at every code, the failure of review finding 1 in another form.
     - ``cdrain`` in ``benches/network.sp`` follows the tuning bench. See
       the next row for the value.
   * - Back-off ratio of 36 % at tt with the chokes tuned to the 1.19 pF of
       the .ac.
     - The hv drains' junction capacitance grows as the drain swings low, so
       at the peak swing of 1.27 V the chip and pad present 1.38 pF (tuning
       bench, transient part), and the small-signal tuning left about
       -j2.9 mS on each drain.
     - The chokes resonate 1.38 pF. The back-off ratio at tt rose to 45 %
       (not closed), and the tuning row judges the admittance at the peak
       swing, 0.076 at tt.
   * - Tracking error of 1.13 dB at tt with a table built for R_S = 14 ohm.
     - Every back-off code came out about 1 dB high, because the PA acts with
       a larger effective source resistance than its stack's on-resistance
       suggests.
     - The table is built for 32 ohm, the value that fitted the function
       bench, and tracks within 0.55 dB at tt. The peak bench's two-point
       estimate (23 and 27 ohm) reads lower.
   * - The test-pin trim search found no driver subcircuit.
     - A command bench receives only the cells that its ``cell`` key lists.
     - The bench lists all five leaves.
   * - The test-pin trim at ff_cold could not bring a +D skew to -40 dBc
       (-35.6, -37.2, -37.9 and -38.4 dBc in four tries).
     - The nominal core leaves about -38.5 dBc in null mode at ff_cold, so
       the skew's residual adds to a fixed one.
     - Not closed. The bench stops with its tries printed, so the row has no
       figure at ff_cold.
   * - CPU time of 1.9 s per RF period at tt, against a budget of 0.3 s.
     - About 210 PSP devices evaluated at every time point, 64 of them in
       pa_core and 90 in the two banks, whose level shifters never move
       during a transient. ``reltol=1e-4`` doubled the time points.
     - ``method=trap reltol=1e-3`` for every run. Closed further in the
       second cut (section 3.1 and the README).

1.2 Blocks
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - driver: gate swing fell to 0.62 V at ss_hot.
     - A 4 um NAND drove a 28 um inverter and never reached the rails.
     - A wider NAND and a fanout of at most 3 per stage.
   * - driver: gate duty of 0.56 to 0.60.
     - Inverters with a PMOS to NMOS ratio of 2.5 and a weak NAND pull-up.
     - A ratio near 2 in the inverters and NAND PMOS 1.5 times its NMOS.
   * - driver: the half-width fault moved the gate delay by only -3 to +1 ps.
     - A small second inverter sped up its own edge into the smaller load
       and cancelled the slower last stage.
     - The second inverter drives the last stage at a fanout of 1.
   * - driver: 0.34 Vpp gate swing from a 0.4 Vpp drive at ss_hot.
     - Too little buffer gain at 2.44 GHz.
     - A buffer four times wider and an input capacitor of 0.4 pF.
   * - comp_bank: off-state Q of 5 to 6 for a 320-finger switch.
     - The model's bulk resistance scales with fingers over width.
     - Each switch is m copies of a four-finger unit.
   * - comp_bank: off-state Q of 5 with the gate held by its inverter.
     - The off gate followed the plate through Cgd across a driver whose
       resistance was near 1/(omega C).
     - An rppd in series with the gate (``Rgate``), so the off gate floats
       at RF.
   * - comp_bank: turn-off over 10 ns at ss_cold.
     - A weak driver NMOS used as the gate resistance is limited by its
       saturation current.
     - A strong inverter behind the linear ``Rgate``.
   * - comp_bank: bit 0 Ron Coff of 2.17 ps at ss_hot.
     - The 2.8 fF of the 30 kohm pull-up adds to a small plate.
     - A 15 kohm pull-up on bit 0.
   * - comp_bank: drain total of about 1.19 pF against the 1.0 pF budget.
     - The off floor of the bank is 31 C_lsb / (r - 1), and the plate stress
       caps the on/off ratio r near 3.5, so words 16 sit near 0.72 pF.
     - Not closed. The chokes are tuned to the measured drain capacitance
       (about 3.6 nH) and their parallel resistance falls from 1.5 to about
       1.1 kohm.
   * - env_detector: the drains' 2f0 lifted the follower about 170 mV and
       railed the difference stage.
     - The 2f0 of both drains adds in phase at the tap (about 317 mV) and
       is rectified with the residual.
     - A two-section RC filter ahead of the follower gate and an offset
       RF-off point. Not closed at ss_cold and ff_cold.
   * - env_detector: separation of 2.35 mV at ss_hot on the block bench.
     - Lower tail current at 1.08 V and a larger thermal voltage at 85 C.
     - Wider pairs, larger loads and a 60 kohm reference resistor.
   * - env_detector: in the whole IP the pin was still slewing at 14 mV/ns
       40 ns after det_en rose, so every reading was the same ramp and the
       separation read zero.
     - det_en rises from reset at the first clock edge, and the PMOS
       follower on the pin pulled up only with its bias current into 10 pF.
     - An NMOS follower drives the pin, with a sink for bias and a PMOS
       switch in its supply for power-down. The pin settles within 21 to
       28 ns of det_en at every corner (detector bench).
   * - env_detector: follower and replica took about 20 ns to fall after
       det_en.
     - Their 2 pF hold capacitors started from the det_en-low level and
       slewed at I/C.
     - 60 fF hold capacitors at 20 uA.
   * - env_detector: the follower-replica difference recovered slowly.
     - Switching on knocks the follower gate down through its own
       capacitance, and the replica's gate has no such path.
     - The tap bias resistor went from 50 kohm to 5 kohm.
   * - env_detector: stage 1 outputs drifted with 4.5 to 6.5 ns.
     - A 26 to 30 kohm load into large stage-2 gates.
     - 20 kohm loads at a 60 uA tail and a 16/0.25 um stage-2 pair.
   * - env_detector: separation of 2.55 mV at ss_hot on the block bench.
     - The follower's own difference between -30 and -40 dBc is 0.23 to
       0.38 mV, and the chain's gain, set by drops over n U_T in weak
       inversion, falls from 28 at ff_cold to 11 at ss_hot.
     - Not closed. More load resistance slowed settling at ss_cold past
       30 ns. A bias current that rises with temperature is untried.
   * - detector bench: the follower started 0.3 V high and took 60 ns to
       recover.
     - The bench's 2f0 source held its t = 0 value at the operating point.
     - The bench ramps the RF in over 1 ns.

3. Second cut: corners, cost and the drawn core
===============================================

3.1 Step control of the whole-IP transients
-------------------------------------------

ngspice holds trtol at 1 while the decoder's XSPICE devices are in the
circuit, and ``tran 5p`` caps the internal step at 5 ps. The relaxed
settings (``set xtrtol=7`` and ``tran 5p T 0 20p``) were compared with the
tight ones (no xtrtol, ``tran 5p T``) at tt on the first cut's schematic,
with the machine shared by other runs. The table gives both sets of
figures. A bench keeps the relaxed settings only where its figures agree
within 0.05 dB, 0.5 points of efficiency, 1 dB of null residual and 0.3 mV
of pin shift.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (tt, schematic)
     - Tight
     - Relaxed
     - Difference
   * - peak: output power, dBm
     - 11.727
     - 11.685
     - 0.042 dB
   * - peak: drain efficiency at code 255, %
     - 43.38
     - 43.25
     - 0.13 points
   * - peak: drain efficiency at code 128, %
     - 19.59
     - 19.29
     - 0.30 points
   * - peak: cascode VDS, V
     - 2.724
     - 2.715
     - 9 mV
   * - null: residual, mismatch samples 1 and 2, dBc
     - -38.49, -34.13
     - -38.24, -33.76
     - 0.25, 0.38 dB
   * - null: cascode VDS, V
     - 2.727 to 2.732
     - 2.714 to 2.718
     - 14 mV
   * - CPU of the transient, peak and null sample 1, s
     - 123, 168
     - 115, 102
     -

The peak, function and null decks therefore run with the relaxed settings.
The nominal null residual (-86.5 against -88.5 dBc) sits at the solver's
noise and is not part of the comparison. No whole-IP transient uses gear.

The test-pin bench was compared on the new detector at tt (schematic, first
cut's stage), one skew case at the same skews of 5.061 and 1.334 degrees.
The residuals agreed within 0.6 dB, but the pin shift moved by about 11 mV,
because the relaxed step changes the 2f0 balance between the detector's two
gates (118 and 115 mV against 121 and 116 mV), and that balance sets the
detector's offset. The test-pin bench therefore keeps the tight settings.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Setting (tt, skew+)
     - Residual, dBc
     - Pin shift, mV
     - Separation, mV
   * - Tight
     - -30.36, -40.49
     - 29.13, 43.01
     - 13.88
   * - Relaxed
     - -29.93, -39.90
     - 39.85, 54.95
     - 15.10

3.2 Failures met
----------------

Each failure below was met while the corners were closed on the
schematic and the core was drawn. Figures name the bench and corner that
showed them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Drain efficiency fell from 43.4 to 38.1 % at tt once the chain's
       last stages ran from a regulated node (peak bench).
     - The regulator drew from vdrain, so the drive's power counted as
       drain power.
     - The swing regulator's pass device draws from vdd.
   * - The regulator stopped 0.1 V short of its target at the slow
       corners (vswing 0.88 V at ss_hot).
     - Its five-transistor amplifier could not pull the pass device's gate
       below its own tail node, about 0.35 V.
     - The replica finger itself is the error amplifier, its current
       returned to the pass gate by a PMOS mirror against a fixed sink, so
       the gate falls to about 0.12 V in dropout.
   * - ss_hot stayed current-limited with a stronger drive (0.86 V drain
       fundamental, drain minimum 0.47 V).
     - At the current peak the 48 um cascode, its gate held at vdrain of
       1.35 V, dropped 0.35 V against 0.11 V across the thin device.
     - Cascodes of 96 um, thin units of 30 um, a 4 pF coupling capacitor
       and a 0.65 kohm gate feed.
   * - Back-off ratio fell to 30.7 % at tt after the cascode was widened.
     - The chokes were still tuned to 1.38 pF, and the chip then
       presented 1.60 pF at the peak swing (tuning bench).
     - The chokes follow the tuning bench, now on the extracted core
       (cdrain 1.93 pF).
   * - The swing regulator's loop crossed unity at only 6.8 MHz.
     - A 13 pF Miller capacitor.
     - 4 pF, giving 20 to 60 MHz with 59 to 74 degrees of margin (later
       8 pF, section 3.4, and now 4 pF with a zero, section 8.1).
   * - The loop-break bench failed at ss_hot with a loop gain of 0.04.
     - The regulator is in dropout there with the chains running, so its
       amplifier is saturated and there is no loop.
     - The bench reports such a load as open (open_loads) and takes the
       margin over the loads where the loop is closed; a loop open at every
       load fails.
   * - The gate mean sat 10 to 15 mV above the replica at the slow and
       fast corners (gate_settling rows).
     - The gate mean follows the swing regulator's slow settling after the
       enables (section 3.4).
     - Not closed, see section 3.4 and signoff/pending.
   * - Magic's netlist held 748 devices for the 64 units.
     - One device per finger.
     - ``layout/merge_fingers.py`` merges each unit's fingers in the build
       (66 devices, 1787.6 fF kept).
   * - Magic reported no room for contacts on Via2, then 612 M2.b errors
       and M3 notches at the dummy columns.
     - 0.19 um via regions, the hv generator's Metal2 stripes ending
       0.15 um from its gate bars, and a 0.02 um Metal3 notch.
     - Full-width via regions, ``viasrc 90 viadrn 90`` and Metal3 over the
       dummies' gate vias.
   * - The core-alone null read 2 to 3 dB high.
     - The null mode's loaded Q near 16 had not settled 25 periods after
       the switch.
     - A null segment of 35.5 periods.
   * - comp_bank: Q of 18.3 at ss_hot.
     - Q is about 1/(omega0 Ron Coff (r - 1)), and r was 2.92.
     - Switches 13 % wider and capacitors 3 % larger (r of 2.64 at tt).
   * - comp_bank: bit 0 on/off ratio of 2.45 at ff_cold.
     - The MIM corner moves r - 1 by about 11 %, and bit 0's pull-up added
       4 % to its off capacitance.
     - Bit 0 as one 16-finger device with a 20 kohm pull-up (2.53).
   * - comp_bank: pull-ups on the inverter output drew 1.2 uA from vdrain
       and put 1.6 V on the thin inverter.
     - The plate's RF reached the hv PMOS gate through the resistor.
     - The pull-ups stay on vdd.
   * - comp_bank: the MSB took 10 ns to switch on at ss_cold.
     - Gate resistance of 56 kohm a unit.
     - 28 kohm a unit (7 ns, Q 20.1 at words 16).
   * - bank bench: switching read 0.7 ns where the gate took 6 ns.
     - RF on the gate crossed the half level early.
     - Switching is timed on a quiet drain, to 90 and 10 %.
   * - env_detector: the follower pair summed in weak inversion separated
       by only 0.38 mV at 120 mV of tap 2f0, with a 17.6 mV offset (98 mV
       at 320 mV) that clips a chain gain of 20 (block bench, tt).
     - Each follower rectifies the 2f0 by its own square law.
     - A follower behind an RC low-pass against a replica behind a CR
       high-pass, both corners near 2f0 and in strong inversion, so both
       gates see the same 2f0 and its offsets cancel (-0.3 mV at 120 mV,
       flat within about 5 % over the residual's phase).
   * - env_detector: the pin fell slew-limited (160 uA into 10 pF).
     - A large pin offset.
     - Removed with the offset above.
   * - env_detector: first-stage gain capped by its input common mode.
     - Followers sit at 0.20 to 0.42 V.
     - A third open-loop stage.
   * - env_detector: a pole near 30 ns.
     - A 128/0.5 um second-stage pair.
     - Small devices.
   * - env_detector: 35.6 ns to settle after det_en.
     - Follower and replica slewing into a 48 um pair, unequal gate kicks.
     - 24 um pair, 50 fF holds, 1.7 kohm tap bias.
   * - env_detector: a 12 um, 20 uA follower lost about 30 % of its signal.
     - Source ripple (gm against omega C).
     - 6 um at 10 uA.
   * - testpin: a proportional retry missed -40 dBc at tt, a secant
       overshot, and a fit over every trial stalled at ss_cold.
     - The nominal core's own residual adds to the trimmed one.
     - The residual phasor is fitted as a line in its cause over the
       trials within 6 dB of the target.
   * - The drives stopped up to one pulse before the end of a transient, so
       the last window of a run's last segment held an undriven period (a
       null-pair trial's drain phasors).
     - The drive generator dropped every cycle that did not fit before the
       end of its segment, the last segment's included.
     - The last segment drives up to the stop. Against the previous CI
       run this moved function by under 0.001 dB, the back-off ratio by
       under 0.1 points, the nominal null residual by up to 0.6 dB, the
       mismatch samples' null residuals by up to 2.5 dB (ff_cold, the worst
       sample unchanged at -33.8 dBc) and the test-pin separation at
       ff_cold from 4.12 to 15.4 mV. The review runs of section 3.6 read the
       same as with their earlier 2 ns guard.


3.3 Closing function at the corners
-----------------------------------

The function row was closed at every corner on the extracted core in the
steps below, each a run of the function bench at the four corners. R_S is
the source resistance that fits the compensated relation (The Outphasing RF
Power Amplifier, Section III-B, eq. (10)) to the seven measured amplitudes,
and the table's R_t must lie within about 12 ohm of every corner's.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Step (view)
     - vswing, V (tt / ss_cold / ss_hot / ff_cold)
     - R_S fit, ohm
     - Worst error, dB
   * - Swing regulator, thin 30 um, cascode 72 um, table 32 ohm (schematic)
     - 0.98 / 0.98 / 0.99 / 0.98
     - 37 / 97 / 100 / -
     - 3.3 at ss_hot
   * - Cascode 96 um, gate bias at 30 uA a unit (schematic)
     - 0.98 / 0.98 / 1.03 / 0.96
     - 33 / 56 / 77 / 12
     - 2.37 at ss_hot
   * - Gate bias at 60 uA a unit (extracted)
     - 0.96 / 0.98 / 1.01 / 0.94
     - 24 / 41 / 55 / 6
     - 1.91 at ff_cold
   * - Regulator tracking an hv replica (extracted)
     - 0.88 / 0.97 / 0.98 / 0.75
     - 36 / 44 / 60 / 41
     - 1.65 at ss_hot
   * - Table rebuilt for 48 ohm (extracted)
     - as above
     - as above
     - 0.94 at tt

The table is built for 46 ohm, where the fits put tt and ff_cold near -0.8 dB
and ss_hot near +0.8 dB. The chokes were retuned between steps and did not
move the fits (cdrain 1.98 and 1.93 pF gave the same R_S within 0.2 ohm),
and the bank's MIM corner accounts for only a few ohm of the spread. What
moves R_S is the drive: at ff_cold a swing of 0.94 V gives 6 ohm, 0.80 V
gives 23 ohm and 0.75 V gives 41 ohm. The regulator therefore follows the
gate voltage of an hv replica at 10 uA/um, with an offset from vdd that sets
the tracking gain (vswing = 1.5 Vgs - 0.43 vdd). That offset means a slow
part on a high vdd gets a smaller swing than the corners show, which is not
simulated here.

3.4 Missed limits and their attempts
------------------------------------

**backoff_efficiency_ratio.** Each attempt is a run of the peak bench at the
corners named. None reaches 50 % at every corner.

1. Swing regulator drawing from vdrain, coupling capacitor 2 pF, first cut's
   stage (schematic): 40.1 % at tt, 51.4 % at ss_cold, 57.7 % at ss_hot and
   33.0 % at ff_cold. Drain efficiency at tt fell to 38.1 %, because the
   drive's power then counted as drain power, so the attempt was dropped.
2. Regulator on vdd, thin units of 30 um, cascodes of 72 um, chokes retuned
   to 1.60 pF (schematic): 40.5 % at tt and 61.9 % at ss_hot. At ff_cold
   the ratio was 24.4 % before the retune.
3. Cascodes of 96 um, chokes at 1.82 pF, gate bias at 30 uA a unit
   (schematic): 35.7 % at tt, 45.1 % at ss_cold, 47.4 % at ss_hot and 28.3 %
   at ff_cold.

The loss split of the peak bench (CI run before landing, extracted core)
shows why. The stage with its banks turns the drain supply into
fundamental at 47 to 57 % at code 255 but only 20 to 25 % at code 128, so
the stage ratio is about 0.4 where the budget needs 0.8. At tt and code 128
the chokes take 4.3 mW and the combiner passes 4.6 mW in and 3.2 mW out,
against 17.6 mW dissipated in the stage and banks. The stage at code 128 is
driven exactly as hard as at 255, deep into triode, and the gate bias that
function needed at the slow corners adds a class-AB quiescent current. The
remaining lever is to scale the active units with sin^2(phi) (The
Outphasing RF Power Amplifier, Section V-A), which needs unit groups with
their own coupling capacitors and a second decoder table, and is not
built. The final design gives 26.3 % at tt, 27.9 % at ff_cold, 32.2 % at
ss_cold and 34.0 % at ss_hot (extracted core, CI run before landing),
because the table for 46 ohm and the gate bias that function needed both
cost back-off efficiency.

**test_pin_separation.** Each attempt is a run of the test-pin bench, the
smallest separation of the skew+, skew-, gain and mixed cases.

1. First cut's detector (schematic, first cut's stage): 0.06 mV at ss_cold
   and ss_hot, the gain residual worst.
2. New detector, low-pass follower against high-pass replica (schematic,
   first cut's stage): 14.3 mV at tt, 2.71 mV at ss_hot, about 0.04 mV at
   ff_cold, where 333 mV of tap 2f0 drove the pin to its floor.
3. New detector with the second cut's stage and the swing regulator's
   smaller swing in the test modes (extracted core, tap 2f0 of 143 to
   153 mV at the slow corners): 20.6 mV at tt, 5.22 mV at ss_cold,
   4.88 mV at ss_hot (skew+) and 4.12 mV at ff_cold (gain).

The ff_cold figure of attempt 3 was read while the drive had stopped (the
drive generator's failure in section 3.2). With the drives running to the
stop, the CI run before landing gives 20.5 mV at tt, 5.27 mV at ss_cold,
4.85 mV at ss_hot (skew+) and 15.4 mV at ff_cold (gain), so ss_hot alone
misses.

The chain after the followers has an open-loop gain that runs from about
26 at ss_hot to 112 at ff_cold, because its tails are biased by
(vdd - Vsg)/R and its gain goes as the drop over n U_T. At ss_hot the tap's
f0 at -30 dBc is also about half that at tt. The tails now copy a constant-gm
reference, which meets the row (section 8.2).

**drain_minimum.** At ff_cold the swing regulator gives 0.75 V, where the
drain falls only to 0.48 V (extracted core). A run with 0.80 V (schematic
copy with a smaller RTOP) gave 0.29 V, but an R_S of 23 ohm, which with
the one table moves ff_cold's function error past 1 dB. A swing of 0.94 V
gave 0.13 V and an R_S of 6 ohm. The function row was given priority, so
ff_cold stays at 0.75 V. The drain minimum at the other corners is 0.15 to
0.27 V.

**gate_settling_peak and gate_settling_function.** The gate mean sits 10 to
15 mV above the replica at ss_cold and ss_hot with the 0.65 kohm feed and
4 pF coupling capacitor.

1. Replica hold capacitor from 10 to 29 pF, so that less RF reaches the
   replica diode: 11.4 mV at ss_cold before and after.
2. Swing regulator's Miller capacitor from 8 to 6 pF, for a faster loop:
   16.8 mV at ss_hot and 15.4 mV at ss_cold, and only 45.8 degrees of
   margin at ff_cold, so 8 pF was kept.
3. vswing's hold capacitor from 20 to 40 pF, for a smaller droop when the
   chains start (peak bench, extracted core, on a copy): 14.7 mV at ss_hot
   and 15.6 mV at ss_cold, so 20 pF was kept.

The gate mean is not held off by a DC current (the units' gate current is
under 3 nA at every corner). It follows the swing regulator's settling
after the enables: at ss_hot the gates sit 81 mV above the replica at 8 ns,
31 mV at 20 ns and 14 mV at 30 ns, while vswing is still rising from 0.93
to 0.97 V, because the loop crosses unity at only 10 to 13 MHz at the slow
corners. Section 8.1 gives the cause in full and the mend, which meets both
rows.

3.5 Crossed corners
-------------------

The locked corners pair slow transistors with a low supply and weak
passives, and fast ones with a high supply and strong passives. Eight
crossings inside the specified ranges were run once, outside CI, with the
corners of ``runs/crossed_corners.toml``: slow and cold at the high
supplies (ss_cold_high), fast and hot at the low supplies (ff_hot_low),
passives against transistors (ss_hot_bcs, ff_cold_wcs), the core and drain
supplies at opposite ends (ss_hot_drain_high, ff_cold_drain_low) and the
skewed process corners (sf_hot_low, fs_cold_high). The runs were
``signoff sim runs/crossed.toml stability swing_stability startup
swing_startup bank detector tuning --corner CROSSED``, the same with
``peak null function --samples 0``, and ``signoff sim
runs/crossed_core.toml core_null --corner CROSSED`` (CROSSED is the list
of eight in the Makefile; ``make crossed`` runs all three). The core is the
extracted one, the other leaves are schematics. These runs came before the
drives were made to run to the stop (section 3.2), which moved the locked
corners' peak, function and back-off figures by under 0.1 dB and 0.1
points and the nominal null residual by up to 0.6 dB.

Every block bench held its row at every crossing: the buffer's phase margin
59.2 deg worst (ss_cold_high), the swing regulator's 50.1 deg (fs_cold_high)
and its start-up 21.8 ns (ss_hot_drain_high), detector settling 29.9 ns,
bank switch stress 2.94 V (ff_cold_wcs), and the core's null residual
-47.6 dBc worst of 64 samples (ss_hot_bcs). The whole-IP benches gave the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Peak power, dBm
     - Drain efficiency, %
     - Function, dB
     - R_S fit, ohm
     - vswing, V
     - Cascode VDS, V
   * - ss_cold_high
     - 12.7
     - 46.8
     - 0.50
     - 51
     - 0.91
     - 3.09
   * - ff_hot_low
     - 11.1
     - 42.7
     - 1.48
     - 25
     - 0.86
     - 2.24
   * - ss_hot_bcs
     - 10.1
     - 38.3
     - 0.53
     - 40
     - 0.98
     - 2.24
   * - ff_cold_wcs
     - 11.5
     - 41.1
     - 0.91
     - 58
     - 0.75
     - 2.70
   * - ss_hot_drain_high
     - 12.3
     - 41.2
     - 0.70
     - 57
     - 0.97
     - 2.57
   * - ff_cold_drain_low
     - 9.3
     - 39.7
     - 0.74
     - 57
     - 0.73
     - 2.14
   * - sf_hot_low
     - 11.1
     - 40.7
     - 0.39
     - 45
     - 0.96
     - 2.28
   * - fs_cold_high
     - 6.9
     - 24.6
     - 2.93
     - 113
     - 0.78
     - 2.69

Three crossings miss rows that the locked corners meet, and each stands in
signoff/pending.

- fs_cold_high (fast NMOS, slow PMOS, -40 C, 1.32 and 1.65 V) misses peak
  power, peak efficiency and function. The chain's last stage pulls up
  through a thin PMOS whose gate falls only to ground, so its overdrive is
  vswing less its threshold. The regulator follows the NMOS and lowers
  vswing for a fast NMOS and a high vdd (0.78 V), while the cold slow PMOS
  needs more. The driver's output rose only to 0.44 V against 0.69 V at
  ss_cold_high and 0.57 V at ff_cold_wcs, 0.56 of vswing against 0.76 and
  0.77 (a copy of the peak deck that probed the driver), so the gate swing
  fell to 0.16 V of fundamental. At fs, 27 C and the nominal supplies the
  peak rows are met with little margin (9.6 dBm, 36.7 %, a peak run with
  that corner added to the same file). A wider PMOS alone was not tried,
  because the regulator would then have to lower vswing to keep the locked
  corners' swing, and the PMOS's overdrive with it. The mend is a pull-up
  whose strength the regulator sets against a replica of that PMOS (a
  current-starved last stage, or a reference that adds the PMOS's
  threshold to vswing). It changes the drive at every corner and is not
  built. The same probe at the locked corners shows what it would need:
  the driver's output peaks at 0.75, 0.84, 0.85 and 0.59 V at tt, ss_cold,
  ss_hot and ff_cold (0.79 to 0.88 of vswing). Held by a PMOS replica, those
  peaks would have to follow the hv replica's gate voltage at about 2.5 V/V
  less 0.34 vdd and a 1.15 V offset, where the present divider gives
  1.5 V/V less 0.44 vdd. The divider has no reference but vdd for such an
  offset, so the mend also needs a reference voltage in bias_replica.

  A copy of the driver with a level-shifted pull-up was run to test the
  first half of that mend (peak deck probed at 30 ns, not kept). A 1 pF
  MIM capacitor from s2 to MP_LAST's gate, restored to vswing by a 2 um
  PMOS while s1 is low, gives MP_LAST about 0.85 vdd of gate drive. The
  driver's output then reached 0.98 to 1.03 of vswing at tt, ff_cold,
  fs_cold_high and ff_hot_low and 0.89 to 0.91 at ss_cold and ss_hot, and
  fs_cold_high gave the same drive as ff_cold (0.431 and 0.426 V of
  fundamental). With the PMOS no longer weak when cold, the regulator alone
  must give ff_cold 2.8 dB less drive than tt, which the hv replica's gate
  voltage (51 mV apart at the two corners) can only do with a vdd
  coefficient near 1 V/V, so a typical part at 1.08 V would be driven about
  1.3 dB too hard. The level shift therefore waits for a sensor of the thin
  stage's strength, for example the difference between two thin replicas'
  gate voltages at low and high current density, which goes as the inverse
  square root of the stage's transconductance factor.
- ff_hot_low misses function (1.48 dB) with an R_S of 25 ohm. The
  regulator's offset from vdd gives a fast part on a low vdd the swing of
  a slow one (0.86 V), so the stage is driven harder than the table's
  46 ohm assumes. The same mend, a reference that does not lean on vdd,
  would close it.
- ss_cold_high exceeds cascode_stress_null (3.09 V against 3.0 V) for about
  30 ps, half a period after the drives step from code 255 to null mode,
  when the drain overshoots to 3.25 V. In the steady null window the
  cascode sees 2.22 V.

drain_tuning reached 0.106 at fs_cold_high, where the drain swings little,
and 0.102 at sf_hot_low with the MIM capacitors at their high corner.
drain_minimum and the gate settling rows miss at the crossings as they do at
the locked corners. Section 8.4 has the crossings on the scaled stage.

3.6 Design review runs outside CI
---------------------------------

The runs below come from ``runs/review.toml`` (``make review-runs``), on the
whole IP with the extracted core and the other leaves as schematics. None
of them is run by CI.

**Gate settling over a long peak run.** Code 255 was held for 150 ns at
ss_hot (``signoff sim runs/review.toml long_peak --corner ss_hot``). The
table gives the figures over 10 periods ending at each time.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Window end
     - Output, dBm
     - Drain efficiency, %
     - Gate offset, mV
     - vswing, V
   * - 30 ns
     - 10.31
     - 39.44
     - 14.02
     - 0.968
   * - 50 ns
     - 10.13
     - 38.99
     - 4.60
     - 0.983
   * - 150 ns
     - 9.92
     - 38.29
     - 0.08
     - 0.989

The gate mean settles fully, so the gate_settling rows miss because their
windows end while the swing regulator is still settling, not because of a
standing offset. Output power and efficiency in the 30 ns window read
0.38 dB and 1.15 points above their settled values at ss_hot, which the
peak rows' margins (2.3 dB and 9.4 points at ss_hot) cover.

**Branch-alone readings.** Test words 10 and 11 were run at tt with one
choke at Q 18 and the other at Q 20, then with the two swapped
(``signoff sim runs/review.toml branch_alone --corner tt`` and
``branch_alone_swapped``). The pin reading is RF on less RF off, read as
the test-pin bench reads it.

.. list-table::
   :header-rows: 1
   :widths: 20 12 17 17 17 17

   * - Chokes
     - Test word
     - Drain A, V
     - Drain B, V
     - Output, V
     - Pin, mV
   * - A Q 18, B Q 20
     - 10
     - 1.4705
     - 1.0583
     - 0.2481
     - -309.75
   * - A Q 18, B Q 20
     - 11
     - 1.0489
     - 1.4841
     - 0.2526
     - -309.76
   * - A Q 20, B Q 18
     - 10
     - 1.4825
     - 1.0472
     - 0.2536
     - -309.76
   * - A Q 20, B Q 18
     - 11
     - 1.0600
     - 1.4722
     - 0.2470
     - -309.74

The output of B alone over that of A alone is +1.80 % with choke A at
Q 18 and -2.61 % with choke B at Q 18, although the branches are the same,
so a branch-alone reading follows the chokes. The pin sits at its floor
(0.171 V) in every branch-alone state, so it shows only that a branch is
alive.

**Branch A alone, stress.** Code 255 was held for 60 ns and test word 10 for
60 ns at ff_cold (``signoff sim runs/review.toml branch_stress --corner
ff_cold``). The peaks were 2.26 V hv drain to source, 1.80 V hv gate to
drain, 1.19 V on thin pairs, and 2.44 V and 2.16 V drain to source and gate
to drain on the bank switches, all within the kit's limits. They fall in
the 10 ns after the mode change. The same bench with 40 ns segments peaked
at 2.51, 2.10, 1.21, 2.61 and 2.29 V, so the peak depends on when the mode
changes.

**Null pair on a known sample.** The sample has a 2000 ohm shunt on drain B
and a drive B skew of 1.5 deg. It was run at tt in null test mode with
modulator skews of +2.5 and -2.5 deg, with none, and with the shunt alone
(``signoff sim runs/review.toml null_pair --corner tt``, 80 ns transients).
The residuals were -27.82, -35.78, -31.04 and -33.63 dBc, and the pin
readings -11.32, 18.47, 7.40 and 14.98 mV. At the nominal scale,
(2 r)^2 = eps^2 + (delta +- D)^2, the pair gives 1.82 deg and a 3.03 % gain
error. The reading with no added skew measures the scale as 0.30 per
radian against the nominal 0.5, and then gives 5.08 deg and 3.04 %. Less
the planted skew, that leaves 3.58 deg of phase from the shunt itself, and
3.04 % of gain with that phase predicts -33.62 dBc for the shunt alone,
against -33.63 dBc from its own run. The gain error therefore comes out of
the pair, but the skew only once a third reading with no added skew fixes
the scale. The pin orders the four residuals as the load does, so it gives
the sign of the skew but not its size without its own calibration.

3.7 Branch mismatch of the drivers
----------------------------------

The drivers' branch mismatch is measured by ``make driver-mismatch``, which
runs ``signoff run runs/driver_mismatch.toml`` outside CI. Its bench holds
both drivers, bias_replica and pa_core on the chokes and combiner of the
core-alone bench, and feeds both drivers in phase from one 2.44 GHz square
drive through 50 ohm. The figure script takes each gate's fundamental over
the last 20 periods of a 40 ns transient and prints the delay of gate A less
that of gate B and the gain of A over B less one. Each corner ran 30
fixed-seed samples, with the drivers and bias_replica as schematics and
pa_core as its extracted netlist. The table gives the figures of that run.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Figure (30 samples)
     - Budget
     - tt
     - ss_hot
     - ff_cold
   * - Delay mismatch sigma, ps
     - 1.0
     - 1.94
     - 2.29
     - 1.33
   * - Delay mismatch mean, ps
     -
     - 0.08
     - 0.19
     - 0.00
   * - Delay mismatch, worst sample, ps
     -
     - 3.72
     - 4.88
     - 2.51
   * - Gain mismatch sigma, %
     - 1.4
     - 1.64
     - 1.15
     - 2.57
   * - Gain mismatch mean, %
     -
     - 0.16
     - 0.04
     - 0.32
   * - Gain mismatch, worst sample, %
     -
     - 3.48
     - 2.54
     - 5.60

With no mismatch the bench reads exactly zero on the schematic core, and
0.04 to 0.12 ps and -0.22 to -0.29 % on the extracted core, whose gate
wiring is not quite symmetric. A run at tt with the schematic core
(``signoff sim runs/driver_mismatch.toml driver_mismatch --corner tt
--schematic``) gave 1.99 ps and 1.94 %. The deck's maximum step is 5 ps,
because a 20 ps step moved one sample's delay by 0.22 ps against a 2 ps
step. The whole-IP decks keep 20 ps, whose null residuals were compared
against the tight settings in section 3.1.

The delay budget is missed at every corner, by 0.94 ps at tt and 1.29 ps at
ss_hot, and the gain budget by 0.24 points at tt and 1.17 points at
ff_cold. The null residual row, which the budget serves, is still met at
every corner over 8 samples (-33.8 dBc worst). The kit draws the length of
every MOS instance with a sigma of 2 nm whatever its width, 1.5 % of the
chain's 0.13 um, and that does not average out in wider devices. One-sigma
steps of each device of driver A, run with ngspice on copies of the tt
netlist outside the repository, put 1.62 ps and 1.86 % on the pair. The
delay comes mostly from the lengths of the chain's PMOS devices (MP1
0.67 ps, MP2 0.59 ps, the NAND's MPNA 0.44 ps and MP_LAST 0.34 ps a driver).
The gain spread is the length of MP_LAST (1.2 % a driver), because the last
stage's pull-up does not reach vswing within a half period (0.81 V against
0.87 V at tt), so its strength sets the gate amplitude. This is the same
device that fails the crossed fs corner (section 3.5). Longer channels in
the chain and a last stage that reaches vswing would both shrink the
spread. Section 8.5 has the runs at 16 and 7 units on the scaled stage and
three attempts.


4. Kit facts met
================

The kit's model cards give hv devices 1.6 V on VDB and VSB. Every hv drain
on a drain node exceeds that by design (a 1.5 V supply with a swing of 1.2
to 2.4 V), so the benches print the peak drain to bulk voltage and hold only
VDS, VGS and VGD to 3.0 V.

A single-finger sg13_lv_pmos wider than about 16 um carries far less
current than its width gives. At tt, Vsg 0.55 V and L 0.5 um, one finger
of 24 um passed 32 uA against 75 uA for the same width as two fingers,
and fingers of 8, 16 and 20 um passed 3.2, 3.0 and 2.2 uA/um (op runs of a
small deck on the kit's models). The drawn and schematic devices keep
their fingers at 10 um or less.

The kit draws each MOS instance's length with a sigma of 2 nm and its
width with 4 nm whatever the size, and copies made with m share one draw,
so a wide device drawn as one instance mismatches as much as a narrow one.
Magic extracts one device a finger, and the driver's chain is drawn in
the schematic as one instance a finger to match (section 8.5).


5. Third cut: model, decoder and datasheet
==========================================

5.1 The model and its parameter transient
-----------------------------------------

The model (``model/outphasing.py``) is the circuit of The Outphasing RF
Power Amplifier, Section III-B: each branch a source E behind a resistance
R_S with the drain's own capacitance tuned out by its choke at words 16. The
bank adds its measured admittance step at each word, the two pins are
coupled by a measured transadmittance (about 2 mS, chiefly the detector's
tap), and the bench's chokes, pads and lumped combiner are solved at f0.
Each source turns by its own AM-PM angle times 1 - (code/255)^2, and drain
power is fitted as P_0 + P_rf / eta_1 from the same two segments.

``benches/model_bench.py`` gets every parameter from one transient of the
whole IP at the corner and sample, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, with 0 V sources between the IP's drain pins and the drain
nodes. The segments are 20 ns long except the peak's 30 ns:

1. From the operating point, drives held low, a 1 mA f0 probe current into
   both drains in phase at code 0 (words 16), then in antiphase. The two
   patterns give the idle pins' 2 x 2 admittance.
2. Drives held low, the probe in phase, one segment for each bank step d
   that the benches need (d of codes 85 and 190 in the model bench, every d
   from 1 to 15 in the agreement bench), each set by a code through the
   decoder and the bus. The step of each pin is what its admittance gains
   over words 16, so a bus wired wrongly shows in the model.
3. Code 255 (peak), then in the agreement bench codes 224, 192, 160, 128,
   96, 64, 48 and 32, then code 0 in normal mode (null). R_S, |E| and the
   AM-PM angle come from the drains at the peak and the null, refined so
   that the model's drains equal the measured ones in both.

The model bench's transient is 130 ns long, 0.10 s of CPU an RF period at
tt in the CI run of commit 5a7962c (about 32 s a sample), and it prints
evm_pct and average_efficiency_pct. The agreement bench's is 550 ns, run
once a corner (0.13 to 0.15 s a period), and it prints max_error_db over its
nine codes, the phase error of each, and both views' output power and drain
efficiency.

5.2 Failures met
----------------

Each failure below was met while the model was built, on the extracted core
at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Each pin's own admittance step came out unequal on the two banks
       (5.3 mS on bank A and none on bank B at d = 7) and with a negative
       conductance on drain B.
     - The pins are coupled inside the IP, chiefly through the detector's
       two 123 fF taps, so one probe pattern can't separate them.
     - Two probe patterns, in phase and in antiphase, give the full 2 x 2
       admittance, and each step is taken with the coupling removed.
   * - With the probes after the drives, every step on bank A read about
       46 fF low.
     - A drain that has been driven leaves the off bits' bottom plates
       pumped, and they relax over tens of ns.
     - The probe segments come first, from the operating point.
   * - The transistors' null came out at -22 dBc and the branches 11 % apart
       in a run with probes that were meant to cancel.
     - A delayed SIN source in ngspice starts at its own phase, so the
       sources that turn drain B into antiphase and cancel both probes were
       out of phase with the first ones.
     - Each delayed source's phase is advanced by 360 f0 t_delay (a test
       sums the sources by the same rule).
   * - The model's null residual came out 5 to 15 dB worse than the
       transistors' on mismatch samples.
     - R_S and |E| were taken from closed forms that leave out the coupling
       and the combiner, and a small misfit at the null shows in full in
       the difference of the two branches.
     - The sources are refined by least squares until the model's drains
       equal the measured ones at the peak and the null, so the null
       residual matches within 0.5 dB on every sample of the model runs.

5.3 Missed limits and their attempts
------------------------------------

**model_agreement.** Each attempt is the agreement bench's transient at the
corners named, with the model refitted to it.

1. Linear Thevenin source, complex E and Z from the peak and null segments:
   1.70 dB at code 192 at tt, with a negative R_S, because the drain phase
   moves 66 deg against the drive from peak to null.
2. Class-B current source with the voltage limiter of the same paper,
   Section III-C, eq. (15), and a constant large-signal drain admittance:
   3.43 dB at code 32 at tt (p = 1), 4.08 dB (p = 2).
3. Source behind a real R_S with the drain tuned, measured bank steps and
   coupling, AM-PM per branch, refined at peak and null (the model as
   built): 0.28 dB at tt and 0.48 dB at ff_cold, but 1.34 dB at ss_cold and
   1.24 dB at ss_hot, both at code 32, with the output 0.3 to 0.8 dB low from
   code 224 down. Its phase agrees within 1.7 deg at tt and 4 deg at
   ff_cold. In the CI run of commit 5a7962c, whose drives carry the AM-PM
   correction below, it gives 0.28, 1.41, 1.28 and 0.49 dB at tt, ss_cold,
   ss_hot and ff_cold.

A fourth run took the bank steps with a 12 mA probe, so that the banks swing
about as far as at the peak: 1.27 dB at tt and 2.52 dB at ss_cold, so it was
not kept. At the slow corners the model's drains turn further apart than the
transistors' in back-off (78 against 68 deg at code 224 at ss_cold), which
neither the banks' steps at large swing nor an AM-PM that follows each
drain's own swing (tried at tt, up to 3.4 dB) explains. The row stays open.

**evm.** The figures are the model bench's, from the model runs at the four
corners with 8 samples each (build/runs/model_all, refitted), evaluated with
the drives' correction applied in the model.

1. Encoding as first built, no AM-PM correction: 34.5 % at ss_cold
   sample 1 and 27.5 % at tt without mismatch. The drains turn 51 to 70 deg
   from code 255 to code 0, so the middle ring of the constellation sits
   about 28 deg off the outer one.
2. Both drives lead by 58 deg times 1 - (code/255)^2: 9.87 % at ss_cold
   sample 1, 4.01 % at tt without mismatch.
3. The same correction at 62 deg: 8.96 % at ss_cold sample 4, the smallest
   worst case of the angles tried (50 to 65 deg). At 60 deg it is 9.11 % at
   ss_cold sample 1 and 3.75 % at tt without mismatch.

The angle is spread by the corners (51 to 70 deg) and by mismatch (ss_cold
sample 1 turns 70 deg where its nominal corner turns 49 deg), and one fixed
correction can't follow both. The drives carried 60 deg, the model bench's
angle at tt, until the table of section 7.3 replaced it. The CI run of commit
5a7962c, with that correction in the drives, gives 9.11 % at ss_cold
sample 1, 6.69 % at ff_cold, 5.68 % at tt and 4.68 % at ss_hot (worst of 8
samples), and 3.74 % at tt without mismatch. With the bank bus reversed (the
planted fault) the same run reads 6.2 to 22.2 % over the 32 samples, so the
model sees the bus as wired. With the AM-PM of
each sample taken out in the model, the same samples give 1.7 to 7.1 %
(ss_hot sample 7), the amplitude errors of encoding, bank quantisation and
mismatch. The AM-PM comes from the drain's large-signal
capacitance, which grows with the swing that a light load allows (1.33 V at
code 255 against 1.72 V at code 0 at tt), and a stage that holds its drain
swing in back-off, with an R_S well below today's 25 to 45 ohm, is the lever
that is not built. The row stays open, and so does the bank-bus fault that
is aimed at it, because the clean run has no evm to turn from met to failed.

**average_efficiency** (stretch). 24.9 % at tt, 26.4 % at ss_cold,
22.9 % at ss_hot and 22.5 % at ff_cold in the CI run of commit 5a7962c,
against 25 %. The back-off efficiency of the stage (section 3.4) holds it
down.

5.4 Decoder bench and flow
--------------------------

The decoder's bench (``benches/decoder_tb.sv``) checks every code in every
test state and then a fixed-seed random sequence with asynchronous resets,
against expected steps that ``model/encoding.py --steps`` writes from the
encoding at run time, so the committed table is checked against the model.
It checks both words, both enables and det_en one clock after their inputs
and that nothing moves between clock edges (6059 checks, 0 failures). The
reset test holds rst_n low with unknown inputs and counts unknown outputs
(0). With word_b registered one clock late (the planted fault) the bench
counts 1719 failures.

``flow/decoder_flow.py`` runs the kit's stock ORFS flow on three cores in
about 110 s. It times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with 5 % early and late derates on cells and nets and a
hold margin of 0.1 ns, builds the clock tree with clusters of 8 and a
buffer distance of 100 um, repairs timing after the tree from a hook that
sources the SDC again, and writes the cells' track grid (0.48 and 0.42 um on
Metal1 to Metal5) and a layer adjustment of 0.3 at run time. Synthesis ties
word_a[4] high (16 + d never clears it) and merges word_b[0] with
word_a[0], which are always equal, so 11 flip-flops remain. Two traps were
met: this OpenROAD's report_worst_slack has no -corner, so the hook uses
find_timing_paths per scene, and a path's slack read -4.5 ns where its end
reads +5.38 ns, so the figures are read at the path ends.

6. Fourth cut: units that follow the code
=========================================

The 16 units of each branch are split into enable groups of 1, 1, 2, 4 and
8, each unit its own instance and each group on its own gate rail. Group 0
is on whenever its branch is, and groups 1 to 4 follow the bits of a 4-bit
unit word, so k = 1 + word. The decoder takes the word from a unit table
on the same clock edge as both bank words, and in the test modes the code
sets it too. Each driver ends in one last stage and one coupling capacitor
a group, at 0.25 pF, 5 um of pull-up under a 20 um header and 1.5 um of
pull-down a unit. An off group's header opens, so its output rests low,
and bias_replica switches that group's feed node (gbias) from vbias to
vss, so its gates sit at 0 V. The unit table is k(code) = 16 (2 a^2/R +
G_loss)/(2/R + G_loss) rounded up, with G_loss = 2.5 mS and a floor of 5
units (7 units at code 128). The figures below are from ``signoff sim
signoff/outphaser.toml BENCH --corner ...`` on the working tree (extracted
core, other leaves as schematics) unless a line says otherwise, and the
forced-word runs were hand copies of the peak deck with the bank words and
unit bits driven through 50 ohm in place of the decoder, kept outside the
repository.

6.1 Failures met
----------------

1. An off group's output first rested at vswing, held there by an NMOS
   footer. Its coupling capacitor then held about vswing, so turning the
   group on drew that charge through the feeds from vbias, whose replica
   sources only its bias current (100 uA). vbias fell by up to 90 mV and
   took 30 ns to recover, so back-to-back code steps read from a
   collapsed bias (0.348 V against 0.437 V). The footer became a PMOS
   header: an off output rests low, the capacitor holds almost nothing,
   and a group turns on without drawing on vbias.
2. The first header (10 um a unit) in series with the 5 um pull-up cut the
   gate swing, and the peak fell from 10.9 to 10.2 dBm (schematic, forced
   words). The header is now 20 um a unit; its gate is static, so its width
   does not load the chain.
3. At start-up the decoder's bridges read 0 at the operating point, so every
   group turns on at the first clock edge and charges its gbias node and
   gates from vbias. With a 100 uA replica the 30 ns peak window at tt read
   vbias 42 mV low and 10.6 dBm at code 255. The replica now runs forty
   units at 400 uA (1/gm near 120 ohm), and the same window reads 11.5 dBm.
4. Without a hold capacitor on gbias, the pass NMOS (gate at vdd, vbias
   0.52 V on its drain) sits near threshold at ss_cold and rectifies the f0
   that the gates put on gbias through their feeds. The gates rose 160 to
   200 mV above vbias (gate_offset_mv 159 at ss_cold). Each gbias now has
   1 pF to vss and a PMOS beside the NMOS, and both pass devices are 8 um a
   unit, so gbias settles within the window: 11.6 mV at ss_cold, where the
   previous landing read 15.0 mV.
5. The null and test-pin decks held code 0 in the test modes, which now
   sets 5 units, and the test-pin trim needed about 32 deg of skew to reach
   -30 dBc. They hold code 255, so the null test sees all 16 units as the
   specification's rows assume.
6. The model's parameter transient fits one source a branch, and its
   segments now run 5 units (probes, null) and 16 (peak). Its fit refuses
   such a plan before the transient runs, so the model and agreement
   benches fail at once with that reason (section 6.3).

6.2 Back-off efficiency
-----------------------

Each attempt is named with its view. The ratio is the drain efficiency at
code 128 over that at code 255.

1. Forced words, schematic core, 10 um headers, tt: 7 units at code 128
   with words 31 and 9 gave 13.3 % against 33.6 % at peak (0.40). The chokes
   are tuned for the extracted core, so the schematic ran off resonance.
2. Forced words, extracted core, 20 um headers, tt: 8 units with words 31
   and 1 (d = 15, c = 0) gave 22.0 % against 44.7 % (0.49), 7 units 21.6 %
   (0.48). Lowering both words (c down to -8) brought each drain's phase
   back to its peak value but cut the efficiency to 8.7 %, so the common
   mode stays at zero and the step is raised by 1.45 (d = 15 from code 102
   to 233).
3. The table's words and units through the decoder, tt: 52.5 % with the
   100 uA replica (failure 3 above), 49.2 % with the 400 uA replica and the
   encoding of the 16-unit stage (R_S 46 ohm), 53.2 % with R_S 17 ohm, 55.0 %
   with 5 ohm. At the four corners with 5 ohm: 55.0, 64.2, 55.9 and 56.4 %
   (tt, ss_cold, ss_hot, ff_cold).
4. Cascodes from 1536 to 1024 um a branch and chokes retuned to 1.73 pF,
   with the encoding of section 6.3: 58.1, 59.4, 57.6 and 59.8 %. The peak
   efficiency is 44.7, 45.3, 35.4 and 39.7 % (43.3, 44.6, 36.1 and 37.2 %
   before the cascode change), so the ratio was not won by a lower peak.

The stage efficiency at code 128 (combiner input over the drain supply
less the chokes' loss, banks included) is 0.65 to 0.73 of its code-255
value, short of the plan's 0.80. The ratio is met because the drains swing
less at code 128 (1.10 and 0.98 V at tt against 1.22 V at peak), so the
chokes take less. Each drain turns 20 to 47 deg against its own gate from
code 255 to the codes below, and its fundamental moves by 27 to 33 %, so
the project rows drain_fundamental_tracking and drain_phase_tracking are
missed. Both follow from the step saturating at d = 15 over most of the
range: the bank's step was not enlarged, and a larger step raises the
bank's off floor and the drain capacitance.

6.3 Function and encoding
-------------------------

With k units on, a branch is taken as the full array's source behind
R_S 16/k. Each attempt is the function bench at the corners named.

1. Table of the 16-unit stage (46 ohm), tt: 3.26 dB at code 64, the stage
   at 4 units too weak for the angle.
2. R_S 17 ohm, tt: 1.09 dB. R_S 5 ohm: 0.66 dB at tt, 1.48, 1.91 and
   1.34 dB at ss_cold, ss_hot and ff_cold (codes 64 and 96).
3. Unit floor 6: 2.43 dB at ss_cold (code 64 2.4 dB high). Floor 5: 1.70 dB
   at ss_cold. G_loss 2.5 mS, so that code 96 gets 6 units, and R_S 9 ohm
   scaled by 16/k: 1.66 dB at ss_cold, code 64 high by 0.54 to 1.66 dB.
4. Each code aimed lower by the mean residual of the four corners at the
   function codes (``RESIDUAL_DB``, 1.25 dB at code 64): 0.34, 0.98, 0.56
   and 0.57 dB. With the 1024 um cascodes: see the CI run in the README.

At code 64 the drains sit closer to in phase than the drives, so the output
runs above the compensated relation at any R_S, and one unit is a fifth of
the current there.

6.4 Rows still open
-------------------

**drain_capacitance** (project row, at most 1.5 pF). 1. 1536 um of cascode:
1.91 to 2.03 pF over the corners. 2. 1024 um: 1.61 to 1.73 pF. The bank at
words 16 holds about 0.72 pF, and a lower mid-scale word needs the larger
step that the compensation already lacks, so the next attempt is the bank
with its own step and floor drawn again, not a narrower cascode, which
took the peak at ss_hot from 9.24 to 8.78 dBm.

**drain_fundamental_tracking and drain_phase_tracking** (project rows).
Missed as built (section 6.2), with no attempt beyond it.

6.5 Few units: drain capacitance and test-mode stress
-----------------------------------------------------

Two runs on copies of the benches, not kept in the repository, check the
stage with few units on. The tuning deck with the unit word at 6 (7 units
on, the others' gates at 0 V) read 1.683 pF at tt and 1.633 pF at ff_cold,
against 1.668 and 1.613 pF with all 16 on, so at the peak swing an off unit
keeps an on unit's drain capacitance within 2 fF, and the common-mode word
c(k) stays at zero. The null deck with its test-mode segment at code 0
(5 units on) read 2.49 V on a cascode's drain to source, 1.88 V gate to
drain and 1.20 V on a thin pair at ff_cold (2.26, 1.59 and 1.00 V at
ss_cold), within the kit's limits, and a nominal residual of -67 dBc. In
normal mode the function bench holds every stress row while it steps
through 5 to 16 units at all four corners.

7. The model of the scaled stage
================================

7.1 Model and parameter transient
---------------------------------

Each branch is a Norton source at the number of units k that the code turns
on: a current that turns with its drive's lead, beside the branch's own
admittance Y_k at words 16. Y_k is complex. Its imaginary part is the
drain's large-signal capacitance, 1.64 to 1.77 pF at 7 units and 1.92 to
2.15 pF at 16, and its real part came out slightly negative at every
corner and sample (a series R_S of -3.4 to 0 ohm), because the compressed
drain barely swings wider into a lighter load. Both branches share Y_k, as
their units are alike, so the ratio of their Norton currents carries the
branch mismatch at that k. Sources are measured at some unit counts and
interpolated linearly in k between them. Each bank adds the admittance of
the bits that its word sets, composed from one measured admittance a bit.
The drain supply is fitted at each k as P_0 + s P_rf.

``benches/model_bench.py`` takes every parameter from one transient of the
whole IP at each corner and sample, in this order:

1. Drives held low, a 1 mA f0 probe into both drains in phase at code 0
   (20 ns, from the operating point), then at the lowest code of steps 1,
   2, 4, 8 and the largest step at 7 units (10 ns each), then in
   antiphase (20 ns). One least-squares fit over all seven segments gives
   each pin's idle admittance, the pins' coupling (1.9 mS) and the bits of
   both banks through the decoder and the bus. The bits are read at the
   floor's 7 units only, not at every unit count that the rings use,
   because a bit is a capacitor and its switch on the pin, and what changes
   with the unit count (an off unit keeps an on unit's drain capacitance
   within 2 fF at the peak swing, section 6.5) sits in each source's own
   admittance, measured at 7 and 16 units. That was not checked by probing
   at another unit count.
2. Drives on, unit counts falling, so that no group is enabled after the
   first segment: code 255 (30 ns), code 255 in null test mode, codes 190
   and 85 (the rings of 16-QAM) and code 0 in normal mode (20 ns each).
   Codes 255 and 0 give Y_16 and Y_7 from a loaded and a null segment
   each, code 190 takes Y_11 from them, and each ring's Norton current
   comes from its own segment, so the model gives back the rings exactly.

The null segments are 10 ns long, and the model and agreement benches run
with ``xtrtol`` 15 (section 7.5). The model bench's transient is then
180 ns long and took 56 to 96 s of CPU a run in the CI run of commit
24e561f (0.13 to 0.22 s an RF period with eight runs side by side). The
agreement bench fits the same model from the same segments and then sweeps
codes 250, 224, 199, 160, 128, 104, 64, 48 and 32 on the transistors
(360 ns, 159 to 179 s), so it checks the model that the EVM uses at codes
that the model was not fitted at. The bank-bus fault is aimed at
evm_typical, the EVM row at tt without mismatch, which takes one run where
the evm row takes 32; the reversed bus gives 42.8 % there.

7.2 Failures met
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The parameter file was refused at 5 units: no positive source
       conductance.
     - A compressed drain swings about as wide into the null as into the
       ring's load, so the fitted parallel conductance is slightly
       negative. It is a fitted figure, not a fault.
     - The check was dropped; a parameter file needs finite numbers and a
       positive supply fit only where it is evaluated.
   * - The supply fit P_dc = P_0 + P_rf / eta failed at 5 units.
     - At few units the null draws as much drain power as code 85 (8.27
       against 8.22 mW at tt), so eta came out negative.
     - P_dc = P_0 + s P_rf with s of either sign.
   * - Bit 0 read 19 fF on bank B and 26 fF on bank A.
     - The first in-phase probe followed the antiphase one, and the drains'
       differential ring-down (Q near 16) was still 5 deg off after 10 ns.
     - The antiphase probe comes last, and one fit takes the idle
       admittance, coupling and bits from all probes together.
   * - The null at 5 units swung 0.994 V in null test mode against 1.115 V
       in normal mode at code 0.
     - det_en powers the detector in the test modes, and its taps load the
       drains.
     - The null at the fewest units is code 0 in normal mode; at 16 units
       only the test mode gives one.
   * - Each branch's own fit gave a mismatch of 90 % at 5 units (ss_hot).
     - With one admittance a branch, two segments barely separate it from
       the Norton current.
     - One admittance for both branches at each k.
   * - The model's drains at its fit segments were 1 to 5 % off.
     - The fit used the measured pin currents and the prediction the
       model's network, which differ by about 1 %.
     - The fit takes the pin currents from the model's network too, and
       the bench prints network_error_pct beside it.

7.3 EVM
-------

Each attempt below is the model bench at the four corners, first without
mismatch and then, where named, with the 8 fixed-seed samples of each
corner, on the working tree (extracted core, other leaves as schematics).
The EVM is that of the rings as the transistors gave them, through the
model, and the bench prints both (they agree within 0.15 %).

1. Unit floor of 5, so the inner ring (code 85) runs 5 units, and the
   drives' AM-PM correction refitted from 60 (1 - (code/255)^2) deg to a
   table, the middle of the four corners' output phase at each function
   code. Without mismatch: 1.5 % at tt, 2.3 % at ss_cold, 3.4 % at
   ss_hot and 6.4 % at ff_cold. The inner ring turned by +14.7 deg against
   code 255 at ff_cold and by -2.7 deg at ss_cold, a spread that no fixed
   table can take out. The 16-unit stage's correction would have left
   about 19 % (the function bench's phases through the same sum).
2. Unit floor of 7, so codes 0 to 138 run 7 units, with the encoding's
   residual and the AM-PM table fitted again at codes 64, 85, 96 and 190.
   The inner ring's phase over the corners narrowed to -6.9 to -12.7 deg
   before the new table, and without mismatch the EVM came to 2.5, 2.2,
   4.0 and 2.5 % (tt, ss_cold, ss_hot, ff_cold). At ss_hot the middle ring
   sat 0.63 dB low. A floor of 9 (tried with samples) put the worst sample
   at 8.7 %, and no fixed correction brought it below 6.2 %.
3. Floor of 7, the middle ring aimed 0.5 dB lower (its output hardly rises
   with the angle while the bank step is saturated, and aiming higher
   lowered it), and the inner ring held at d = 9, because at these codes
   one step of d moves the output by about 0.7 dB. Without mismatch: 2.4,
   2.0, 3.3 and 3.1 %. With mismatch 26 of the 32 samples are within 4 %,
   and the worst read 12.1 % (ff_cold sample 7), 7.3 % (ff_cold sample 5)
   and 5.0 % (tt sample 7). With the landed step settings (section 7.5)
   the CI run of commit 24e561f reads 2.5 to 3.1 % without mismatch and
   11.8 % at ff_cold sample 7, with 23 of 32 samples within 4 %.

Floors of 6 and 9 units were run with the same tables and samples (not
refitted): 14.4 % (ff_cold sample 7) and 8.7 % (ss_hot sample 7). A floor
of 9 also puts 9 units on at code 128, which the back-off row was built
without.

The corners now hold the rings within about +-0.5 dB and +-3 deg of each
other, and the miss comes from mismatch at the inner ring's unit count. In
ff_cold sample 7 the inner ring turns by 31.9 deg against 2.6 deg without
mismatch, while the same sample's null at 16 units reads -47 dBc. At code
85 the output is the small difference of two drains about 13 deg from
antiphase, so a branch skew of delta turns it by about 2.2 delta, and the
turn above means about 13 deg (15 ps) of skew between the branches' 7
units. The same sample turns the inner ring by 27.6 deg with 6 units on
and by 19.6 deg with 9, so the skew falls as more units share the drive.
With 7 units on, groups 0, 2 and 3 drive (1, 2 and 4 units), each through
a last stage sized for its units, so the smallest last stages set the
skew. The best fixed correction over all 36 runs of attempt 3 (each ring's
level and phase chosen to minimise the worst sample) leaves 8.2 %, and
6.2 % with 9 units, so no table reaches 4 %. The lever is the drivers'
branch mismatch at the inner ring's unit count, which the driver-mismatch
rows already hold open at 16 units (1.94 ps and 1.64 % sigma at tt against
1.0 ps and 1.4 %). The AM-PM spread that the model bench prints, the
model's output phase over every code from 85 to 255 after the fixed
correction, is 10 to 32 deg peak to peak, against the plan's 2 deg: the
table has nine points, and between them the unit count and the bank step
move in whole steps.

7.4 Model agreement
-------------------

Each attempt is the agreement bench on the working tree, the model fitted
to its own transient and compared at its nine sweep codes.

1. One admittance a branch from a loaded and a null-test-mode segment at
   16 and 5 units, floor of 5: 0.68 dB at tt (code 48), 0.81 dB with probe
   segments of 20 ns.
2. One admittance for both branches, the null at the fewest units taken
   at code 0 in normal mode, floor of 5, four corners: 1.31 dB (ff_cold)
   to 1.96 dB (ss_cold), each at code 32.
3. Floor of 7, a fit segment at the top code of each unit count of the
   sweep: 1.16 dB (ff_cold) to 2.73 dB (ss_cold). With a null segment at
   every fitted unit count as well: 1.04 to 2.92 dB.
4. The model bench's own fit (codes 255, 190 and 85 and the two nulls),
   each swept code's source interpolated in k, the encoding as landed:
   1.35 dB at tt (code 32), 1.78 dB at ss_cold and 1.46 dB at ff_cold
   (code 128) and 1.42 dB at ss_hot (code 32). The same plan with the
   landed step settings (section 7.5) gives 1.34, 1.09, 1.05 and 1.53 dB
   at tt, ss_cold, ss_hot and ff_cold in the CI run of commit 24e561f.

With 7 units from code 0 to 138, one source spans the inner ring and the
deep back-off codes, and the linear source holds the drains' AM-PM only
between its two segments. Attempt 3 read codes 85 and 96 about 1 dB high
and code 32 1.2 to 2.9 dB low, and attempt 4 reads code 128 1.2 to 1.8 dB
low at three corners, where the source of 7 units is extrapolated from
code 85 and the null. At code 32 the load sees about 0.14 V, the
difference of two drains of about 1 V, so 1 deg of error in one drain's
phase moves the output by about 1 dB. At code 250, between the two
segments of 16 units, the model still reads 0.24 to 0.82 dB high (0.39
to 0.82 dB in attempt 4), which
points at the banks' steps at the large swing (d = 8) rather than at the
source. The row stays open.

7.5 Simulation cost
-------------------

The model's two benches took the CI run of commit 9fd1ff3 to 1863 s on
eight cores, past the aim of 30 minutes, with the spec check at 1602 s
against about 1200 s in the previous landing. ngspice's CPU time over the
spec check's benches was 3832 s for the 36 model runs (32 samples and the
four corners without mismatch), 3916 s for the test-pin bench, 1377 s for
the 36 null runs, 1118 s for the agreement bench, 875 s for the function
bench and 146 s for the peak bench. A whole-IP RF period costs 0.18 to
0.33 s of CPU with eight runs side by side, against about 0.10 s on the
16-unit stage, and the model bench's transient held 488 periods, so one
sample costs about three times what it did.

Three cuts were tried on a copy of the model deck at tt. ``option klu``
changed nothing (72.0 against 72.3 s over the first 140 ns). ``xtrtol`` of
15 and 30 saved 14 and 20 % of the CPU and moved the rings by up to
0.55 deg and 0.07 dB, within the spread between the two settings
themselves, so the model and agreement benches run with ``xtrtol`` 15
(the ``model`` step setting of ``benches/testpin.py``). The null segments
follow a loaded segment at their own unit count and were cut from 20 to
10 ns, which leaves about 6 % of the drains' step in the window at their
2.1 ns time constant in null mode; the nulls set only the sources'
admittance, not the rings, so the EVM does not see it. The bank-bus fault
runs one model transient instead of 32 (evm_typical). The figures of
sections 7.3 and 7.4 were taken before these cuts, with ``xtrtol`` 7 and
20 ns nulls; README and datasheet give the landed benches' figures.


8. Fifth cut: gate settling, detector bias, drivers' mismatch and crossed corners
=================================================================================

The figures of this section are from ``signoff sim`` runs on the working
tree (extracted core, other leaves as schematics) unless a line says
otherwise. Probe decks and trial netlists were hand copies of the run
folders or of the built netlists, kept outside the repository. "Before"
figures are from the CI run of commit adecde4.

8.1 Gate settling
-----------------

Hand copies of the peak and function decks, each with one node held ideal,
found two causes of the gate offset in the 30 ns windows.

- At ss_hot in the peak bench vswing was still climbing at 1.6 mV/ns at
  the window, because the regulator's loop has only 16 dB of DC gain there
  (33 dB at ff_cold), and with 8 pF of Miller capacitance it recovered from
  the enables in 15 to 18 ns. The chain outputs' mean climbed at 2.9 mV/ns
  and coupled through the coupling capacitors onto the gates (8.4 to
  8.7 mV). With vswing held ideal the worst group read 2.4 mV.
- At ss_cold in the function bench the -18.8 mV was group 1 at code 224,
  28 ns after it turned on, decaying with about 12 ns. At vdd 1.08 V and
  vbias 0.518 V the gbias pass devices have 0.52 to 0.56 V of gate drive,
  near threshold, and the 1 pF on each gbias made the small groups the
  slowest. In the peak bench at ss_cold the same effect and the vswing ramp
  added up (group 4 11.8 mV, gbias4 8.5 mV from vbias).

The attempts, each on the schematic of bias_replica (probes are branch A's
gates, margins the worst closed-loop load):

1. gbias pass devices three times wider: peak 6.0 mV and function
   -6.4 mV at ss_cold, swing margin 52.1 deg, start-up 32.3 ns.
2. Miller capacitor 8 to 4 pF alone: margin 46.2, 45.9, 68.5 and 36.7 deg
   (tt, ss_cold, ss_hot, ff_cold). Not kept.
3. Error amplifier's devices and current doubled at the same density:
   34.3, 33.3, 60.5 and 23.5 deg. Not kept.
4. A 1 kohm zero resistor in series with the 8 pF, with attempt 1: peak
   5.3 mV at ss_cold and 4.1 mV at ss_hot, 83.5 deg at ff_cold.
5. 4 pF with a 2 kohm zero: 22.1 deg at ff_cold; 3 or 10 kohm with 8 pF:
   1.5 and -22.8 deg. Not kept.
6. Kept: 4 pF with a 995 ohm zero (near 40 MHz), and pass devices of about
   30 um for each pF on their gbias node (48, 72, 112 and 192 um for groups
   1 to 4).

The regulator's DC loop is unchanged, so the settled vswing is the same to
six digits in both modes (swing_startup now prints it for each load and
mode). Because vswing settles sooner, its mean over the code-255 window
rose by 0.6, 4.3, 12.1 and -0.3 mV (tt, ss_cold, ss_hot, ff_cold), and the
code-128 window moved by at most 1.8 mV.

.. list-table:: Gate settling before and after the regulator change alone (peak and function benches, ``--samples 0``)
   :header-rows: 1

   * - Corner
     - Peak gate offset, mV
     - Function gate offset, mV
     - Peak power, dBm
     - Function, dB
     - Swing margin, deg
     - Swing start-up, ns
   * - tt
     - 1.72 to -1.45
     - 1.29 to -1.08
     - 11.15 to 11.10
     - 0.745 to 0.753
     - 60.5 to 77.1
     - 0 to 0
   * - ss_cold
     - 11.79 to -3.83
     - -18.83 to -4.39
     - 10.46 to 10.35
     - 0.664 to 0.549
     - 61.5 to 80.7
     - 8.25 to 0
   * - ss_hot
     - 8.69 to 4.27
     - 8.70 to 4.73
     - 8.78 to 8.81
     - 0.785 to 0.772
     - 77.8 to 96.6
     - 32.25 to 7.75
   * - ff_cold
     - -0.74 to -1.25
     - -0.42 to -0.70
     - 10.55 to 10.52
     - 0.799 to 0.819
     - 52.1 to 69.0
     - 0 to 0

The swing-stability bench breaks the loop at 16 and 3 units and idle, in
both modes. One branch alone at the unit floor of 7 draws about 0.63 mA
from vswing against 0.62 mA for the 3-unit load of ``chain_loads.spice``,
so those loads span every unit count from 7 to 16. The load at 7 units is
not measured on its own.

One find of the probes is open. In the waveforms of the CI run of commit
adecde4, group 0's enable step on its gate seemed to decay with about 4 ns
at tt and 5.6 ns at ss_cold, above the feed's budget of 3 ns, but vbias
moved at the same time, so the figure is not certain and was not measured
on its own.

8.2 Detector bias
-----------------

The tails of the difference and output stages were biased by a diode fed
through a resistor from vdd, so their current, and with it the chain's
gain, fell with vdd less the diode's Vsg: the chain (follower less replica
to test_pin) read a gain of 26 at ss_hot against 112 at ff_cold. The tails
now copy a constant-gm reference. Two lv PMOS devices of the same length,
one four times the width of the other, run at the same current with
12.5 kohm in the wide one's source, so the core's gm is set by the resistor
at every corner. The core devices match the input pair's
gm/id, so the chain's gain follows the resistor's ratios. A 0.5/10 um PMOS
from det_en starts the core and a 37 fF capacitor kicks it on det_en's
edge, and both are off while det_en is low. The detector bench prints the
reference's current (reference_ua) beside the chain gain, so a core that
failed to start shows.

Each attempt below was a hand netlist with op, AC and detector-deck runs,
except the last.

1. Strong-inversion beta multiplier (4/1 um PMOS, ratio 4, 16 um of rppd)
   in place of the resistor: chain gain 45 at tt, 65 at ss_cold, 14 at
   ss_hot and 111 at ff_cold. The current rose about 60 % at ss_hot, which
   put the tail and the input pair in triode at 1.08 V.
2. Weak-inversion core with wide chain devices (tails at 1 um): gain 97,
   92, 72 and 135, but the pin settled in 37 to 44 ns, because the core
   took about 11 ns to start and 90 um^2 of tail gates slowed pbias.
3. Resistor bias kept, tails three times wider, 74 um resistor: gain 67 at
   ss_hot but 262 at ff_cold, a spread of 3.9, so ff_cold would clip on
   the 2f0 offset. Not kept.
4. Kept: the reference above, the tails at three times their W/L with
   L 0.5 um, 29 kohm middle loads (stage gain about 5) and a wider level
   shift. Chain gain 86.6, 71.7, 61.5 and 120.9 (tt, ss_cold, ss_hot,
   ff_cold), a spread of 2.0 against 4.2.

The test-pin bench (``signoff sim signoff/outphaser.toml testpin --corner
ss_hot`` and then the other three, on the working tree) gave 8.97 mV at
ss_hot, 26.9 mV at tt, 12.5 mV at ss_cold and 12.6 mV at ff_cold, where the
last sign-off run read 3.84, 16.9, 9.05 and 14.0 mV. The row is met. The
pin's usable range is nearly taken up at both ends: at ff_cold it falls
to 0.19 V, near the output sink's knee (its separations fell by about
10 % while the gain rose 8 %), and at ss_hot it rises to about 0.435 V,
near the ceiling that the level shift's source sets. detector_settling
reads 29.5 ns at ss_cold against 30 ns. The pin's DC level with RF off is
now 0.22 to 0.36 V (0.35 to 0.55 V before), and the detector draws 191 to
362 uA (217 to 426 uA before).

The detector bench drives the tap with 207 to 212 mV of 2f0, more than
the 96 to 156 mV that the whole IP puts there in null mode, so its own
separation figures clip away from tt (they did before as well). They are
printed for the bench's record only and no row reads them.

8.3 Drain minimum
-----------------

Measured again on the scaled stage, the lowest drain at code 255 reads
0.573 V at ff_cold and 0.400 V at ss_hot (CI run of commit adecde4), so the
row misses at both. At ss_hot vswing is in dropout and the stage is
current-limited, which the 1536 um cascodes of section 6.4 brought to
0.365 V at the cost of 0.3 pF of drain capacitance. At ff_cold the
regulator holds 0.75 V of swing. Each attempt is the peak bench, and the
function bench where named.

1. Second cut, 16-unit stage: 0.80 V of swing at ff_cold (a smaller RTOP)
   gave 0.29 V, with an R_S of 23 ohm that took ff_cold's function past
   1 dB (section 3.4).
2. The regulator's law made flatter (RBOT open, RVDD 87.5 to 223.5 um), to
   raise ff_cold's swing while holding tt's: ff_cold 0.342 V at 0.787 V of
   swing and 12.29 dBm, but the feedback factor rose from 0.66 to 0.86 and
   the loop's margin fell to 10.6 deg at ff_cold and 14.4 deg at tt, where
   the swing fell to 0.827 V. Not kept.
3. RTOP 38 to 24.3 um on the regulator of section 8.1, which raises the
   swing 44 mV at ff_cold and 16 mV at tt (0.791 and 0.893 V, margin
   68.5 deg): drain minimum 0.391 V at ff_cold and 0.301 V at tt, peak
   12.13 and 11.38 dBm, but the function bench reads 1.28 dB at ff_cold
   (codes 64 and 96 at -1.02 and -1.28 dB, R_S fit 0 ohm) and 0.80 dB at
   tt.

A swing that makes ff_cold voltage-limited makes its stage strong at the
top codes while the codes at the unit floor of 7 rise less, so its
function error at codes 64 and 96 goes negative by about 0.5 dB, beyond
the margin that the one encoding table leaves the four corners. The unit
table cannot separate the corners either, because it is the same at every
corner. The row stays open: a voltage-limited ff_cold needs the encoding's
residual to follow the corner, or a stage whose current at the floor
rises with its swing as fast as at code 255.

8.4 Crossed corners
-------------------

``make crossed`` was run three times on the scaled stage: on commit
adecde4 before the mends of this section (``make crossed JOBS=2``), on
the working tree with the chain split of section 8.5, attempt 3, and on
the landed design (commit 85a991c, ``make crossed JOBS=8`` on a copy of
the working tree). The first run stopped after its first ``signoff sim``
because a row missed, so its core-alone run was started by hand; the
target now runs both and fails at the end if either failed. In the landed
run every block bench held its row at every crossing: the buffer's margin
59.2 deg (ss_cold_high), the swing regulator's 66.5 deg (fs_cold_high)
and its start-up 7.25 ns (ss_hot_drain_high), detector settling 29.5 ns
(sf_hot_low), bank switch stress 2.94 V (ff_cold_wcs), and the core's null
residual -51.4 dBc worst of 64 samples. Both gate settling rows are now
met at every crossing (-8.0 mV worst, ss_cold_high), and drain_tuning
reads 0.099 at worst (ff_cold_wcs), so the sf_hot_low miss of section 3.5
(0.102 on the 16-unit stage) is gone. The table gives the whole-IP
figures of the three runs (adecde4, split chain, landed).

.. list-table:: Crossed corners on the scaled stage (peak, function and null benches)
   :header-rows: 1

   * - Corner
     - Peak power, dBm
     - Drain efficiency, %
     - Drain minimum, V
     - Function, dB
     - Cascode VDS in null, V
   * - ss_cold_high
     - 11.69, 11.39, 11.55
     - 45.5, 44.4, 45.0
     - 0.342, 0.370, 0.353
     - 0.60, 0.61, 0.63
     - 3.107, 3.101, 3.083
   * - ff_hot_low
     - 10.23, 10.18, 10.23
     - 41.2, 41.1, 41.2
     - 0.323, 0.325, 0.324
     - 1.11, 1.12, 1.11
     - 2.19, 2.19, 2.20
   * - ss_hot_bcs
     - 8.58, 8.44, 8.60
     - 34.1, 33.8, 34.1
     - 0.453, 0.460, 0.452
     - 0.29, 0.32, 0.28
     - 2.16, 2.16, 2.16
   * - ff_cold_wcs
     - 10.59, 10.40, 10.48
     - 40.1, 39.5, 39.8
     - 0.502, 0.526, 0.513
     - 0.69, 0.78, 0.72
     - 2.84, 2.85, 2.86
   * - ss_hot_drain_high
     - 10.91, 10.78, 10.95
     - 38.0, 37.7, 38.1
     - 0.446, 0.457, 0.443
     - 0.69, 0.71, 0.69
     - 2.51, 2.44, 2.47
   * - ff_cold_drain_low
     - 8.15, 7.98, 8.07
     - 37.2, 36.5, 36.9
     - 0.514, 0.527, 0.524
     - 0.53, 0.52, 0.49
     - 2.23, 2.22, 2.21
   * - sf_hot_low
     - 9.93, 9.88, 9.88
     - 38.2, 37.9, 38.0
     - 0.316, 0.317, 0.321
     - 0.40, 0.40, 0.38
     - 2.22, 2.20, 2.21
   * - fs_cold_high
     - 5.41, 4.88, 5.30
     - 21.8, 20.4, 21.5
     - 1.031, 1.060, 1.036
     - 1.77, 1.93, 1.69
     - 2.90, 2.91, 2.89

Three crossings still miss rows that the locked corners meet, each in
signoff/pending: fs_cold_high (peak power, peak efficiency and function),
ff_hot_low (function) and ss_cold_high (cascode stress in null, for about
30 ps). The split chain took ff_cold_drain_low's peak to 7.98 dBm, below
the 8 dBm row, one more reason it was not kept; the landed design reads
8.07 dBm there. The 1024 um cascodes of the scaled stage made fs_cold_high
weaker than on the 16-unit stage (6.9 dBm in section 3.5).

**fs_cold_high and ff_hot_low.** A hand deck with both drivers, the
extracted core and bias_replica (drains untuned, no banks) reproduces the
gate drive of section 3.5 (0.163 V of fundamental on group 4 at
fs_cold_high, against 0.346 V at tt, 0.247 V at ff_cold and 0.375 V at
ff_hot_low). Forcing vswing showed that fs_cold_high needs about 0.85 V to
drive like ff_cold, and ff_hot_low about 0.75 V to drive like a fast part.
Each attempt below was a trial netlist run through ``signoff sim
runs/crossed.toml peak --corner fs_cold_high,ff_hot_low --samples 0``,
and through the locked corners where named.

1. Every MP_LAST and header twice as wide: fs_cold_high 10.25 dBm, 39.1 %,
   drain minimum 0.580 V; ff_hot_low 10.55 dBm. The deck puts the nominal
   drive up by 1.1 to 2.4 dB at the locked corners (2.44 dB at ff_cold),
   which the encoding was not fitted for, so it was not run there.
2. A PMOS replica in the regulator's law: RVDD returned to a node one lv
   PMOS Vsg below vdd (6/0.13 um diode at 30 uA) through 380 um of rppd,
   with RVDD 72.9 um, so that tt holds 0.876 V. fs_cold_high fell to
   3.41 dBm at 0.758 V. Holding tt's swing with that node below the
   feedback voltage forces a larger vdd coefficient, and with the hv
   replica and resistors alone any law that holds the four locked swings
   within 6 to 10 mV moves fs_cold_high by about +18 mV at most.
3. An NMOS beside each MP_LAST, from the header to the output with its gate
   on the chain (0.5 um a unit), which pulls up without the PMOS's
   threshold: fs_cold_high 9.99 dBm, 36.6 %, function 0.58 dB, every
   locked vswing held and the locked peaks met (8.71 dBm at ss_hot), but
   ff_cold's function went from 0.82 to 1.21 dB (R_S fit 0 ohm), because
   the NMOS also strengthens ff_cold (+1.8 dB of drive), and ff_hot_low
   stayed at 1.09 dB.

fs_cold_high differs from ff_cold only in the PMOS, so a mend that does
not sense the PMOS raises ff_cold by as much, as attempts 1 and 3 show.
The regulator needs a replica PMOS's gate voltage with a gain near 1 V/V
and a reference that does not lean on vdd (or an active level shift),
which would also give ff_hot_low a vdd coefficient near zero. Neither is
built, and both rows stay open.

**ss_cold_high.** The cascode's drain to source voltage peaks in the
first period after the drives step from code 255 to null mode, when drain
B, whose drive jumps by half a period, overshoots to 3.97 V while its mid
node sits at vcas less a threshold (0.86 V). Each attempt is the null
bench at ss_cold_high (``signoff sim runs/crossed.toml null --corner
ss_cold_high --samples 0``) on a trial netlist.

1. The swing regulator of section 8.1: 3.083 V (3.107 V before).
2. No test-mode swing step (the divider's lower leg held on): 3.083 V, so
   vswing does not move within the first period and cannot help.
3. A stiffer cascode bias (CCAS 20 to 40 pF, RCAS halved): 3.055 V, from
   the 34 mV that vcas dipped at the step.

The overshoot is the network's response to the drive's phase jump and
ends within the first period, before any bias loop can act. The row stays
open at this crossing, 0.06 to 0.1 V over the limit for about 30 ps.

8.5 Branch mismatch of the drivers at 16 and 7 units
----------------------------------------------------

The driver-mismatch bench now takes the unit word (15 for 16 units, 6 for
the inner ring's 7, groups 0, 2 and 3), and its figure script weighs only
the groups whose bits are on, failing when a bit sits mid-rail or
disagrees with the word it was given. Both rows are judged at both words.
The first run was the design as it stood (``signoff sim
runs/driver_mismatch.toml driver_mismatch --corner tt``, 30 samples): at tt
1.80 ps and 1.24 % sigma with 16 units, 1.78 ps and 1.95 % with 7. The
smaller groups' last stages carry a larger share of the gain spread at
7 units.

One-sigma steps of the kit's 2 nm length draw on each device of one driver
(hand reruns of the tt deck) gave these delay and gain shares.

.. list-table::
   :header-rows: 1

   * - Device
     - Delay, one instance
     - Delay, one instance a finger
     - Gain
   * - MP1
     - 0.67 ps
     - 0.34 ps
     - -0.53 % (-0.26 % as fingers)
   * - MP2
     - 0.64 ps
     - 0.16 ps
     - small
   * - MPNA
     - 0.44 ps
     - 0.31 ps
     - small
   * - MPB
     - 0.20 ps
     - 0.10 ps
     - small
   * - MN2
     - 0.15 ps
     - 0.06 ps
     - small
   * - MP_LAST4
     - 0.18 ps
     - not split
     - -0.52 %
   * - MP_LAST3 (7 units)
     - 0.18 ps
     - not split
     - -0.66 %

The attempts, each on the tt deck unless named:

1. Longer channels (MP1 and MP2 at 0.2 um, MPNA at 0.3 um, widths scaled):
   the gate swing fell 15 %, MP1's gain step rose to 0.94 % and MPNA's
   delay step to 0.50 ps. Not kept.
2. The last stage at twice its width, so that it reaches vswing: MP_LAST4's
   gain step fell from 0.52 to 0.16 %, but the gate swing rose 18 % and its
   delay step went from 0.18 to 0.30 ps. Not kept, because the drive would
   move at every corner.
3. The chain's wide devices drawn as one instance a finger (MPB 4 x 6
   um, MNB 2 x 6 um, MPNA 2 x 7 um, MP1 4 x 4 um, MN1 2 x 4 um, MP2 15 x
   4 um, MN2 6 x 5 um), as the layout's extraction gives them, so each
   finger draws its own length. The last stage was left as it was.

The run of attempt 3 (``make driver-mismatch``, that is ``signoff run
runs/driver_mismatch.toml``, 30 fixed-seed samples a corner and unit word,
drivers and bias_replica as schematics, the extracted core):

.. list-table:: Attempt 3, sigma, mean and worst sample over 30 samples
   :header-rows: 1

   * - Corner, units
     - Delay sigma, ps
     - Delay mean, worst, ps
     - Gain sigma, %
     - Gain mean, worst, %
   * - tt, 16
     - 0.98
     - -0.05, -2.58
     - 0.98
     - 0.10, 2.02
   * - tt, 7
     - 1.00
     - 0.01, -2.36
     - 1.39
     - -0.01, 3.44
   * - ss_hot, 16
     - 1.29
     - -0.11, 2.92
     - 1.08
     - 0.15, 2.39
   * - ss_hot, 7
     - 1.30
     - -0.05, 2.86
     - 1.40
     - -0.02, 3.49
   * - ff_cold, 16
     - 0.70
     - 0.01, 1.90
     - 1.41
     - 0.13, -3.26
   * - ff_cold, 7
     - 0.75
     - 0.02, -1.74
     - 1.81
     - 0.03, -4.73

Even so, the delay row missed at ss_hot (1.30 ps) and the gain row at
ff_cold (1.41 % with 16 units, 1.81 % with 7). In PSP a single-finger
instance carries about 0.8 fF more gate and 0.4 fF more drain
capacitance than a finger of a multi-finger instance, so the split chain
was slower: with no mismatch the gates moved later by 12 to 22 ps over
the corners, the same for every group and both unit counts, and their
amplitude fell by 0.7 to 2.9 %. A delay common to both branches turns
every code's output alike, which the EVM's best-fit gain and the function
bench do not see.

A whole sign-off run with attempt 3 and the changes of sections 8.1 and
8.2 (``signoff run signoff/outphaser.toml -j 6`` on the working tree)
gave a worst EVM of 6.87 % (ff_cold sample 4) with 28 of 32 samples
within 4 %, and a worst null residual of -43.0 dBc (ss_hot sample 4),
against 11.8 % and -33.8 dBc in the CI run of commit adecde4. Every row
met before stayed met. The split was not kept, because it adds 56 MOS
instances to the whole IP (225 to 292) and the ngspice CPU time of the
spec check's whole-IP benches rose from 9598 s (CI run of commit adecde4)
to 11401 s (19 %, that run, both with eight simulations side by side),
which puts CI past its 30 minutes on eight cores (about 1600 s of spec
check and 200 s of faults, estimated from the CPU time and not run). The landed chain is the one
of commit adecde4, and the rows stay open with attempt 3 as their best
figure. A coarser split, MP1 and MP2 in four or five instances each,
would keep most of the gain at about a third of the added instances.
What is left of the gain spread in attempt 3 is the last stage's
pull-up, whose strength still sets the gate amplitude (attempt 2), and at
7 units group 3's MP_LAST3 and the thresholds of MN1 (0.26 ps, 0.16 %)
and MN_LAST3 (0.14 ps). The planted fault ``driver_b_half_width`` finds
the last stage by its device names, so splitting the last stage needs
that fault's build step changed with it.

``make driver-mismatch`` on the landed chain (commit 85a991c, whose
driver is that of commit adecde4, ``make driver-mismatch JOBS=3`` on a
copy of the working tree) gave the figures below. The tt figures repeat
the first run's to every printed digit.

.. list-table:: Landed chain, sigma, mean and worst sample over 30 samples
   :header-rows: 1

   * - Corner, units
     - Delay sigma, ps
     - Delay mean, worst, ps
     - Gain sigma, %
     - Gain mean, worst, %
   * - tt, 16
     - 1.80
     - 0.07, -3.90
     - 1.24
     - -0.09, -3.62
   * - tt, 7
     - 1.78
     - 0.13, -3.93
     - 1.95
     - -0.18, 4.24
   * - ss_hot, 16
     - 1.98
     - 0.07, -4.30
     - 1.02
     - 0.10, -2.96
   * - ss_hot, 7
     - 1.99
     - 0.16, -4.26
     - 1.33
     - -0.03, 3.12
   * - ff_cold, 16
     - 1.35
     - 0.09, -3.04
     - 1.73
     - -0.24, -4.59
   * - ff_cold, 7
     - 1.37
     - 0.11, -3.14
     - 2.73
     - -0.32, -6.11

The delay spread hardly depends on the unit count, since the shared chain
carries most of it, while the gain spread grows from 16 to 7 units at every
corner (1.24 to 1.95 % at tt, 1.73 to 2.73 % at ff_cold), because the
small groups' last stages weigh more. Both rows stay open, with attempt 3
as their best figures.

Two finds of these runs are open. With no mismatch, group 0's gate at tt
is 25 % smaller than group 4's (0.264 against 0.353 V) and 9.8 ps later,
so a unit does not see the same edge in every group, which the inner ring
(groups 0, 2 and 3) feels most. Off groups' gates carry 0.12 to 0.15 V of
f0 at word 6, at 0 V bias, which keeps them off.

9. Sixth cut: the test pin on mismatched parts
==============================================

9.1 Failure met
---------------

The test-pin bench ran only the nominal circuit, and the null bench's
mismatch samples read the output residual, never the pin, so no bench read
the pin of a mismatched part. It read nothing on many. The follower less
replica difference carried an offset of -6.6 to +12.3 mV over 16 samples
at tt (4.5 mV sigma), while the three open-loop stages after it pass only
about +-2 mV (ff_cold) to +-3 mV (ss_hot) before the output stage steers
fully: from -8 to +8 mV at its input the pin swept 82 to 641 mV at
ff_cold, 84 % of that within +-2.5 mV (DC sweep of the schematic). A
sample whose offset put the chain at either end of that range could not
move, because RF on less RF off removes an offset only while the chain
stays linear. The separation itself is small at the difference: 0.28 mV
at tt and 0.14 mV at ss_hot between -30 and -40 dBc on the drains' real
spectra, times a chain gain of 62 to 121.

Operating points of the detector alone over the 16 samples at tt, with
each group of devices in turn at 16 times its area, put the offset's
sources at about 3.9 mV sigma for the sinks (lv,
2/1 um, 10 uA, whose current error moves each held node by its n U_T
share), 2.9 mV for the follower pair (hv, 6/1 um) and about 1 mV for the
chain's input pair and loads. The followers ran at gm/Id 9.9, in moderate
inversion, where a follower's square-law shift is about a third of its
weak-inversion value.

The new bench, ``detector_mismatch``, drives env_detector alone, from its
instance line in the top cell, with the DC and first five harmonics that
the nominal whole IP puts on each drain (``benches/drain_spectra.json``,
written by ``make drain-spectra`` from the test-pin bench's skew+ trials
landed near -40 and -30 dBc, and from its RF-off run). Each of the three
transients (RF off and the two residuals) runs 60 ns, det_en rising at
1 ns, and the reading is the pin's mean over the last 2 ns, RF on less RF
off, interpolated linearly in the squared residual to exactly -40 and
-30 dBc. It prints the separation (the -40 dBc reading less the -30 dBc
one, so a reading that rises with the residual reads negative), both
readings, the RF-off pin, the difference's offset and its shift at each
residual, and the gain from the difference to the pin over the two
residuals, which falls toward zero where the chain sits at an end of its
range. The row test_pin_separation_mismatch holds every one of 16
fixed-seed samples to at least 5 mV at each of the four corners. Against
a 5 ps step with gear and reltol 1e-4, the run's own trap and reltol 1e-3
gave 25.97 mV at tt without mismatch with a 10 ps step and 25.37 mV with
20 ps, at a third of the CPU time; 20 ps is kept (100 ps with RF off).

On the design before this cut (``signoff sim signoff/outphaser.toml
detector_mismatch --corner tt,ss_cold,ss_hot,ff_cold --samples 16`` on the
working tree, schematic, drain spectra of that design), 27 of the 64
samples separated by less than 5 mV: 4 at tt (worst 0.003 mV, sample 4),
8 at ss_cold, 8 at ss_hot and 7 at ff_cold (worst -0.00003 mV, sample 4),
with the RF-off pin at 46 to 125 mV in 15 of them and at 315 to 654 mV
in the other 12.

``make testpin-mismatch`` on that design (the test-pin bench's skew+ case
on the whole IP with mismatch in every device, 8 samples at ss_hot,
extracted core) confirmed it: samples 1, 4, 5, 6, 7 and 8 separated by
0.79, 0.47, 5.89, 1.84, 0.29 and 3.07 mV, with the RF-off pin at 0.39 to
0.55 V. In samples 2 and 3 the trim search did not land on -30 dBc within
its five tries (sample 2 read -55.0, -9.4, -38.4, -23.3 and -34.2 dBc),
because the part's own residual adds to the skew's and the search's
straight-line fit does not hold across the two; that search is the
nominal bench's and was not changed. A whole-IP sample draws the
detector's mismatch differently from a detector-alone sample of the same
seed, so the two runs agree in their spread, not sample by sample.

9.2 Missed limit and its attempts
---------------------------------

**test_pin_separation_mismatch.** Each attempt is a run of the detector
alone on the 64 samples (16 a corner), with the count under 5 mV at tt,
ss_cold, ss_hot and ff_cold. Attempts 1 and 2 and the variants after them
ran the bench's script by hand on copies of the netlist, with headers
built as the sign-off command builds them (the kit's mismatch sections,
seeds 1 to 16), attempt 1 with a 10 ps step; attempt 3 ran through
``signoff sim``.

1. Sinks at 16 times their area (8/4 um, the same W/L): 5, 8, 12 and 5
   under 5 mV. The offset fell only to -4.4 to +5.9 mV at tt, since the
   follower pair and the chain remained, and the longer sinks lowered
   ss_hot's separation.
2. Followers in weak inversion, 24/1 um in four fingers at 1.7 uA (sinks
   2/10 um), which raises the square-law shift and halves the pair's
   offset; the replica's high-pass capacitor from 55 to 41 fF, because the
   wider gates changed the two paths' 2f0 and the replica's larger 2f0
   shift pushed the pin by -4.5 mV at the difference; middle loads from
   29 to 22 kohm (chain gain 49 to 96): 0, 1, 1 and 4 under 5 mV (worst
   0.90 mV at ff_cold), offsets -2.3 to +2.7 mV at tt. detector_settling
   read 38 to 44 ns, because the held nodes start near 0.72 V with the
   sinks off and fall at 1.7 uA.
3. Kept (section 9.3): attempt 2 with a pulse on each held node while the
   reference starts, sinks at 4.5 uA, smaller hold capacitors, the pin sink
   and the level shifter on references of their own, and the replica's
   capacitor at 36 fF: 0, 1, 3 and 2 samples under 5 mV (worst 2.57 mV
   at ff_cold sample 4) with sinks of 2/3.5 um, whose detector bench read
   29.1 ns at ss_hot but 30.1 ns at the crossed corner sf_hot_low; with
   sinks of 2/3.2 um, 9 % more current, 28.2 and 29.2 ns there, and 0, 2,
   3 and 2 samples under 5 mV (worst 2.09 mV at ff_cold sample 4, 3.39 mV
   at ss_cold, 2.87 mV at ss_hot). The 3.2 um sinks are kept.

``make testpin-mismatch`` on attempt 3 with the 3.5 um sinks (whole IP,
extracted core) gave 7.54, 4.66, 5.65, 6.11, 4.50 and 6.49 mV for samples
1 and 4 to 8, against 0.79, 0.47, 5.89, 1.84, 0.29 and 3.07 mV before,
with the RF-off pin at 0.35 to 0.45 V against 0.39 to 0.55 V; samples 2
and 3 again left the trim search short of -30 dBc. It was not run again
with the 3.2 um sinks.

Between attempts 2 and 3 further variants of the same detector were
run on the 64 samples and on the detector bench (count under 5 mV,
detector_settling's worst): sinks at 3 uA, 6 and 40.7 ns; hold
capacitors of 24 fF as well, 7 and 38.9 ns; middle loads of 19 kohm with
40 um^2 sinks and the pulse, 4 and 37.3 ns; with the separate references,
36 fF and 3 uA sinks, 3 and 32.2 ns; with 4 uA sinks, replica
capacitors of 41 and 38 fF, 7 and 27.8 ns and 8 and 28.6 ns; 28 um^2
sinks, 7 and 28.2 ns, and with an input pair of 36/0.5 um as well, 6 and
36.0 ns. The settling that attempt 2 lost came from two couplings: the
pin's slew over its 10 pF reached nbias through the pin sink's drain, and
the level's slew reached pbias through the level shifter's drain, and the
weak-inversion followers turn a small common change of their sinks'
current into a drift of their difference. With pbias held at its final value the slow case settled in
27.0 ns against 33.0 ns.

What is left is offset against a small signal at the slow corners. The
seven samples that miss have an offset of the follower pair of -1.0 to
-2.4 mV at ss_cold and ss_hot, to which the chain's input adds its own
and the RF-on shift of -0.4 to -1.2 mV adds more, so the pin sits at
0.26 to 0.55 V, up to the top that the level shift leaves at 1.08 V; at
ff_cold the offset is +2.5 to +4.0 mV and the chain's gain is 96, so the
pin sits at 0.11 V, near its floor. The separation between -30 and
-40 dBc at the difference stays about 0.15 mV at ss_hot, the same as
before, so the chain needs a gain near 50 there, and the cold fast part
then has about 2 mV of range on each side. The two followers' 2f0 shifts
also differ with the corner (the common RF-on shift runs from -1.1 mV at
ss_cold to +0.9 mV at ff_cold) because the low-pass and the high-pass
move apart as the resistors and capacitors move. An offset that the
detector removes itself while RF is off, or a chain whose gain does not
rise by a factor of two from ss_hot to ff_cold, would close the rest;
neither is built.

9.3 The detector as built
-------------------------

The followers are 24/1 um hv devices in four fingers, in weak inversion
at about 4.5 uA (gm/Id near 20 at tt), behind the same 123 fF taps, 1.17 kohm
low-pass and 0.55 kohm high-pass. Their 30 fF hold capacitors and the
input pair's gates set the held nodes' time constant. While the
constant-gm reference starts, startx, which lifts it on det_en's edge,
also drives a 1/0.5 um NMOS on each held node, so the nodes come down
from where they floated with det_en low (about 0.72 V at ss_hot) within
the first few nanoseconds instead of at the sinks' 4.5 uA; power-up
alone settled in 23 to 26 ns with the pulse against 28 to 41 ns without
it (3 uA sinks and 49 fF hold capacitors, a power-up transient of the
detector alone run by hand). The pin sink takes
its bias from a resistor and diode of its own, the level shifter from its
own copy of the reference, so the pin's and the level's slew no longer
reach the followers' sinks and the chain's tails through those two
devices. The middle loads are 22 kohm. The chain's gain from the
difference to the pin is 69.1, 56.0, 49.3 and 96.4 at tt, ss_cold, ss_hot
and ff_cold, and the detector draws 199 to 377 uA with det_en high
(``signoff sim signoff/outphaser.toml detector --corner
tt,ss_cold,ss_hot,ff_cold`` on the working tree, schematic). The detector
bench at the eight crossed corners (``signoff sim runs/crossed.toml
detector --samples 0 --corner`` with the eight, working tree) holds
detector_settling at each, 29.2 ns at sf_hot_low the worst.
