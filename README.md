<!-- ------------------------------------------------------------------------
     README.md  deskew_outphaser overview, results and set-up
     ------------------------------------------------------------------------ -->

# deskew_outphaser

deskew_outphaser is a 2.44 GHz Class-B outphasing power amplifier with dynamic
Chireix compensation, built as hard IP on IHP SG13G2 for the radio of a
sensor-hub chip. Two constant-envelope drives, outphased from an 8-bit
amplitude code, are squared up by one driver per branch and AC-coupled onto
two arrays of 16 thin-oxide NMOS units under thick-oxide cascodes. The drains
leave the chip to an off-chip lumped combiner and a 50 ohm load. A 5-bit
capacitor bank on each drain, set by a decoder from the code, cancels the
susceptance that the combiner presents, so each branch keeps its power factor
near one in back-off. In null test mode a detector on a capacitive tap of both
drains reads branch mismatch on one DC test pin.

## 1. Block diagram

```
 rf_a ─► driver ─► gate_a ┐                  ┌─ drain_a ─► choke, combiner ─┐
                          ├─ pa_core ────────┤                               ├─► 50 ohm
 rf_b ─► driver ─► gate_b ┘  (2 x 16 units)  └─ drain_b ─► choke, combiner ─┘
        bias_replica ─► gate bias, cascode bias (iref)
 code, test ─► decoder ─► word_a ─► comp_bank on drain_a
                       ─► word_b ─► comp_bank on drain_b
                       ─► en_a, en_b, det_en      env_detector (tap) ─► test_pin
```

The blocks are listed below. Each analog block is one xschem leaf cell.

| Block | Source | Contents |
|---|---|---|
| driver | `cells/driver.sch` | Input cap_cmim, rppd-feedback inverter, NAND enable, three-stage chain, 1.5 pF coupling cap |
| pa_core | `cells/pa_core.sch` | 2 x 16 units, sg13_lv_nmos 20/0.13 um under sg13_hv_nmos 48/0.45 um |
| comp_bank | `cells/comp_bank.sch` | 5 binary-weighted cap_cmim bits, hv switches driven from vdrain through level shifters |
| bias_replica | `cells/bias_replica.sch` | Unit replica at iref, times-ten bias replica, 1.2 kohm gate feeds, decoupled cascode bias |
| env_detector | `cells/env_detector.sch` | 100 fF taps, hv follower and replica, open-loop difference and output stages |
| outphaser | `cells/outphaser.spice` | Top cell, with estimated wire loads from `cells/wire_loads.spice` |
| decoder | `rtl/decoder.sv` | sin(2 phi) table into one rank of output registers, four test modes |

## 2. Results

The table below gives each row of the sign-off configuration with its
figure at the typical corner and the worst over the four corners (tt,
ss_cold, ss_hot, ff_cold), null residual over 8 fixed-seed mismatch samples
at each. Every figure is from the schematic with estimated wire loads, taken
from the first CI run of `signoff run signoff/outphaser.toml` (section 4),
except the detector_settling row, which was added for the second CI run.
The second run gave the same figures for every other row.
The first nineteen rows are the specification's, and the rest are the
project's own. Rows not met stand in `signoff/pending` with their reasons,
and the model, the decoder's own bench and flow, and the layout of pa_core
are not built yet.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| peak_output_power | at least 8 dBm | 11.7 | 7.39 (ss_hot) | peak |
| peak_drain_efficiency | at least 30 % | 43.4 | 29.9 (ss_hot) | peak |
| backoff_efficiency_ratio | at least 50 % | 45.2 | 34.9 (ff_cold) | peak |
| supply_power | at most 60 mW | 41.7 | 41.7 (tt) | peak |
| null_residual | at most -30 dBc | -34.1 | -32.8 (ss_hot sample 2) | null |
| test_pin_separation | at least 5 mV | 3.24 | 0.062 (ss_cold); no figure at ff_cold | testpin |
| function_typical | at most 1.0 dB | 0.55 | 0.55 (tt) | function |
| function | at most 1.0 dB | 0.55 | 4.09 (ss_hot) | function |
| buffer_phase_margin | at least 45 deg | 60.4 | 60.4 (tt) | stability |
| buffer_startup | at most 100 ns | 0 | 0 (tt) | startup |
| evm | at most 4 % | not built | | |
| average_efficiency | at least 25 % | not built | | |
| model_agreement | at most 0.5 dB | not built | | |
| decoder_bench | at most 0 | not built | | |
| decoder_reset | at most 0 | not built | | |
| decoder_route | at most 0 | not built | | |
| decoder_setup_slack | at least 0 ns | not built | | |
| decoder_hold_slack | at least 0 ns | not built | | |
| decoder_clock_period | at most 10 ns | not built | | |
| drain_tuning | at most 0.1  | 0.0757 | 0.133 (ss_hot) | tuning |
| gate_settling_peak | at least -10 and at most 10 mV | 2.55 | 14.7 (ff_cold) | peak |
| gate_settling_function | at least -10 and at most 10 mV | 1.08 | 2.87 (ss_hot) | function |
| detector_settling | at most 30 ns | 21.0 | 27.7 (ss_cold), second CI run | detector |
| cascode_stress_null | at most 3.0 V | 2.73 | 3.25 (ff_cold) | null |
| cascode_gate_stress_null | at most 3.0 V | 1.99 | 2.54 (ff_cold) | null |
| thin_stress_null | at most 1.6 V | 1.21 | 1.24 (ff_cold) | null |
| cascode_stress_peak | at most 3.0 V | 2.72 | 3.21 (ff_cold) | peak |
| thin_stress_peak | at most 1.6 V | 1.21 | 1.24 (ff_cold) | peak |
| bank_stress_null | at most 3.0 V | 2.51 | 2.96 (ff_cold) | null |
| bank_gate_stress_null | at most 3.0 V | 2.2 | 2.58 (ff_cold) | null |
| bank_switch_stress | at most 3.0 V | 2.78 | 2.88 (ff_cold) | bank |
| bank_switch_gate_stress | at most 3.0 V | 2.41 | 2.5 (ff_cold) | bank |

At tt the peak bench also gives a back-off output of 6.06 dBm at code 128
with 19.6 % drain efficiency, and a source resistance R_S of 27 ohm
(branch A) and 23 ohm (branch B) from its two load points. The encoding
table is built for R_S = 32 ohm, the value that tracks best on the function
bench at tt.


## 3. Set-up

The project needs the sign-off command `signoff`, which judges every figure
against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. The project also uses ngspice with Icarus
co-simulation, xschem, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3 with numpy, scipy and pytest from PyPI.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Builds the netlists, the decoder and the drives, then runs the whole IP at the typical corner (peak and function benches) and prints its figures |
| `make test` | Builds everything, runs the project's tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## 4. Simulation cost

The whole-IP transient costs 1.03 s of CPU per RF period at tt (peak
bench, schematic, first CI run, eight runs sharing eight cores), against a
budget of 0.3 s. About 210 PSP devices are evaluated at every time point,
and 90 of them sit in the two banks. The first CI run of `.ci/run` on a
fresh clone took 56 minutes (3341 s) on eight cores, of which the spec check took
47 minutes, well over the aim of 30 minutes. The test-pin trim search
(about 15 transients of 40 ns a corner) and the function bench (seven
codes of 30 ns in one transient) are the longest runs.

## 5. Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, the top cell and the wire-load estimate |
| `rtl/` | Decoder, its d_cosim wrapper and the generated table |
| `model/` | Encoding of the code into phi and the bank step (generates the decoder table) |
| `benches/` | ngspice decks, the bench fixture, the drive generator and the figure scripts |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code and the encoding, and the planted fault |
| `doc/` | Design review and design notes |
