#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  model parameters from the transistors, and its figures
# ----------------------------------------------------------------------------
"""Usage: model_bench.py {model|agreement}. One transient of the whole IP
gives the model its parameters. Segments with the drives held low and a
small f0 probe current on both drains read the pins' admittance at the
words that the decoder sets for each bank step d, and a peak segment
(code 255) and a null segment (code 0, normal mode) fit each branch's
source, R_S and AM-PM angle and the drain supply. The agreement bench also
sweeps the code on the transistors in the same transient."""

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
FIRST       = 30e-9        # enables, gate settling and the peak window
STEP        = 20e-9        # every later segment: the drains ring with Q near 16
PROBE_AMPS  = 1e-3
SWEEP_CODES = (224, 192, 160, 128, 96, 64, 48, 32)
VECTORS     = ["v(out)", "v(drain_a)", "v(drain_b)", "i(vsense_a)", "i(vsense_b)",
               "v(vdrain)", "i(vsupply_vdrain)", "v(vdd)", *UNIT_BITS]


def code_of_step(d):
    """Lowest code whose bank step is d."""
    for code in range(encoding.CODES):
        if encoding.step(encoding.angle(code)) == d:
            return code
    raise MeasureError(f"no code has bank step {d}")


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
    """Segments, their lengths and their labels: ('probe', d) | 'antiphase'
    | 'peak' | code | 'null'. The probe segments come first, from the
    operating point, because a drain that has been driven leaves the bank's
    off bottom plates pumped for tens of ns."""
    if bench == "agreement":
        steps = range(encoding.STEPS + 1)
    else:
        steps = sorted({0, *(encoding.step(encoding.angle(int(code)))
                             for code in set(outphasing.symbol_codes(outphasing.qam16())))})
    segments = [(0, 0, drives.OFF, 0.0)] * 2
    labels = [("probe", 0), "antiphase"]
    for d in steps[1:]:
        segments.append((code_of_step(d), 0, drives.OFF, 0.0))
        labels.append(("probe", d))

    segments.append((255, 0, None, 0.0))
    labels.append("peak")
    if bench == "agreement":
        segments += [(code, 0, None, 0.0) for code in SWEEP_CODES]
        labels += list(SWEEP_CODES)
    segments.append((0, 0, None, 0.0))
    labels.append("null")
    lengths = [FIRST if label == "peak" else STEP for label in labels]
    return segments, lengths, labels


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


def idle_admittance(common, antiphase):
    """2 x 2 admittance into the idle IP at words 16, from the probe in
    phase and in antiphase: the pin currents out of the IP are -Y v."""
    voltages = np.column_stack([vectors(common)[0], vectors(antiphase)[0]])
    currents = np.column_stack([vectors(common)[1], vectors(antiphase)[1]])
    if abs(np.linalg.det(voltages)) < 1e-9 * np.abs(voltages).max() ** 2:
        raise MeasureError("the two probe patterns do not separate the pins")
    return -currents @ np.linalg.inv(voltages)


def label_text(label):
    return f"{label[0]} {label[1]}" if isinstance(label, tuple) else str(label)


def one_unit_count(units, source):
    """The one unit count of labelled segments; `units` maps label to units
    on. The model holds one source and one idle admittance a branch."""
    segments = {}
    for label, count in units.items():
        if not isinstance(label, int):
            segments.setdefault(count, []).append(label_text(label))
    if len(segments) != 1:
        listing = "; ".join(f"{count} units in {', '.join(names)}"
                            for count, names in sorted(segments.items()))
        raise MeasureError(f"the fit needs one unit count over its segments, and {source} {listing}")
    return next(iter(segments))


def fitted_units(readings):
    """Units on in every segment that the fit reads, as measured."""
    return one_unit_count({label: reading["units"] for label, reading in readings.items()},
                          "they ran")


def planned_units(segments, labels):
    """Units that the decoder will put on in each segment that the fit
    reads, from the unit table, so a plan the model can't fit fails before
    its transient is spent."""
    return one_unit_count({label: encoding.unit_count(code) for (code, *_), label in zip(segments, labels)},
                          "the plan runs")


def fit(readings):
    """Model from the labelled segment readings."""
    fitted_units(readings)
    idle = idle_admittance(readings[("probe", 0)], readings["antiphase"])
    coupling = (idle[0, 1] + idle[1, 0]) / 2

    peak, null = readings["peak"], readings["null"]
    leads = {name: tuple(math.radians(lead) for lead in drives.lead_angles(code, None, 0.0))
             for name, code in (("peak", encoding.FULL_SCALE), ("null", 0))}
    branches = {}
    for index, branch in enumerate("ab"):
        segments = [(reading[f"v_{branch}"], (reading[f"i_{branch}"] / reading[f"v_{branch}"]).real,
                     leads[name][index]) for name, reading in (("peak", peak), ("null", null))]
        source, resistance, turn = outphasing.fit_source(*segments)

        # the bank's step is what the idle pin admittance gains over words 16
        sign = 1 if branch == "a" else -1
        steps = {}
        for label, reading in readings.items():
            if isinstance(label, tuple) and label[0] == "probe":
                voltage, current = vectors(reading)
                steps[sign * label[1]] = (-current[index] - idle[index] @ voltage) / voltage[index]
        branches[branch] = outphasing.Branch(source, resistance, steps, turn)

    offset, efficiency = outphasing.fit_supply((peak["supply"], rf_power(peak)),
                                               (null["supply"], rf_power(null)))
    model = outphasing.Model(branches["a"], branches["b"], offset, efficiency, coupling)
    return outphasing.refine(model, [(*leads[name], share, vectors(reading)[0])
                                     for name, reading, share in (("peak", peak, 0.0),
                                                                  ("null", null, 1.0))])


def source_figures(model, readings):
    """Branch sources, mismatch and the supply fit."""
    figures = {}
    for name, branch in (("a", model.a), ("b", model.b)):
        figures[f"source_{name}_v"] = abs(branch.source)
        figures[f"source_resistance_{name}_ohm"] = branch.resistance
    ratio = model.a.source / model.b.source
    figures["gain_error_pct"] = 100 * (abs(ratio) - 1)
    figures["skew_deg"] = math.degrees(cmath.phase(ratio))
    figures["am_pm_deg"] = math.degrees((model.a.turn + model.b.turn) / 2)
    figures["coupling_ms"] = 1e3 * abs(model.coupling)
    figures["supply_offset_mw"] = 1e3 * model.supply_offset
    figures["supply_efficiency_pct"] = 100 * model.supply_efficiency
    full = abs(readings["peak"]["out"])
    figures["null_residual_dbc"] = ratio_db(abs(readings["null"]["out"]), full)
    figures["model_null_residual_dbc"] = ratio_db(abs(model.point(0)["output"]),
                                                  abs(model.point(255)["output"]))
    return figures


def agreement_figures(model, readings):
    """Model against the transistors' code sweep, in dB of output amplitude."""
    figures, errors = {}, []
    for label, reading in readings.items():
        if label != "peak" and not isinstance(label, int):
            continue
        code = encoding.FULL_SCALE if label == "peak" else label
        point = model.point(code)
        measured = abs(reading["out"])
        error = ratio_db(abs(point["output"]), measured)
        errors.append(error)
        figures[f"pout_{code}_dbm"] = power_dbm(measured)
        figures[f"model_pout_{code}_dbm"] = power_dbm(abs(point["output"]))
        figures[f"drain_efficiency_{code}_pct"] = 100 * measured**2 / (2 * R_OUT) / reading["supply"]
        figures[f"model_drain_efficiency_{code}_pct"] = 100 * point["efficiency"]
        figures[f"error_{code}_db"] = error
        figures[f"phase_error_{code}_deg"] = math.degrees(cmath.phase(point["output"] / reading["out"]))
    if len(errors) < 9:
        raise MeasureError(f"only {len(errors)} codes in the sweep")
    figures["max_error_db"] = max(abs(error) for error in errors)
    reference = figures[f"phase_error_{encoding.FULL_SCALE}_deg"]
    figures["max_phase_error_deg"] = max(abs(math.remainder(value - reference, 360))
                                         for name, value in figures.items()
                                         if name.startswith("phase_error_"))
    for (sign, name) in ((1, "a"), (-1, "b")):
        branch = getattr(model, name)
        for d in range(1, encoding.STEPS + 1):
            step = branch.steps[sign * d]
            figures[f"step_{name}_{d}_ff"] = 1e15 * step.imag / outphasing.OMEGA0
            figures[f"step_{name}_{d}_us"] = 1e6 * step.real
    return figures

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(folder, bench, steps="relaxed"):
    segments, lengths, labels = plan(bench)
    planned_units(segments, labels)
    stops = segment_stops(lengths)
    antiphase = labels.index("antiphase")
    extra = probe_text(stops[antiphase - 1], stops[antiphase], stops[labels.index("peak") - 1])
    wave, cpu = testpin.simulate(folder, bench, segments, stops[-1], steps, vectors=VECTORS,
                                 lengths=lengths, extra=extra, sensed=True)
    readings = {label: read_segment(wave, stop) for label, stop in zip(labels, stops)}
    model = fit(readings)
    outphasing.save(model, folder / f"{bench}_parameters.json")
    model = outphasing.load(folder / f"{bench}_parameters.json")

    figures = source_figures(model, readings)
    if bench == "model":
        figures["evm_pct"] = 100 * model.evm()
        figures["average_efficiency_pct"] = 100 * model.average_efficiency()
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
