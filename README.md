<!-- ------------------------------------------------------------------------
     README.md  deskew_outphaser overview, results and set-up
     ------------------------------------------------------------------------ -->

# deskew_outphaser

deskew_outphaser is a 2.44 GHz Class-B outphasing power amplifier with dynamic
Chireix compensation, built as hard IP on IHP SG13G2 for the radio of a
sensor-hub chip. Two constant-envelope drives, outphased from an 8-bit
amplitude code, are squared up by one driver per branch and AC-coupled onto
two arrays of 16 thin-oxide NMOS units under thick-oxide cascodes. The units
of each branch sit in enable groups of 1, 1, 2, 4 and 8, and the number of
units on follows the code, so the stage is driven as hard in back-off as the
lighter load needs and no harder. The last stages of each driver run from
vswing, a node that a replica loop sets, so the gate swing follows the
corner instead of vdd. The drains leave the chip to an off-chip lumped
combiner and a 50 ohm load. A 5-bit capacitor bank on each drain, set by a
decoder from the code, cancels the susceptance that the combiner presents,
so each branch keeps its power factor near one in back-off. In null test
mode a detector on a capacitive tap of both drains reads branch mismatch on
one DC test pin.

## 1. Block diagram

```
 rf_a ─► driver ─► gate_a0..a4 ┐                  ┌─ drain_a ─► choke, combiner ─┐
                               ├─ pa_core ────────┤                               ├─► 50 ohm
 rf_b ─► driver ─► gate_b0..b4 ┘  (2 x 16 units)  └─ drain_b ─► choke, combiner ─┘
          ▲ vswing, vbias, gbias1..4
        bias_replica ─► gate bias, group feeds, cascode bias, vswing (iref, units, det_en)
 code, test ─► decoder ─► units ─► group enables of both drivers and feeds
                       ─► word_a ─► comp_bank on drain_a
                       ─► word_b ─► comp_bank on drain_b
                       ─► en_a, en_b, det_en      env_detector (tap) ─► test_pin
```
The blocks are listed below. Each analog block is one xschem leaf cell, and
pa_core is also drawn.

| Block | Source | Contents |
|---|---|---|
| driver | `cells/driver.sch` | Input cap_cmim, rppd-feedback inverter, NAND enable, three-stage chain, a last stage on vswing with a header, a coupling cap (0.25 pF a unit) and a feed resistor for each unit group |
| pa_core | `cells/pa_core.sch`, `layout/pa_core.tcl` | 2 x 16 units in groups of 1, 1, 2, 4 and 8, sg13_lv_nmos 30/0.13 um under sg13_hv_nmos 64/0.45 um, drawn common-centroid by group with dummies |
| comp_bank | `cells/comp_bank.sch` | 5 binary-weighted cap_cmim bits, hv switches gated from vdrain by an hv inverter fed straight from 1.2 V logic |
| bias_replica | `cells/bias_replica.sch` | Unit replica for the gate bias (vbias, 400 uA), a switch pair for each group's feed node (vbias or vss), cascode bias on vdrain, swing regulator |
| env_detector | `cells/env_detector.sch` | 123 fF taps, weak-inversion hv follower behind an RC low-pass against a replica behind a CR high-pass, three open-loop stages whose tails copy a constant-gm reference, pin driver with references of its own |
| outphaser | `cells/outphaser.spice` | Top cell, with estimated wire loads of the undrawn leaves from `cells/wire_loads.spice` |
| decoder | `rtl/decoder.sv` | Step table, unit table and common-mode table into one rank of output registers, four test modes |

The swing regulator holds the gate of an hv replica, at the cascode's
current density of 10 uA/um, at a divided copy of vswing, so vswing is
about 1.5 times that gate voltage less 0.43 vdd (0.88 V at tt, 0.96 V at
ss_cold, 0.97 V at ss_hot, 0.75 V at ff_cold). In the test modes det_en
opens the divider's lower leg and vswing falls by about 8 %. Its Miller
capacitor (4 pF) has a 1 kohm zero, so the loop settles after the enables
within the benches' windows at the slow corners, and each group's feed
node switches through pass devices of about 30 um for each pF on that
node.

The unit count k follows the code as 16 (2 a^2/R + G_loss)/(2/R + G_loss)
rounded up, with a = code/255, R = 200 ohm, G_loss = 2.5 mS and a floor of
7 units, so code 255 runs 16 units and codes 0 to 138 run 7. The floor
holds the inner ring of 16-QAM (code 85) at a phase that one table can
follow over the corners (design notes, section 7.3). The unit word is
k - 1, one bit a group. An off group's last stage rests low behind its open
header and its gates rest at 0 V, because bias_replica pulls that group's
feed node to vss. The encoding treats a branch with k units on as the full
array's source behind R_S 16/k (R_S = 9 ohm), and aims each code lower by
the output error that the function and model benches measured at the
middle of the four corners' range. The bank step is d = 1.45 x 15
sin(2 phi), saturated at 15, because the drains stand further apart than
the drives' angle, and the words are 16 + d and 16 - d. The drains' phase
turns against the drives as the code falls (AM-PM), so both drives lead by
a common angle that one table gives for every corner (44 deg at code 64,
38.7 deg at code 85, 9.6 deg at code 190, none at code 255), the middle of
the four corners' measured turn.

The model (`model/outphasing.py`) holds each branch as a Norton source at
the unit counts that it measured, interpolated in k between them, each
bank as five measured bit admittances, the pins' coupling and the bench
network, and evaluates any code from 0 to 255 through the same encoding,
unit table and drive correction as the decoder and the drives.
`benches/model_bench.py` fits it from one transient at each corner and
mismatch sample (design notes, section 7.1).

## 2. Results

The table gives each row of `signoff/outphaser.toml` at the typical corner
and at its worst corner over tt, ss_cold, ss_hot and ff_cold (the null
residual and the EVM over 8 fixed-seed mismatch samples at each). Every
figure is from the CI run of commit ce9677f (section 4), with pa_core
simulated as its extracted netlist and the other leaves as schematics; the
model's rows are the model fitted to those transistors. The schematic view
was not run for this landing. The first nineteen rows are the
specification's and the rest are the project's own. The decoder's rows come
from Icarus and the stock OpenROAD flow. Rows not met stand in
`signoff/pending` with their reasons.

| Row | Limit | tt | Worst |
|---|---|---|---|
| peak_output_power | at least 8 dBm | 11.1 | 8.79 (ss_hot) |
| peak_drain_efficiency | at least 30 % | 44.4 | 35.3 (ss_hot) |
| backoff_efficiency_ratio | at least 50 % | 58.6 | 57.3 (ss_hot) |
| supply_power | at most 60 mW | 38.9 | 38.9 (tt) |
| null_residual | at most -30 dBc | -34.5 (sample 2) | -32.7 (ss_hot sample 2) |
| test_pin_separation | at least 5 mV | 18.8 | 8.54 (ss_hot) |
| function_typical | at most 1 dB | 0.757 | 0.757 (tt) |
| function | at most 1 dB | 0.757 | 0.825 (ff_cold) |
| buffer_phase_margin | at least 45 deg | 60.4 | 60.4 (tt) |
| buffer_startup | at most 100 ns | 0 | 0 (tt) |
| evm | at most 4 % | 4.38 (sample 7) | 11.9 (ff_cold sample 7), unmet |
| average_efficiency | at least 25 % | 31.5 | 25.4 (ss_hot) |
| model_agreement | at most 0.5 dB | 1.29 | 1.38 (ff_cold), unmet |
| decoder_bench | at most 0 | 0 | 0 (tt) |
| decoder_reset | at most 0 | 0 | 0 (tt) |
| decoder_route | at most 0 | 0 | 0 (tt) |
| decoder_setup_slack | at least 0 ns | 5.23 | 5.23 (tt) |
| decoder_hold_slack | at least 0 ns | 0.104 | 0.104 (tt) |
| decoder_clock_period | at most 10 ns | 10 | 10 (tt) |
| drain_tuning | at most 0.1 | 0.00176 | 0.072 (ss_hot) |
| drain_minimum | at most 0.35 V | 0.331 | 0.582 (ff_cold), unmet |
| null_nominal | at most -45 dBc | -58.9 | -57.6 (ss_cold) |
| swing_phase_margin | at least 45 deg | 77.1 | 69 (ff_cold) |
| swing_startup | at most 100 ns | 0 | 7.75 (ss_hot) |
| gate_settling_peak | -10 to 10 mV | -1.45 | 4.27 (ss_hot) |
| gate_settling_function | -10 to 10 mV | -1.07 | 4.73 (ss_hot) |
| detector_settling | at most 30 ns | 24.8 | 28.2 (ss_hot) |
| test_pin_separation_mismatch | at least 5 mV | 12.6 (sample 14) | 2.09 (ff_cold sample 4), unmet |
| cascode_stress_null | at most 3 V | 2.4 | 2.65 (ff_cold) |
| cascode_gate_stress_null | at most 3 V | 1.86 | 2.01 (ff_cold) |
| thin_stress_null | at most 1.6 V | 1.07 | 1.2 (ff_cold) |
| cascode_stress_peak | at most 3 V | 2.44 | 2.46 (ff_cold) |
| thin_stress_peak | at most 1.6 V | 1.07 | 1.2 (ff_cold) |
| bank_stress_null | at most 3 V | 2.38 | 2.59 (ff_cold) |
| bank_gate_stress_null | at most 3 V | 2.09 | 2.28 (ff_cold) |
| bank_switch_stress | at most 3 V | 2.73 | 2.84 (ff_cold) |
| bank_switch_gate_stress | at most 3 V | 2.35 | 2.44 (ff_cold) |
| evm_typical | at most 4 % | 2.51 | 2.51 (tt) |
| drain_capacitance | at most 1.5 pF | 1.67 | 1.73 (ss_hot), unmet |
| drain_fundamental_tracking | at most 10 % | 26 | 30.9 (ss_hot), unmet |
| drain_phase_tracking | at most 10 deg | 58 | 58 (tt), unmet |
| thin_stress_function | at most 1.6 V | 1.15 | 1.3 (ff_cold) |
| cascode_stress_function | at most 3 V | 2.3 | 2.3 (tt) |
| cascode_gate_stress_function | at most 3 V | 1.47 | 1.49 (ss_cold) |

The block benches (stability, startup, swing_stability, swing_startup,
detector, bank) hold no core, so their figures are of the schematic leaves.
The swing regulator's rows are the worst of its loads at k = 3 and k = 16
in both modes and with the chains held low.

The drawn core alone has its own configuration, `signoff/pa_core.toml`: DRC
with no errors, LVS matched, and a core-alone null residual of -53.5 dBc at
worst over 8 samples at tt (the CI run of commit 85a991c). The locked row
names no corners, so `signoff run` simulates its samples at tt alone.

The model bench prints, beside the EVM, the rings as the transistors gave
them and the AM-PM spread over codes 85 to 255 (9.4 to 34 deg peak to
peak, against the plan's 2 deg). Without mismatch the EVM is 1.5 to 3.2 %
over the corners, and 23 of the 32 samples are within 4 %. The worst
samples miss because the inner ring (code 85, 7 units) turns by up to
31 deg with branch mismatch at those units (design notes, section 7.3).
The drivers drawn with one instance a finger took the worst sample to
6.9 % in a run on the working tree, and were not kept because they cost
19 % more simulation time in every whole-IP bench (design notes, section
8.5). The reversed bank bus (the planted fault) takes evm_typical far past
its limit (42.8 %).

At tt the peak bench also prints the loss split and the mechanism of the
back-off. At code 128 the stage runs 7 units, the drains swing 1.10 and
0.90 V against 1.20 V at code 255, and the stage with its banks turns the
drain supply into fundamental at 35.5 % against 52.5 % at code 255 (a
ratio of 0.68). Each drain turns by up to 58 deg against its own gate
below code 255 (function bench, tt), because the bank step saturates at
d = 15 from code 102 to 233 and codes 64 and 96 run the floor's 7 units.
The design notes (`doc/design_notes.rst`, sections 3, 6 and 7) keep the
attempts on every missed row.

![pa_core layout](doc/pa_core_layout.png)

The drawn core is 510 x 57 um: 34 columns at a 14.7 um pitch, dummies at
both ends, and each unit group common-centroid about the middle of the row
(groups 2 to 4 as ABBA runs mirrored left and right, groups 0 and 1 as
A1 B1 B0 A0 in the middle). Both drain rails are on Metal5, and the ten
group gate rails on Metal4 cross every column, the A rails mirrored by the
B rails about a vss shield rail. A guard ring on vss surrounds it. Magic's
netlist of 748 devices is merged into 66.

### Runs outside CI

Five make targets run what is too long or too wide for CI. Their figures
are recorded in the design notes (`doc/design_notes.rst`, sections 3.5 to
3.7, 8 and 9), each with the command that made it, on the extracted core with
the other leaves as schematics. The driver-mismatch and crossed runs below
are of the design of commit 85a991c, whose detector this landing changed
(only the detector bench was run again at the crossed corners); the
test-pin mismatch runs are described in their row; the review runs are
the 16-unit stage's and were not run again.

| Target | What it runs | Result |
|---|---|---|
| `make crossed` | Every block bench, and the peak, null, function and core-alone benches, at eight corners that cross process, temperature, the two supplies and the passives inside the specified ranges | Blocks and both gate settling rows hold at every crossing. The detector bench run again with this landing's detector holds detector_settling at every crossing (29.2 ns at sf_hot_low). fs_cold_high misses peak power (5.30 dBm), peak efficiency (21.5 %) and function (1.69 dB), because the driver's last PMOS is too weak there; ff_hot_low misses function (1.11 dB); ss_cold_high puts 3.08 V on a cascode for about 30 ps as the mode steps into null |
| `make review-runs` | A 150 ns peak run at ss_hot, branch-alone runs with one choke at Q 18, branch A alone at ff_cold, and a null pair on a sample of known mismatch | The gate mean settles from 14 mV at 30 ns to 0.08 mV at 150 ns; branch-alone readings follow the chokes and the pin sits at its floor; stress within the kit's limits; the pair gives the gain error, and the skew once a third reading fixes the scale |
| `make testpin-mismatch` | The test-pin bench's skew+ case on the whole IP with mismatch in every device, 8 samples at ss_hot | Before this landing's detector: 0.29 to 5.89 mV over six samples, RF-off pin 0.39 to 0.55 V. With it (3.5 um sinks, one step before the landed 3.2 um): 4.50 to 7.54 mV, pin 0.35 to 0.45 V. In two samples the trim search did not land on -30 dBc |
| `make drain-spectra` | The test-pin bench's skew+ case on the nominal whole IP at four corners, saving both drains | Writes `benches/drain_spectra.json`, the detector mismatch bench's drive |
| `make driver-mismatch` | 30 mismatch samples of the two drivers at tt, ss_hot and ff_cold, with 16 units and with the inner ring's 7 | Delay sigma 1.35 to 1.99 ps and gain sigma 1.02 to 2.73 %, over the 1.0 ps budget at every corner and unit count, and over the 1.4 % budget at ff_cold and at tt with 7 units; the null residual row is still met |

## 3. Set-up

The project needs the sign-off command `signoff`, which judges every figure
against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. The project also uses ngspice with Icarus
co-simulation, xschem, Magic, KLayout, Icarus Verilog, OpenROAD and Yosys
with the stock OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow`
when unset), the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy,
scipy, pytest and matplotlib from PyPI (matplotlib draws the datasheet's
figures only).

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Builds the netlists, the decoder, the drives and the drawn core, then runs the whole IP at the typical corner (peak and function benches) and prints every figure and row verdict; it fails only where a bench printed no figures |
| `make test` | Builds everything, runs the project's tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
`make layout-picture` redraws `doc/pa_core_layout.png` from the built GDS,
and `make plots RUN=<run folder>` redraws the datasheet's other figures from
a sign-off run folder (`build/signoff/outphaser` after `make test`).
`make decoder-bench` and `make decoder-flow` run the decoder's bench, reset
test and flow on their own.

## 4. Simulation cost

The CI run of `.ci/run` on a fresh clone of commit ce9677f, with an empty
HOME and nothing else on the machine, exited 0 in 1909 s (31.8 minutes)
on eight cores, past the aim of 30 minutes: 1568 s for the spec check of
`signoff/outphaser.toml`, 267 s for the planted faults and under a minute
for the drawn core's configuration. The machine ran slower that day than
in the run of commit 6563858 below, which took 1529 s: the peak bench at
tt alone, with nothing else running, took 61.9 s of CPU (0.42 s an RF
period) with this landing's detector and 69.6 s (0.48 s) with the one
before it, against 0.20 to 0.26 s an RF period in that run. The
detector's change adds 5 MOS devices and 1 resistor to the whole IP, and
its new `detector_mismatch` bench (env_detector alone, three 60 ns
transients for each of 16 samples at four corners) 323 s of CPU over its
64 runs (4 to 8 s a run). In the run of commit ce9677f ngspice's CPU time was 3802 s in the
test-pin bench (888 to 1023 s a corner, its long pole), 2711 s in the
model bench (0.14 to 0.23 s an RF period), 1816 s in the null bench (0.26
to 0.45 s), 1099 s in the agreement bench (0.29 to 0.32 s), 795 s in the
function bench (0.33 to 0.45 s) and 198 s in the peak bench (0.30 to
0.42 s), against a budget of 0.35 s and a ceiling of 0.5 s. The drivers
drawn with one instance a finger would have added 56 MOS devices and
raised ngspice's CPU time over the spec check's whole-IP benches from
9598 s (CI run of commit adecde4) to 11401 s (a sign-off run of the
working tree, eight simulations side by side), so they were not kept
(design notes, section 8.5).

The run of commit 6563858 took 1529 s (1310 s for the spec check, 159 s
for the faults). With eight simulations side by side, ngspice's CPU time
over the spec check's benches was 9018 s. The model bench measured 0.13 to
0.25 s of CPU per RF period over its 36 runs, the peak bench 0.20 to
0.26 s, the function bench 0.25 to 0.34 s and the null bench 0.18 to
0.31 s. The peak, function and null benches run with `set xtrtol=7` and a
20 ps maximum step (checked against the tight settings, design notes,
section 3.1).

| Part | Cost in the CI run of commit 6563858 |
|---|---|
| testpin | 3541 s of CPU over four corners (843 to 929 s each), one ngspice at a time, the long pole of the spec check |
| model | 2752 s over 36 runs (32 samples and four corners without mismatch), 58 to 108 s a run, 180 ns each |
| null | 1206 s over 36 runs |
| function | 589 s over four corners |
| agreement | 798 s over four corners, 186 to 220 s a run, 360 ns each |
| peak | 132 s over four corners |
| decoder_tb, decoder_reset | about 2 s each (Icarus) |
| faults | 159 s in all, run side by side: word_b_late, driver_b_half_width (peak at four corners), group_enables_swapped and bank_bus_reversed_function (function at tt), bank_bus_reversed (evm_typical, one model run) |

The test-pin bench keeps the tight step settings, because the relaxed ones
moved its pin shift by 11 mV, and its trim search takes about 17 transients
of 40 ns a corner. From the CPU time of the run of commit ce9677f (10744 s
of ngspice in the benches named above), a machine with two cores would
need about 90 minutes of ngspice plus the flow, extraction and tests,
within CI's 120 minutes. That is an estimate and was not run.

The decoder's own power, from the flow's final report at the fast corner
(1.32 V, -40 C) with the flow's default switching activities, is 0.121 mW
(0.080 mW at the slow corner). It is listed apart from the IP's supply
power, which the peak bench measures from vdd and vdrain.

## 5. Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, the top cell and the wire-load estimate |
| `layout/` | Magic script of pa_core, the finger merge of its extracted netlist, and the picture script |
| `rtl/` | Decoder, its d_cosim wrapper and the generated table |
| `flow/` | Stock ORFS flow settings of the decoder and the script that runs it and reads its reports |
| `model/` | Encoding of the code into phi, the bank step and the drives' AM-PM correction (generates the decoder table), and the behavioural model |
| `benches/` | ngspice decks, the bench fixture, the drive generator, the figure scripts, the model's parameter bench and the decoder's testbenches |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `runs/` | Configurations of the runs outside CI (crossed corners, design review runs, driver mismatch, drain spectra, whole-IP test pin on mismatch samples) |
| `tests/` | Tests of the measurement code, the model, the encoding, the finger merge, the flow's report readers and the plots, and the planted faults |
| `doc/` | Datasheet and its figures with their script, design review, design notes and the layout picture |
