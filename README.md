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
| env_detector | `cells/env_detector.sch` | 123 fF taps, hv follower behind an RC low-pass against a replica behind a CR high-pass, three open-loop stages, pin driver |
| outphaser | `cells/outphaser.spice` | Top cell, with estimated wire loads of the undrawn leaves from `cells/wire_loads.spice` |
| decoder | `rtl/decoder.sv` | Step table, unit table and common-mode table into one rank of output registers, four test modes |

The swing regulator holds the gate of an hv replica, at the cascode's
current density of 10 uA/um, at a divided copy of vswing, so vswing is
about 1.5 times that gate voltage less 0.43 vdd (0.88 V at tt, 0.96 V at
ss_cold, 0.97 V at ss_hot, 0.75 V at ff_cold). In the test modes det_en
opens the divider's lower leg and vswing falls by about 8 %.

The unit count k follows the code as 16 (2 a^2/R + G_loss)/(2/R + G_loss)
rounded up, with a = code/255, R = 200 ohm, G_loss = 2.5 mS and a floor of
5 units, so code 255 runs 16 units, code 128 runs 7 and codes below about
90 run 5. The unit word is k - 1, one bit a group. An off group's last stage
rests low behind its open header and its gates rest at 0 V, because
bias_replica pulls that group's feed node to vss. The encoding treats a
branch with k units on as the full array's source behind R_S 16/k (R_S =
9 ohm), and aims each code lower by the mean output error that the
function bench measured over the four corners at the function codes. The
bank step is d = 1.45 x 15 sin(2 phi), saturated at 15, because the drains
stand further apart than the drives' angle, and the words are 16 + d and
16 - d. The drains' phase turns against the drives as the code falls
(AM-PM), so the encoding also leads both drives by 60 degrees times
1 - (code/255)^2, the angle that the model fitted at tt for the 16-unit
stage.

## 2. Results

The table gives each row of `signoff/outphaser.toml` at the typical corner
and at its worst corner over tt, ss_cold, ss_hot and ff_cold (the null
residual over 8 fixed-seed mismatch samples at each). The extracted columns
are from the CI run of this landing (section 4), with pa_core simulated as
its extracted netlist and the other leaves as schematics. The schematic
columns are from `signoff sim signoff/outphaser.toml peak function
--schematic` at the four corners, run on the same circuits and benches.
The first nineteen rows are the specification's and the rest are the
project's own. The model's rows (evm, average_efficiency and the model side
of model_agreement) are the Python model's figures, with its parameters
from the extracted core's transients at the same corner and sample, and the
decoder's rows come from Icarus and the stock OpenROAD flow. Rows not met
stand in `signoff/pending` with their reasons.

| Row | Limit | tt, schematic | Worst, schematic | tt, extracted | Worst, extracted |
|---|---|---|---|---|---|
| peak_output_power | at least 8 dBm | 11.2 | 9.42 (ss_hot) | 12 | 10.3 (ss_hot) |
| peak_drain_efficiency | at least 30 % | 37.6 | 28.5 (ff_cold) | 45.7 | 39.4 (ss_hot) |
| backoff_efficiency_ratio | at least 50 % | 40.4 | 40.4 (tt) | 26.3 | 26.3 (tt) |
| supply_power | at most 60 mW | 44 | 44 (tt) | 43.5 | 43.5 (tt) |
| null_residual | at most -30 dBc | not run | not run | -35.1 (sample 2) | -33.8 (ss_hot sample 2) |
| test_pin_separation | at least 5 mV | not run | not run | 20.5 | 4.85 (ss_hot) |
| function_typical | at most 1 dB | 0.956 | 0.956 (tt) | 0.850 | 0.850 (tt) |
| function | at most 1 dB | 0.956 | 2.02 (ff_cold) | 0.850 | 0.861 (ss_hot) |
| buffer_phase_margin | at least 45 deg | as extracted | as extracted | 60.4 | 60.4 (tt) |
| buffer_startup | at most 100 ns | as extracted | as extracted | 0 | 0 (tt) |
| evm | at most 4 % | not run | not run | 5.68 (sample 4; 3.74 without mismatch), model | 9.11 (ss_cold sample 1), model |
| average_efficiency (stretch) | at least 25 % | not run | not run | 24.9, model | 22.5 (ff_cold), model |
| model_agreement | at most 0.5 dB | not run | not run | 0.279 | 1.41 (ss_cold) |
| decoder_bench | at most 0 | | | 0 (Icarus) | 0 |
| decoder_reset | at most 0 | | | 0 (Icarus) | 0 |
| decoder_route | at most 0 | | | 0 (flow) | 0 |
| decoder_setup_slack | at least 0 ns | | | 5.38 (slow corner, flow) | 5.38 |
| decoder_hold_slack | at least 0 ns | | | 0.106 (fast corner, flow) | 0.106 |
| decoder_clock_period | at most 10 ns | | | 10 | 10 |
| drain_tuning | at most 0.1 | not run | not run | 0.00137 | 0.0752 (ss_hot) |
| drain_minimum | at most 0.35 V | 0.416 | 0.794 (ff_cold) | 0.252 | 0.513 (ff_cold) |
| null_nominal | at most -45 dBc | not run | not run | -56.0 | -56.0 (tt) |
| swing_phase_margin | at least 45 deg | as extracted | as extracted | 60.5 | 52.1 (ff_cold) |
| swing_startup | at most 100 ns | as extracted | as extracted | 0 | 22.8 (ss_hot) |
| gate_settling_peak | -10 to 10 mV | 6.7 | 14.6 (ss_hot) | 6.4 | 15 (ss_cold) |
| gate_settling_function | -10 to 10 mV | 6.81 | 15.1 (ss_cold) | 6.49 | 14.3 (ss_hot) |
| detector_settling | at most 30 ns | as extracted | as extracted | 20.9 | 29.9 (ss_hot) |
| cascode_stress_null | at most 3 V | not run | not run | 2.42 | 2.42 (tt) |
| cascode_gate_stress_null | at most 3 V | not run | not run | 1.94 | 1.96 (ff_cold) |
| thin_stress_null | at most 1.6 V | not run | not run | 1.02 | 1.19 (ff_cold) |
| cascode_stress_peak | at most 3 V | 2.81 | 2.81 (tt) | 2.48 | 2.49 (ff_cold) |
| thin_stress_peak | at most 1.6 V | 0.892 | 1.01 (ss_cold) | 1.01 | 1.2 (ff_cold) |
| bank_stress_null | at most 3 V | not run | not run | 2.43 | 2.53 (ff_cold) |
| bank_gate_stress_null | at most 3 V | not run | not run | 2.13 | 2.23 (ff_cold) |
| bank_switch_stress | at most 3 V | as extracted | as extracted | 2.73 | 2.84 (ff_cold) |
| bank_switch_gate_stress | at most 3 V | as extracted | as extracted | 2.35 | 2.44 (ff_cold) |

The chokes are tuned to the extracted core's drain capacitance (2.03 pF),
which includes about 0.14 pF a drain of drawn rails that the schematic
lacks, so the schematic columns run off resonance and read lower than the
extracted ones. The block benches (stability, startup, swing_stability,
swing_startup, detector, bank) hold no core, so one figure serves both
views. Only the peak and function benches were run on the schematic; the
rows marked not run were not.

The drawn core alone has its own configuration, `signoff/pa_core.toml`: DRC
with no errors, LVS matched, and a core-alone null residual of -53.8 dBc at worst over 8 samples (the CI
run of this landing). The
locked row names no corners, so `signoff run` simulates its samples at tt
alone; `signoff sim signoff/pa_core.toml core_null --corner
tt,ss_cold,ss_hot,ff_cold` gave a worst of -50.5 dBc at ss_hot (sample 2)
over all four corners.

At tt the peak bench also prints the loss split: at code 255 the chokes take
3.2 mW and the combiner passes 17.3 mW in and 16.0 mW out, and the stage
with its banks turns the drain supply into fundamental at 55 %. At code 128
that stage efficiency falls to 21 %, which holds the back-off ratio to 26 %.
The design notes (`doc/design_notes.rst`, section 3) keep the attempts on
every missed row.

![pa_core layout](doc/pa_core_layout.png)

The drawn core is 510 x 38 um: 34 columns at a 14.7 um pitch in the order
dummy, A B B A repeated, dummy, with both drain rails on Metal5 and both gate
rails on Metal4 crossing every column, and a guard ring on vss. Magic's
netlist of 748 devices is merged into 66, keeping its 1787.6 fF.

### Runs outside CI

Three make targets run what is too long or too wide for CI. Their figures
are recorded in the design notes (`doc/design_notes.rst`, sections 3.5 to
3.7), each with the command that made it, on the extracted core with the
other leaves as schematics.

| Target | What it runs | Result |
|---|---|---|
| `make crossed` | Every block bench, and the peak, null, function and core-alone benches, at eight corners that cross process, temperature, the two supplies and the passives inside the specified ranges | Blocks hold their rows. fs_cold_high misses peak power (6.9 dBm), peak efficiency (24.6 %) and function (2.93 dB), because the driver's last PMOS is too weak there; ff_hot_low misses function (1.48 dB); ss_cold_high puts 3.09 V on a cascode for about 30 ps as the mode steps into null |
| `make review-runs` | A 150 ns peak run at ss_hot, branch-alone runs with one choke at Q 18, branch A alone at ff_cold, and a null pair on a sample of known mismatch | The gate mean settles from 14 mV at 30 ns to 0.08 mV at 150 ns; branch-alone readings follow the chokes and the pin sits at its floor; stress within the kit's limits; the pair gives the gain error, and the skew once a third reading fixes the scale |
| `make driver-mismatch` | 30 mismatch samples of the two drivers at tt, ss_hot and ff_cold | 1.94 ps and 1.64 % sigma at tt, over the 1.0 ps and 1.4 % budget; the null residual row is still met |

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

The whole-IP transient costs 0.22 s of CPU per RF period at tt on the
extracted core and 0.21 s on the schematic (peak bench, `signoff sim
signoff/outphaser.toml peak --corner tt` with and without `--schematic`, run
side by side on an otherwise idle machine after an earlier CI run of this
landing), against a budget of 0.35 s and a ceiling of 0.5 s. In the CI run
below the peak bench measured 0.20 to 0.24 s per period over the four
corners, the function bench 0.20 to 0.27 s and the null bench 0.17 to
0.21 s. About 179 PSP devices are
evaluated at every time point (66 of them in the merged core and 50 in the
two banks). The peak, function and null decks run with `set xtrtol=7` and a
20 ps maximum step, checked against the tight settings (design notes,
section 3.1).

The CI run of `.ci/run` for this landing (commit 5a7962c), on a fresh
clone with an empty HOME, took 28 minutes (1658 s) on eight cores, within
the aim of 30 minutes. The spec check of `signoff/outphaser.toml` took
932 s of that, the planted faults 683 s and the drawn core's configuration
under a minute. In that run the peak bench measured 0.18 to 0.24 s of CPU
per RF period over the four corners, the function bench 0.19 to 0.25 s and
the null bench 0.14 to 0.24 s. The runs of the previous landing took 20 to
23 minutes on this machine; the same circuits and benches took 47 to 49
minutes on an earlier machine, about 2.6 times slower a period, so the wall
time follows the machine.

The parts that this landing adds cost the following in that run.

| Part | Cost in the CI run |
|---|---|
| model bench | 36 transients of 130 ns (4 corners, nominal and 8 samples), 28 to 40 s of CPU each, 0.09 to 0.12 s per RF period |
| agreement bench | 4 transients of 550 ns, 171 to 206 s of CPU each, 0.13 to 0.15 s per RF period |
| decoder_tb, decoder_reset | about 2 s each (Icarus) |
| decoder_flow | 132 s wall on 3 cores |
| faults | 683 s in all, run side by side: word_b_late 2 s, driver_b_half_width and bank_bus_reversed_function about 150 s each, bank_bus_reversed 681 s, because it reruns evm's 32 samples before it finds that the clean run misses evm too |

The test-pin bench is the long pole of the spec check: it keeps the tight
step settings, because the relaxed ones moved its pin shift by 11 mV, and
its trim search takes 13 to 23 transients of 40 ns a corner, one ngspice at
a time (425 to 788 s of CPU a corner in that run). The transients of that
run add up to 7270 s of CPU, so a machine with two cores needs a little over
an hour for them, within CI's 120 minutes.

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
| `runs/` | Configurations of the runs outside CI (crossed corners, design review runs, driver mismatch) |
| `tests/` | Tests of the measurement code, the model, the encoding, the finger merge, the flow's report readers and the plots, and the planted faults |
| `doc/` | Datasheet and its figures with their script, design review, design notes and the layout picture |
