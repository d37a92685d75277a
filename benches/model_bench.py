#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  model parameters from the transistors, and its figures
# ----------------------------------------------------------------------------
"""Usage: model_bench.py {model|agreement}. One transient of the whole IP
gives the model its parameters, and the agreement bench also sweeps the
code on the transistors in the same transient.

1. Drives held low, a small f0 probe current on both drains at codes that
   turn on the fewest units (K_PROBE): in phase at words 16 and at the
   words of bank steps 1, 2, 4, 8 and the largest step at that unit count,
   then in antiphase. One least-squares fit over all of them gives the idle
   pins' admittance, their coupling and each bank bit's admittance, through
   the decoder and the bus.
2. Drives on, unit counts falling, so that no group is enabled after the
   first: for each unit count a loaded segment in normal mode at a fit
   code, and at the largest and smallest count also a null segment. Two
   segments give a source's Norton current and own admittance; a count with
   one segment takes its admittance from the two counts around it and its
   current from its segment. The agreement bench sweeps its codes between
   them."""

import argparse
import cmath
import math
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import drives                                                # noqa: E402
import encoding                                              # noqa: E402
import outphasing                                            # noqa: E402
import testpin                                               # noqa: E402
from figures import UNIT_BITS, supply_power, units_on        # noqa: E402
from measure import (R_OUT, MeasureError, phasor, power_dbm,  # noqa: E402
                     ratio_db, window)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

PERIODS     = 10
FIRST       = 30e-9        # first drive segment: enables and gate settling
STEP        = 20e-9        # drive segments, the first probe and the antiphase one
NULL_STEP   = 10e-9        # a null after its own unit count's loaded segment
PROBE_STEP  = 10e-9        # in-phase probes after the first: loaded, Q near 3
PROBE_AMPS  = 1e-3
PROBE_STEPS = (1, 2, 4, 8)  # and the largest step at K_PROBE
K_PROBE     = encoding.K_MIN

# fit codes: the three rings of 16-QAM (85, 190, 255); the agreement bench
# fits the same model and sweeps codes that it was not fitted at
RING_CODES  = (255, 190, 85)

# null segments and their test words: code 0 in normal mode is the null at
# the fewest units, and the null test mode gives one at 16 units
NULL_TESTS  = {255: 1, 0: 0}
SWEEP_CODES = (250, 224, 199, 160, 128, 104, 64, 48, 32)
AM_PM_LOW   = 85

VECTORS = ["v(out)", "v(drain_a)", "v(drain_b)", "i(vsense_a)", "i(vsense_b)",
           "v(vdrain)", "i(vsupply_vdrain)", "v(vdd)", *UNIT_BITS]


def probe_codes():
    """Lowest code of each probe step among the codes that turn on K_PROBE
    units, the largest such step last."""
    steps = {}
    for code in range(encoding.CODES):
        if encoding.unit_count(code) == K_PROBE:
            steps.setdefault(encoding.step(encoding.angle(code)), code)
    largest = max(steps)
    wanted = [*PROBE_STEPS, largest]
    missing = [d for d in wanted if d not in steps]
    if missing:
        raise MeasureError(f"no code with {K_PROBE} units has bank step {missing}")
    return [steps[d] for d in wanted]


def probe_text(turn, back, stop):
    """f0 probe currents into both drains from the start, in phase, so the
    common mode sees the load and the drains settle within a few periods.
    Further sources put drain B in antiphase from `turn` to `back`, and
    cancel both probes from `stop` on."""
    sources = [("a", 1, 0.0, 0), ("b", 1, 0.0, 0), ("b", 2, turn, 180), ("b", 2, back, 0),
               ("a", 1, stop, 180), ("b", 1, stop, 180)]
    # a delayed SIN starts at its own phase, so each is turned back onto the
    # probe's time origin
    return "\n".join(
        f"iprobe{index} 0 drain_{branch} sin(0 {scale * PROBE_AMPS:g} {encoding.F0:g} {start:.6e} 0 "
        f"{(phase + 360 * encoding.F0 * start) % 360:.6f})"
        for index, (branch, scale, start, phase) in enumerate(sources))

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

def plan(bench):
    """Segments (code, test word, phi, skew), their lengths and their labels:
    ('probe', code) | ('antiphase', code) | ('fit', code) | ('null', code)
    | ('sweep', code). The probe segments come first, from the operating
    point, because a drain that has been driven leaves the bank's off bottom
    plates pumped for tens of ns."""
    codes = probe_codes()
    segments = [(code, 0, drives.OFF, 0.0) for code in (0, *codes, codes[-1])]
    labels = [("probe", code) for code in (0, *codes)] + [("antiphase", codes[-1])]
    lengths = [STEP] + [PROBE_STEP] * len(codes) + [STEP]

    drive = [("fit", code) for code in RING_CODES]
    drive += [("null", code) for code in NULL_TESTS]
    if bench == "agreement":
        drive += [("sweep", code) for code in SWEEP_CODES]
    # unit counts fall from one segment to the next, and at one count the
    # loaded segment comes before the null and the fit before the sweep
    order = {"fit": 0, "null": 1, "sweep": 2}
    drive.sort(key=lambda label: (-encoding.unit_count(label[1]), order[label[0]], -label[1]))
    for index, (kind, code) in enumerate(drive):
        segments.append((code, NULL_TESTS[code], 0.0, 0.0) if kind == "null" else (code, 0, None, 0.0))
        labels.append((kind, code))
        lengths.append(FIRST if index == 0 else NULL_STEP if kind == "null" else STEP)
    check_plan(labels)
    return segments, lengths, labels


def check_plan(labels):
    """Refuses a plan the fit can't use, before its transient: a null and a
    fit segment at the largest and smallest unit count, every other count
    of a fit or sweep between them, so that its source can be interpolated,
    and unit counts that never rise once the drives are on."""
    counts = {}
    for label in labels:
        if label[0] in ("fit", "null"):
            counts.setdefault(encoding.unit_count(label[1]), set()).add(label[0])
    lone = sorted(k for k, kinds in counts.items() if "fit" not in kinds)
    if lone:
        raise MeasureError(f"a null segment at {lone} units has no fit segment beside it")
    paired = sorted(k for k, kinds in counts.items() if kinds == {"fit", "null"})
    if len(paired) < 2:
        raise MeasureError(f"the fit needs a fit and a null segment at two unit counts, and has {paired}")
    for label in labels:
        if label[0] in ("fit", "sweep"):
            k = encoding.unit_count(label[1])
            if not paired[0] <= k <= paired[-1]:
                raise MeasureError(f"{label[0]} code {label[1]} turns on {k} units, outside"
                                   f" the paired counts {paired[0]} to {paired[-1]}")
    driven = [encoding.unit_count(label[1]) for label in labels
              if label[0] not in ("probe", "antiphase")]
    if any(later > earlier for earlier, later in zip(driven, driven[1:])):
        raise MeasureError("the unit count rises between two drive segments")


def segment_stops(lengths):
    return list(np.cumsum(lengths))

# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def read_segment(wave, stop):
    """Drain and pin-current phasors, output phasor, drain supply power and
    units on over the last PERIODS periods before `stop`."""
    start, stop = window(wave["time"], stop, PERIODS)
    time = wave["time"]
    reading = {"out": phasor(time, wave["v(out)"], start, stop),
               "supply": supply_power(wave, start, stop, "vdrain"),
               "units": units_on(wave, start, stop)[0]}
    for branch in "ab":
        reading[f"v_{branch}"] = phasor(time, wave[f"v(drain_{branch})"], start, stop)
        reading[f"i_{branch}"] = phasor(time, wave[f"i(vsense_{branch})"], start, stop)
    return reading


def rf_power(reading):
    return sum((reading[f"v_{b}"] * reading[f"i_{b}"].conjugate()).real for b in "ab") / 2


def vectors(reading):
    return (np.array([reading["v_a"], reading["v_b"]]),
            np.array([reading["i_a"], reading["i_b"]]))


def label_text(label):
    return f"{label[0]} {label[1]}"


def segment_code(label):
    return label[1]


def segment_test(label):
    return NULL_TESTS[label[1]] if label[0] == "null" else 0


def check_units(readings):
    """Units on in every segment, as measured, against the decoder's table."""
    wrong = []
    for label, reading in readings.items():
        expected = encoding.unit_count(segment_code(label))
        if reading["units"] != expected:
            wrong.append(f"{label_text(label)}: {reading['units']} units on, {expected} in the table")
    if wrong:
        raise MeasureError("the units on do not follow the unit table: " + "; ".join(wrong))

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def probe_fit(readings):
    """Idle admittance of each pin at words 16, the pins' coupling and both
    banks, from every probe segment: the pin currents out of the IP are
    -(Y_own + bank step of its word) v - Y_c v_other. Returns them and the
    fit's largest misfit in S."""
    segments = [(label, reading) for label, reading in readings.items()
                if label[0] in ("probe", "antiphase")]
    changes = [[outphasing.bit_changes(word) for word in encoding.code_words(label[1])[:2]]
               for label, _ in segments]
    used = {branch: [bit for bit in range(outphasing.BITS)
                     if any(pair[index][bit] for pair in changes)]
            for index, branch in enumerate("ab")}
    columns = 3 + len(used["a"]) + len(used["b"])
    rows, values, scales = [], [], []
    for (label, reading), pair in zip(segments, changes):
        voltage, current = vectors(reading)
        for index, branch in enumerate("ab"):
            row = np.zeros(columns, dtype=complex)
            row[index] = voltage[index]
            row[2] = voltage[1 - index]
            offset = 3 if branch == "a" else 3 + len(used["a"])
            for column, bit in enumerate(used[branch]):
                row[offset + column] = pair[index][bit] * voltage[index]
            rows.append(row)
            values.append(-current[index])
            scales.append(abs(voltage[index]))
    matrix, values = np.array(rows), np.array(values)
    if np.linalg.matrix_rank(matrix) < columns:
        raise MeasureError("the probe segments do not separate the pins' admittance and the bank bits")
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    misfit = float(np.max(np.abs(matrix @ solution - values) / np.array(scales)))

    banks = {}
    for branch in "ab":
        bits = [None] * outphasing.BITS
        offset = 3 if branch == "a" else 3 + len(used["a"])
        for column, bit in enumerate(used[branch]):
            bits[bit] = complex(solution[offset + column])
        banks[branch] = outphasing.Bank(bits)
    return complex(solution[0]), complex(solution[1]), complex(solution[2]), banks, misfit


def leads(label):
    """Drive leads of a segment in rad, as the drives take them."""
    phi = 0.0 if label[0] == "null" else None
    return tuple(math.radians(lead) for lead in drives.lead_angles(segment_code(label), phi, 0.0))


def source_terms(label, reading, banks, coupling, network):
    """(lead, v, rest) of each branch in one driven segment, with rest the
    current that the source gives besides its own admittance's."""
    word_a, word_b, _ = encoding.code_words(segment_code(label), segment_test(label))
    voltage = vectors(reading)[0]

    # the pins' currents are the model network's, so that the model gives
    # back the drains of every segment that it was fitted on
    current = network.matrices()[0] @ voltage
    terms = {}
    for index, (branch, word) in enumerate((("a", word_a), ("b", word_b))):
        rest = current[index] + banks[branch].step(word) * voltage[index] \
            + coupling * voltage[1 - index]
        terms[branch] = (leads(label)[index], voltage[index], rest)
    return terms


def fit(readings):
    """Model from the labelled segment readings, and the fit's own figures."""
    check_units(readings)
    _, _, coupling, banks, misfit = probe_fit(readings)
    network = outphasing.Network()

    driven = {}
    for label, reading in readings.items():
        if label[0] in ("fit", "null"):
            driven.setdefault(encoding.unit_count(label[1]), {})[label[0]] = (label, reading)

    sources = {"a": {}, "b": {}}
    supply, misfits = {}, {}
    for k, kinds in driven.items():
        if "null" in kinds:
            loaded, null = (source_terms(*kinds[kind], banks, coupling, network)
                            for kind in ("fit", "null"))
            pair, misfits[k] = outphasing.shared_sources(loaded, null)
            for branch in "ab":
                sources[branch][k] = pair[branch]
            supply[k] = outphasing.fit_supply(*[(kinds[kind][1]["supply"], rf_power(kinds[kind][1]))
                                                for kind in ("fit", "null")])
    paired = dict(supply)
    for k, kinds in driven.items():
        if "null" not in kinds:
            terms = source_terms(*kinds["fit"], banks, coupling, network)
            admittance = outphasing.interpolate({count: sources["a"][count].admittance
                                                 for count in paired}, k)
            for branch in "ab":
                sources[branch][k] = outphasing.source_from_one(terms[branch], admittance)
            offset = outphasing.interpolate({count: paired[count][0] for count in paired}, k)
            reading = kinds["fit"][1]
            supply[k] = (offset, (reading["supply"] - offset) / rf_power(reading))

    model = outphasing.Model(outphasing.Branch(sources["a"], banks["a"]),
                             outphasing.Branch(sources["b"], banks["b"]), supply, coupling, network)
    figures = {"probe_misfit_us": 1e6 * misfit}
    for k, value in misfits.items():
        figures[f"null_misfit_k{k}_pct"] = 100 * value
    return model, figures


def model_drains(model, label):
    """Drains and output that the model gives for a segment's drives and words."""
    word_a, word_b, k = encoding.code_words(segment_code(label), segment_test(label))
    return model.solve(*leads(label), word_a, word_b, k)

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def source_figures(model, readings):
    """Each source, its mismatch at each unit count, the bank bits and the
    network's check."""
    figures = {}
    for k in sorted(model.a.sources):
        for name in "ab":
            source = getattr(model, name).sources[k]
            figures[f"source_resistance_{name}_k{k}_ohm"] = source.resistance
            figures[f"source_capacitance_{name}_k{k}_ff"] = 1e15 * source.admittance.imag / outphasing.OMEGA0
        ratio = model.a.sources[k].norton / model.b.sources[k].norton
        figures[f"gain_error_k{k}_pct"] = 100 * (abs(ratio) - 1)
        figures[f"skew_k{k}_deg"] = math.degrees(cmath.phase(ratio))
    for k, (offset, slope) in sorted(model.supply.items()):
        figures[f"supply_offset_k{k}_mw"] = 1e3 * offset
        figures[f"supply_slope_k{k}"] = slope
    figures["coupling_ms"] = 1e3 * abs(model.coupling)
    for name in "ab":
        for bit, admittance in enumerate(getattr(model, name).bank.bits):
            if admittance is not None:
                figures[f"bank_{name}_bit{bit}_ff"] = 1e15 * admittance.imag / outphasing.OMEGA0
                figures[f"bank_{name}_bit{bit}_us"] = 1e6 * admittance.real

    # the bench network of the model against the pins' measured currents
    admittance, _ = model.network.matrices()
    errors = []
    for label, reading in readings.items():
        if label[0] not in ("probe", "antiphase"):
            voltage, current = vectors(reading)
            errors.append(np.max(np.abs(admittance @ voltage - current) / np.abs(current)))
    figures["network_error_pct"] = 100 * max(errors)
    return figures


def ring_figures(model, readings):
    """EVM and efficiency of bare 16-QAM through the model, the AM-PM
    spread, and the rings as the transistors gave them."""
    symbols = outphasing.qam16()
    figures = {"evm_pct": 100 * model.evm(symbols),
               "average_efficiency_pct": 100 * model.average_efficiency(symbols),
               "average_power_efficiency_pct": 100 * model.power_efficiency(symbols),
               "am_pm_spread_deg": math.degrees(model.am_pm_spread(AM_PM_LOW))}
    measured = {}
    for code in sorted(set(outphasing.symbol_codes(symbols))):
        reading = readings[("fit", int(code))]
        measured[int(code)] = reading["out"]
        point = model.point(int(code))
        figures[f"ring_{code}_units"] = point["units"]
        figures[f"ring_{code}_error_db"] = ratio_db(abs(point["output"]), abs(reading["out"]))
        figures[f"am_pm_{code}_deg"] = math.degrees(model.am_pm([code])[0])
        figures[f"measured_am_pm_{code}_deg"] = math.degrees(
            cmath.phase(reading["out"] / readings[("fit", encoding.FULL_SCALE)]["out"]))
        figures[f"measured_level_{code}_db"] = ratio_db(
            abs(reading["out"]) / abs(readings[("fit", encoding.FULL_SCALE)]["out"]),
            code / encoding.FULL_SCALE)
    figures["measured_evm_pct"] = 100 * outphasing.symbol_evm(symbols, measured)
    return figures


def agreement_figures(model, readings):
    """Model against the transistors' code sweep, in dB of output amplitude."""
    figures, errors = {}, []
    reference = readings[("fit", encoding.FULL_SCALE)]["out"]
    model_reference = model.point(encoding.FULL_SCALE)["output"]
    for label, reading in readings.items():
        if label[0] != "sweep":
            continue
        code = label[1]
        point = model.point(code)
        measured = abs(reading["out"])
        error = ratio_db(abs(point["output"]), measured)
        errors.append(abs(error))
        figures[f"units_{code}"] = reading["units"]
        figures[f"pout_{code}_dbm"] = power_dbm(measured)
        figures[f"model_pout_{code}_dbm"] = power_dbm(abs(point["output"]))
        figures[f"drain_efficiency_{code}_pct"] = 100 * measured**2 / (2 * R_OUT) / reading["supply"]
        figures[f"model_drain_efficiency_{code}_pct"] = 100 * point["efficiency"]
        figures[f"error_{code}_db"] = error
        figures[f"phase_error_{code}_deg"] = math.degrees(cmath.phase(
            (point["output"] / model_reference) / (reading["out"] / reference)))
    if len(errors) < 9:
        raise MeasureError(f"only {len(errors)} codes in the sweep")
    figures["max_error_db"] = max(errors)
    figures["max_phase_error_deg"] = max(abs(value) for name, value in figures.items()
                                         if name.startswith("phase_error_"))
    return figures

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(folder, bench, steps="model"):
    segments, lengths, labels = plan(bench)
    stops = segment_stops(lengths)
    antiphase = next(index for index, label in enumerate(labels) if label[0] == "antiphase")
    extra = probe_text(stops[antiphase - 1], stops[antiphase], stops[antiphase])
    wave, cpu = testpin.simulate(folder, bench, segments, stops[-1], steps, vectors=VECTORS,
                                 lengths=lengths, extra=extra, sensed=True)
    readings = {label: read_segment(wave, stop) for label, stop in zip(labels, stops)}
    model, figures = fit(readings)
    outphasing.save(model, folder / f"{bench}_parameters.json")
    model = outphasing.load(folder / f"{bench}_parameters.json")

    figures.update(source_figures(model, readings))
    for label, reading in readings.items():
        if label[0] in ("fit", "null"):
            drains = model_drains(model, label)[0]
            figures[f"{label[0]}_{label[1]}_drain_error_pct"] = 100 * float(np.max(
                np.abs(drains - vectors(reading)[0]) / np.abs(vectors(reading)[0])))
    if bench == "model":
        figures.update(ring_figures(model, readings))
    else:
        figures.update(agreement_figures(model, readings))
    figures["cpu_s_per_period"] = cpu / (stops[-1] / drives.PERIOD)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters and figures of one corner")
    parser.add_argument("bench", choices=("model", "agreement"))
    args = parser.parse_args(argv)
    return testpin.run_command("model_bench.py", lambda folder: run(folder, args.bench),
                               (outphasing.ModelError,))


if __name__ == "__main__":
    sys.exit(main())
