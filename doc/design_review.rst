.. ----------------------------------------------------------------------------
.. design_review.rst  review findings of the plan and their coverage
.. ----------------------------------------------------------------------------

=======================================
deskew_outphaser design review
=======================================

1. Findings
===========

The plan was reviewed before design work by reads that worked concrete cases
through it by hand, with no simulation. Every finding below was fixed in the
plan before the first cut was built, and no limit was eased. The last column
names the bench, figure or test that covers the case, or says that its test
belongs to later work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Chokes tuned with the combiner's end capacitor leave about -j9 mS on
       each drain at every code, a power factor of 0.78 at peak and a
       back-off ratio near 34 %.
     - high
     - Chokes resonate the on-chip drain capacitance and pad only.
     - ``tuning`` bench: abs(Im/Re) of each drain's admittance with in-phase
       drives at words 16 (row drain_tuning, at most 0.1). ``peak`` bench:
       back-off ratio at every corner.
   * - 2
     - One encoding table can't follow R_S from 14 ohm at tt to 31 ohm at
       ss_hot with the cascode gate on vdd, so tracking misses by up to
       1.4 dB at code 64 and encoding alone gives 3.7 to 4.7 % EVM.
     - high
     - Stack at most 9 ohm at ss_hot, cascode gates on vdrain, table built
       at the middle of the R_S spread.
     - ``function`` bench at every corner with the one table (rows function
       and function_typical). ``peak`` prints rs_a_ohm and rs_b_ohm at every
       corner. Model EVM at ss_hot: later work (the model is not built).
   * - 3
     - The enable step of an AC-coupled gate (about 0.45 V) decays with a feed
       time constant of up to 10 ns, so a 30 ns window measured a stage
       0.09 to 0.25 V above bias.
     - high
     - Gate feed time constant at most 3 ns, one register rank, windows
       7 time constants after the enables.
     - ``peak`` and ``function`` print gate_offset_mv (rows
       gate_settling_peak and gate_settling_function, within 10 mV): 4.27
       and 4.73 mV worst (ss_hot) in the CI run of commit 85a991c, after the
       swing regulator's loop was made faster (design notes, section 8.1).
       The 150 ns peak run at ss_hot (``make review-runs``, long_peak, on
       the earlier regulator): 14.0, 4.6 and 0.08 mV in the windows ending
       at 30, 50 and 150 ns.
   * - 4
     - At 1.4 ps and 2 % mismatch sigma the worst of 8 samples has a median
       of -32.7 dBc, and about one fixed seed in three fails at the worst
       corner.
     - high
     - Branch mismatch budget of 1.0 ps and 1.4 %.
     - ``null`` bench, 8 fixed-seed samples at every corner, each printing
       residual_dbc (row null_residual). The drivers' block mismatch run
       (``make driver-mismatch``, 30 samples, at 16 units and at the inner
       ring's 7): 1.80 ps and 1.24 % sigma at tt with 16 units, 1.99 ps at
       ss_hot and 2.73 % at ff_cold with 7, over the budget (design notes,
       sections 3.7 and 8.5).
   * - 5
     - The detector budget used A^2/(4 n U_T), the drains' second harmonics
       add at the tap in null mode, and the tap swings 2.2 Vpp in normal
       mode. Corrected, the separation at ss_hot was 2 to 4.4 mV.
     - medium
     - hv follower and replica, difference gain at least 8, budget with
       the 2f0 term.
     - ``testpin`` command bench at every corner, skew of both signs,
       printing each shift and the tap's 2f0 amplitude (row
       test_pin_separation, 9.09 mV worst at ss_hot in the CI run of
       commit 85a991c, with the chain's tails on a constant-gm reference,
       design notes, section 8.2). ``detector`` block bench, which prints
       the chain's gain and the reference's current.
   * - 6
     - A weak open-loop stage into 10 pF gives about 160 ns, so a 60 ns trim
       reads a quarter of the final value.
     - medium
     - An output stage drives the pin at 10 ns or less, powered only in test
       modes.
     - ``testpin`` prints the pin's slope over its last 5 ns for every case.
       ``detector`` prints pin_tau_ns and the settling after det_en rises
       (row detector_settling, at most 30 ns).
   * - 7
     - Bank switches gated from vdd reach Ron Coff of 2.5 to 3.5 ps, so the
       off capacitance nearly equals the bit's capacitor.
     - medium
     - Gate drivers on vdrain, an hv inverter fed straight from 1.2 V
       logic whose PMOS stays off with vdrain - vdd (0.27 to 0.33 V),
       Ron Coff at most 2 ps, on/off ratio at least 2.5, Q at least 20.
     - ``bank`` bench at every corner: c_on_ff, c_off_ff, ratio, q_on and
       ron_coff_ps of the MSB, and the worst over all bits.
   * - 8
     - Bottom plates pulled to vdrain put about 3.1 V on an off switch in
       null mode at ff_cold.
     - medium
     - Pull-up to vdd, stress limits stated.
     - ``bank`` bench (2.35 V drain swing, a bit toggling, rows
       bank_switch_stress and bank_switch_gate_stress). ``null`` bench:
       peak VDS and VGD of every cascode and bank switch (rows
       cascode_stress_null, cascode_gate_stress_null, bank_stress_null,
       bank_gate_stress_null, thin_stress_null). The branch-A-alone run at
       ff_cold (``make review-runs``, branch_stress): 2.26 V hv and 2.44 V
       bank drain to source.
   * - 9
     - In a branch-alone state the active drain clips into about 400 ohm, so
       the tap follows the idle choke's loss and hardly the branch gain.
     - medium
     - Branch-alone states only show that a branch is alive. Gain and phase
       mismatch come from null readings with skews of +D and -D.
     - Branch-alone runs with one choke at Q 18 and a null pair on a
       sample of known mismatch (``make review-runs``, branch_alone and
       null_pair; design notes, section 3.6).
   * - 10
     - A bank bus wired in reverse keeps both banks symmetric in the model's
       null and peak runs, so EVM would not move.
     - medium
     - The model measures each drain's susceptance for every d through the
       top netlist.
     - Later work: the model and its bank-bus fault.
   * - 11
     - CI had 1.3 times margin at 0.3 s per RF period and nothing measured
       that figure.
     - medium
     - The first whole-IP bench measures CPU per period and the README
       records it with CI's wall time.
     - ``peak`` prints cpu_s_per_period. The figure is over budget (see the
       README and the design notes).
   * - 12
     - The EVM budget used 1.34 times the residual where 0.67 holds after
       the best-fit gain, and left out encoding over the R_S spread.
     - low
     - EVM budget from 0.67 times the residual, the encoding error and
       quantisation.
     - Later work: the model's known-answer test (a 2 % gain error alone
       gives -40 dBc and 0.667 % EVM).

2. Cases from a second read
===========================

A second read of the plan against the specification found two more cases.
Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Skewing drive B by +D and -D gives the same residual phasor squared
       on a nominal core, so the test-pin bench never meets the 2f0 phase at
       which a gain-mismatch residual (turned by 90 degrees) reads worst. At
       ss_hot the separation could fall near 4 mV.
     - medium
     - The test-pin bench also makes the residual by a trimmed shunt on
       drain B and judges the smallest separation of the three cases.
       Mixed skew and gain residuals sit between the two phases and are not
       run.
     - ``testpin`` prints separation_skew_plus_mv, separation_skew_minus_mv
       and separation_gain_mv, and separation_mv is the smallest. The case
       held in the first CI run (schematic): at ss_hot the gain residual
       separates by 0.06 mV against 0.83 mV for either skew, and at tt by
       3.2 mV against 4.3 and 5.5 mV.
   * - 14
     - An off bank switch with its plate at vdd takes (1 - 1/ratio) of the
       drain's swing, so at an on/off ratio of 4 its plate peaks near
       3.08 V in null mode at ff_cold, over the 3.0 V limit, and no bench
       reported terminal voltages.
     - medium
     - The bank's on/off ratio is held between 2.5 and 3.5 (2.6 to 3.0
       as built), and the null and peak benches print the worst terminal
       voltages of every cascode, thin device and bank switch over the
       whole transient, enable included.
     - Rows cascode_stress_null, cascode_gate_stress_null,
       thin_stress_null, bank_stress_null, bank_gate_stress_null,
       cascode_stress_peak, thin_stress_peak, bank_switch_stress and
       bank_switch_gate_stress. The bank switches hold at ff_cold (2.96 V
       in null mode), but the cascode reaches 3.25 V there, so the case
       held for the cascode and stays open.

3. Review of the first landing
==============================

The first whole circuit (schematic, CI run of commit 2574207) was read from
its netlists and waveforms, and the revised plan was read once more by a
reviewer with no part in it. The findings keep that review's numbering, 13
to 25, which is separate from the numbering of section 1. The last column
names what now covers each case and what it showed; figures are from the
schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The stage is current-limited at ss_hot (drain fundamental 0.78 V,
       drain never below 0.54 V), R_S runs from 9 to 83 ohm, code 224
       gives more output than code 255, and function misses by 4.1 dB.
     - high
     - The chain's last stages run from vswing, set by the swing
       regulator in bias_replica, so the gate swing no longer follows vdd.
       Coupling capacitor 4 pF, gate feed 0.65 kohm, thin units 30 um,
       cascodes 96 um, gates biased at a one-finger replica (60 uA a
       unit).
     - ``peak`` prints drain_min_v (project row drain_minimum, at most
       0.35 V) at every corner; ``function`` at every corner with one
       table, printing rs_fit_ohm, the R_S that fits the compensated
       relation. The peak bench's two-point R_S read negative on the
       second cut and was dropped.
   * - 14
     - The back-off budget left out the combiner's circulating current,
       used 0.87 pF of drain capacitance and assumed a stage ratio near
       one, so the ratio was 45 % at tt and 35 % at ff_cold.
     - high
     - Chokes retuned to the measured drain capacitance. The stage ratio
       is printed and held to no bar.
     - ``peak`` prints the loss split at codes 255 and 128 (chokes,
       combiner in and out, stage with banks, stage efficiency). The row
       stays open, see the design notes.
   * - 15
     - The detector reads like a peak detector under the drains' in-phase
       2f0, so a gain residual separates by 0.06 mV at the slow corners.
     - high
     - New detector (sections 1.2 and 3.4 of the design notes) and a smaller gate
       swing in the test modes (RNULL in the swing regulator).
     - ``testpin``: smallest of skew+, skew-, gain and mixed separations at
       every corner; nominal ``null`` run at every corner (project row
       null_nominal, at most -45 dBc).
   * - 16
     - At ff_cold the cascode sees 3.25 V drain to source in null mode.
     - medium
     - The swing regulator gives ff_cold a 0.75 V swing against 0.88 V at
       tt, so the fast corner is no longer overdriven.
     - Rows cascode_stress_null and cascode_stress_peak, met: 2.49 and
       2.46 V at ff_cold on the extracted core.
   * - 17
     - A whole-IP transient costs 1.03 s of CPU per RF period and CI took
       47 to 56 minutes.
     - high
     - ``set xtrtol=7`` and a 20 ps maximum step, checked against the
       tight settings and kept on the peak, function and null decks; the
       test-pin bench keeps the tight settings, because the relaxed step
       moved its pin shift by 11 mV. A bank without level shifters (170
       devices in all against 210); one ngspice at a time in the test-pin
       bench.
     - Every whole-IP bench prints cpu_s_per_period; the README records it
       with CI's wall time.
   * - 18
     - Magic extracts one device per finger, six times the core's device
       count.
     - medium
     - ``layout/merge_fingers.py`` merges each unit's fingers into one
       device, every capacitor kept, in the build.
     - LVS and the extracted-netlist check of ``signoff/pa_core.toml``;
       748 devices merged into 66 with 1787.6 fF kept.
   * - 19
     - A cascode gate AC-coupled to its drain falls below vdrain at the
       trough and starves the stack at ss_hot.
     - high
     - The cascode gates stay on vdrain through RCAS; no coupling is used.
     - ``peak`` at ss_hot (drain minimum and R_S).
   * - 20
     - A square-law detector leaves about 0.09 mV of separation at the
       slow corner.
     - high
     - See finding 15.
     - ``testpin`` at every corner.
   * - 21
     - At ff_cold the stage ratio is at most 0.65, and a stage strong
       enough for ss_hot is driven deeper into triode there.
     - high
     - The drive no longer rises with vdd at ff_cold. The stage ratio is
       printed at every corner.
     - ``peak`` loss split at ff_cold; backoff_efficiency_ratio, open.
   * - 22
     - Z0 of 80 ohm would break supply power, drain capacitance and the
       R_S window together.
     - medium
     - Z0 stays at 100 ohm.
     - supply_power at tt; drain_tuning; function at every corner.
   * - 23
     - The relaxed step settings were checked only at a loaded Q near 2.
     - medium
     - Checked at tt on peak, null and test-pin figures (design notes,
       section 3.1). Peak and null agree within the bounds; the test-pin
       bench does not and keeps trtol 1 and a 5 ps step. Gear is not used
       in whole-IP transients.
     - The recorded comparison; CI wall time in the README.
   * - 24
     - A fixed stronger stage trades one corner for another (3.75 pF and
       28 um met ss_hot's peak rows but dropped the back-off ratio to
       39.4 % at tt).
     - high
     - Stronger stage with a regulated swing that no longer follows vdd;
       the swing regulator has its own stability and start-up benches.
     - ``swing_stability`` and ``swing_startup`` at every corner; ``peak``
       and ``function`` at every corner.
   * - 25
     - The back-off efficiency sits at 17 to 23 % whatever the drive, and
       the table built for 32 ohm sets phi too low at code 128.
     - high
     - Table rebuilt for the corners' R_S fits; drive and loss levers
       tried in three recorded attempts.
     - ``peak`` prints both efficiencies and the loss split at every
       corner; the attempts are in the design notes.

4. Review of the third landing
==============================

The third landing (CI run of commit 3722a61) was read from its netlists,
sizing notes, waveforms at tt and the model's parameters, and the revised
plan for units that follow the code was read by a reviewer with no part in
it. Findings 26 to 36 keep that review's numbering. The last column names
the bench, row or test that now covers each case. Its figures come from
``signoff sim signoff/outphaser.toml peak function null tuning --corner
tt,ss_cold,ss_hot,ff_cold`` on the working tree before landing (extracted
core, other leaves as schematics) unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The 16-unit stage runs as hard at code 128 as at 255: its drain
       clips, swings 1.70 V against 1.33 V and turns 59 deg against its
       gate, and its own efficiency falls from 54.9 to 20.8 %, so the
       back-off ratio was 26.3 % at tt.
     - high
     - Units in groups of 1, 1, 2, 4 and 8 a branch, enabled at their
       thin gates by a unit word that the decoder takes from the code.
     - ``peak`` prints the units on, each drain's fundamental and phase
       against its gate, and the stage efficiency at both codes;
       ``function`` the same at every code. backoff_efficiency_ratio
       56.3 % at tt and 56.7 to 58.4 % at the other corners.
   * - 27
     - The drain capacitance reached 2.03 pF against a plan of 1.0 pF, and
       no row held it.
     - medium
     - At most 1.5 pF as a project row.
     - ``tuning`` prints c_drain_pf (row drain_capacitance). Unmet, see
       the design notes, section 6.
   * - 28
     - The model holds bank steps only at the words of bare 16-QAM and
       can't evaluate any other code.
     - medium
     - Bank words from measured bit admittances at any code.
     - ``tests/test_outphasing.py`` evaluates every code from 0 to 255 on a
       model with sources at three unit counts and composes unmeasured
       words from fitted bits; ``tests/test_model_bench.py`` fits a known
       model back from synthetic readings of both benches. The agreement
       bench compares nine codes from 32 to 250 (model_agreement, unmet,
       design notes, section 7.4).
   * - 29
     - Sizing notes disagreed with the devices (cascodes, thin units, the
       driver's coupling capacitor, the gate feed).
     - low
     - Each note gives the reason for the size drawn.
     - pa_core's notes give 1024 and 480 um a branch; the driver's notes
       give each group's 0.25 pF a unit and 10.4 kohm a unit of feed;
       bias_replica's gate feeds moved into the drivers. Read again here
       for the cells changed in this landing only.
   * - 30
     - At code 128 the two drains were unequal (1.70 and 1.56 V at tt).
     - medium
     - Words, unit table and encoding fitted to the scaled stage.
     - ``peak`` and ``function`` print both drains at every code: 1.10 and
       0.98 V at code 128, tt.
   * - 31
     - G_loss is 2.33 mS, so eq. (25) leaves 48 % even at a stage ratio
       of 0.75; rounding k up and off gates at the bias cost more.
     - high
     - Drain capacitance at most 1.5 pF, stage ratio at least 0.80, off
       gates below threshold.
     - Off gates rest at 0 V through their feeds (gbias pulled to vss).
       ``peak`` prints stage_efficiency_ratio: 0.65 at tt. The ratio is
       met through a smaller drain swing at code 128 than at peak, not
       through the stage ratio, which stays below 0.80 (design notes,
       section 6).
   * - 32
     - A unit switched off at its cascode puts the drain's 3.2 V peak
       across the cascode at ff_cold; off units also lose channel
       capacitance.
     - high
     - Units are switched at their thin gates only; the bank words absorb
       the change.
     - Stress rows over whole transients: ``function`` steps k through 5 to
       16 (thin_stress_function, cascode_stress_function and
       cascode_gate_stress_function), ``peak`` and ``null`` as before. The
       common-mode word c(k) is generated and range-checked by
       ``tests/test_encoding.py``; it is zero, because an off unit keeps an
       on unit's drain capacitance within 2 fF at the peak swing and the
       peak bench's forced words gave the best back-off at c = 0. Test-mode
       stress at 5 units: design notes, section 6.5.
   * - 33
     - Gating the last stage by group adds PSP devices, so CI would grow
       past 30 minutes.
     - medium
     - CI wall time is the budget; the new fault is aimed at one run.
     - CPU per period and CI wall time in the README. group_enables_swapped
       is aimed at function_typical and bank_bus_reversed at evm_typical,
       one run each. Each model sample steps through 16, 11 and 7 units in
       one transient.
   * - 34
     - The swing regulator's load steps about 5:1 with k, and its margin
       was shown at 16 units only.
     - medium
     - Stability and start-up at the smallest and largest k.
     - ``swing_stability`` and ``swing_startup`` at k = 3 and k = 16, both
       modes: worst margin 52.1 deg (ff_cold, chains held low), worst
       start-up 32.3 ns (ss_hot, k = 3).
   * - 35
     - The null test with 16 units can't see the mismatch of the inner
       ring's few units.
     - low
     - In the test modes the code sets the unit count.
     - ``decoder_tb`` checks every code in every test state with the unit
       word; the null and test-pin benches hold code 255. The model bench
       fits each sample's sources at 16, 11 and 7 units, so each ring
       carries its own units' mismatch. The evm row's worst samples miss
       through the mismatch at 7 units (design notes, section 7.3).
   * - 36
     - The compensation at code 128 was short: the table gave d = 10
       where the drains wanted 15.
     - high
     - Words from the drains' angle at each k, a step large enough for
       the largest d.
     - The step is raised by a factor of 1.45 from forced-word runs of the
       peak bench and saturates at d = 15; ``tests/test_encoding.py``
       checks that every word used lies within 0 to 31. The bank's step
       itself was not enlarged (design notes, section 6).
   * - 37
     - The pin of a mismatched part read no change: the detector's offset
       clipped the open-loop chain.
     - high
     - Weak-inversion followers, separate output references.
     - ``detector_mismatch``, 16 samples a corner; 7 of 64 still under
       5 mV.
