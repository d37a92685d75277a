#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# readings.py  review runs: long peak, branch alone, null pair
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import numpy as np                                           # noqa: E402

import drives                                                # noqa: E402
import figures as whole_ip                                   # noqa: E402
import testpin                                               # noqa: E402
from measure import (PERIOD, R_OUT, MeasureError, mean,      # noqa: E402
                     phasor, power_dbm, ratio_db, window)
from testpin import pin_reading                              # noqa: E402

ROOT = HERE.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TRIAL       = testpin.TRIAL
NULL_TRIAL  = 80e-9
PERIODS     = testpin.PERIODS
VECTORS     = ["v(out)", "v(test_pin)", "v(drain_a)", "v(drain_b)"]
BRANCHES    = {"a": 2, "b": 3}

# long peak windows and the branch-A-alone stress run
LONG_STOPS_NS  = (30, 50, 150)
LONG_VECTORS   = whole_ip.vectors(["v(out)"], whole_ip.SUPPLY, whole_ip.GATES, ["v(xip.vswing)"])
BRANCH_SEGMENT = 60e-9
STRESS_VECTORS = whole_ip.vectors(["v(out)"], whole_ip.STRESS)

# known mismatch of the null-pair sample
PLANTED_SKEW_DEG = 1.5
PLANTED_SHUNT    = 2000.0
OFFSET_DEG       = 2.5


# ----------------------------------------------------------------------------
# One transient
# ----------------------------------------------------------------------------

def simulate(folder, name, segment, stop, params, steps="tight", vdrive=drives.VDRIVE):
    return testpin.simulate(folder, name, segment, stop, steps, params, vdrive, VECTORS)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def fundamentals(wave, stop):
    """Peak phasors of both drains and the output over the last PERIODS."""
    start, stop = window(wave["time"], stop, PERIODS)
    return {node: phasor(wave["time"], wave[f"v({node})"], start, stop)
            for node in ("drain_a", "drain_b", "out")}


def recover(residual_plus, residual_minus, offset_deg):
    """Skew in degrees and gain error (magnitude) from the residuals with
    skews of +offset_deg and -offset_deg added to drive B.

    Each residual r is taken over the full-scale output, which for equal
    branch amplitudes gives (2 r)^2 = eps^2 + (delta +- D)^2, angles in
    radians."""
    if offset_deg <= 0:
        raise MeasureError("the skew offset must be positive")
    if residual_plus <= 0 or residual_minus <= 0:
        raise MeasureError("a residual is not positive")
    offset = math.radians(offset_deg)
    plus = (2 * residual_plus) ** 2
    minus = (2 * residual_minus) ** 2
    delta = (plus - minus) / (4 * offset)
    squared = (plus + minus) / 2 - delta**2 - offset**2
    if squared < 0:
        raise MeasureError("the residual pair is smaller than its skew offset allows")
    return math.degrees(delta), math.sqrt(squared)


def recover_scaled(residual_plus, residual_minus, residual_zero, offset_deg):
    """Scale k, skew in degrees and gain error (magnitude) from the pair
    and a third residual with no skew added, for r^2 = k^2 (eps^2 +
    (delta + s D)^2) with s = 1, -1 and 0."""
    if offset_deg <= 0:
        raise MeasureError("the skew offset must be positive")
    if min(residual_plus, residual_minus, residual_zero) <= 0:
        raise MeasureError("a residual is not positive")
    offset = math.radians(offset_deg)
    plus, minus, zero = residual_plus**2, residual_minus**2, residual_zero**2
    scale_squared = (plus + minus - 2 * zero) / (2 * offset**2)
    if scale_squared <= 0:
        raise MeasureError("the residuals do not grow with the skew offset")
    delta = (plus - minus) / (4 * scale_squared * offset)
    squared = zero / scale_squared - delta**2
    if squared < 0:
        raise MeasureError("the residual with no offset is smaller than its skew allows")
    return math.sqrt(scale_squared), math.degrees(delta), math.sqrt(squared)


def since(wave, t_start):
    """The waveform from t_start on."""
    inside = wave["time"] >= t_start
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the transient ends before the segment")
    return {name: values[inside] for name, values in wave.items()}


def long_peak_figures(wave):
    """Output, drain efficiency, gate offset and vswing over the windows
    ending at LONG_STOPS_NS."""
    figures = {}
    for stop_ns in LONG_STOPS_NS:
        start, stop = window(wave["time"], stop_ns * 1e-9, PERIODS)
        output = abs(phasor(wave["time"], wave["v(out)"], start, stop))
        p_drain = whole_ip.supply_power(wave, start, stop, "vdrain")
        figures[f"pout_{stop_ns}ns_dbm"] = power_dbm(output)
        figures[f"drain_efficiency_{stop_ns}ns_pct"] = 100 * output**2 / (2 * R_OUT) / p_drain
        figures[f"gate_offset_{stop_ns}ns_mv"] = 1e3 * whole_ip.gate_offset(wave, start, stop)
        figures[f"vswing_{stop_ns}ns_v"] = mean(wave["time"], wave["v(xip.vswing)"], start, stop)
    return figures


def branch_stress_figures(wave):
    """Stress over the whole run and over branch A alone, and both drains'
    fundamentals at its end."""
    figures = whole_ip.stress(wave)
    alone = whole_ip.stress(since(wave, BRANCH_SEGMENT))
    figures.update({f"alone_{name}": value for name, value in alone.items()})
    start, stop = window(wave["time"], 2 * BRANCH_SEGMENT, PERIODS)
    for branch in "ab":
        figures[f"drain_{branch}_fundamental_v"] = abs(
            phasor(wave["time"], wave[f"v(drain_{branch})"], start, stop))
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def long_peak(folder, steps="relaxed"):
    """Code 255 held to the last window's end."""
    stop = LONG_STOPS_NS[-1] * 1e-9
    wave, cpu = testpin.simulate(folder, "long_peak", (255, 0, None, 0.0), stop, steps,
                                 vectors=LONG_VECTORS)
    figures = long_peak_figures(wave)
    figures["cpu_s_per_period"] = cpu / (stop / PERIOD)
    return figures


def branch_stress(folder, steps="relaxed"):
    """Code 255, then branch A alone (test word 10), BRANCH_SEGMENT each."""
    stop = 2 * BRANCH_SEGMENT
    wave, cpu = testpin.simulate(folder, "branch_stress", [(255, 0, None, 0.0), (0, 2, 0.0, 0.0)],
                                 stop, steps, vectors=STRESS_VECTORS)
    figures = branch_stress_figures(wave)
    figures["cpu_s_per_period"] = cpu / (stop / PERIOD)
    return figures


def branch_alone(folder, qchoke_a, qchoke_b, steps="tight"):
    """Each branch alone (test words 10 and 11), RF on and off."""
    params = {"qchoke_a": qchoke_a, "qchoke_b": qchoke_b}
    figures, cpu = {}, 0.0
    for branch, test in BRANCHES.items():
        segment = (0, test, 0.0, 0.0)
        off_wave, seconds = simulate(folder, f"{branch}_alone_off", segment, TRIAL, params,
                                     steps, vdrive=0.0)
        cpu += seconds
        on_wave, seconds = simulate(folder, f"{branch}_alone_on", segment, TRIAL, params, steps)
        cpu += seconds

        off, _ = pin_reading(off_wave, TRIAL)
        on, slope = pin_reading(on_wave, TRIAL)
        phasors = fundamentals(on_wave, TRIAL)
        for node in ("drain_a", "drain_b", "out"):
            figures[f"{branch}_alone_{node}_v"] = abs(phasors[node])
        figures[f"{branch}_alone_pout_dbm"] = power_dbm(abs(phasors["out"]))
        figures[f"{branch}_alone_pin_mv"] = 1e3 * (on - off)
        figures[f"{branch}_alone_pin_slope_mv_per_ns"] = slope * 1e-6
        figures[f"{branch}_alone_pin_off_v"] = off

    figures["pin_b_over_a_pct"] = 100 * (figures["b_alone_pin_mv"] / figures["a_alone_pin_mv"] - 1)
    figures["out_b_over_a_pct"] = 100 * (figures["b_alone_out_v"] / figures["a_alone_out_v"] - 1)
    figures["cpu_s_per_period"] = cpu / (2 * len(BRANCHES) * TRIAL / PERIOD)
    return figures


def null_pair(folder, skew_deg=PLANTED_SKEW_DEG, shunt=PLANTED_SHUNT, offset_deg=OFFSET_DEG,
              steps="tight"):
    """Null readings of one sample with modulator skews of +D and -D, and
    with none. The shunt alone, with no skew, gives the planted gain error
    as 2 r."""
    params = {"rshunt_b": shunt}
    trials = {"reference": ((255, 0, None, 0.0), drives.VDRIVE),
              "rf_off":    ((255, 1, 0.0, 0.0), 0.0),
              "shunt":     ((255, 1, 0.0, 0.0), drives.VDRIVE),
              "sample":    ((255, 1, 0.0, skew_deg), drives.VDRIVE),
              "plus":      ((255, 1, 0.0, skew_deg + offset_deg), drives.VDRIVE),
              "minus":     ((255, 1, 0.0, skew_deg - offset_deg), drives.VDRIVE)}
    waves, cpu = {}, 0.0
    for label, (segment, vdrive) in trials.items():
        waves[label], seconds = simulate(folder, f"null_{label}", segment, NULL_TRIAL, params,
                                         steps, vdrive=vdrive)
        cpu += seconds

    full = abs(fundamentals(waves["reference"], NULL_TRIAL)["out"])
    if full <= 0:
        raise MeasureError("the full-scale output is zero")
    off, _ = pin_reading(waves["rf_off"], NULL_TRIAL)
    figures, residuals = {}, {}
    for label in ("shunt", "sample", "plus", "minus"):
        residuals[label] = abs(fundamentals(waves[label], NULL_TRIAL)["out"]) / full
        pin, slope = pin_reading(waves[label], NULL_TRIAL)
        figures[f"residual_{label}_dbc"] = ratio_db(residuals[label], 1.0)
        figures[f"pin_{label}_mv"] = 1e3 * (pin - off)
        figures[f"pin_slope_{label}_mv_per_ns"] = slope * 1e-6

    delta, gain = recover(residuals["plus"], residuals["minus"], offset_deg)
    scale, scaled_delta, scaled_gain = recover_scaled(residuals["plus"], residuals["minus"],
                                                      residuals["sample"], offset_deg)
    figures.update({
        "pin_off_v":                off,
        "offset_deg":               offset_deg,
        "shunt_ohm":                shunt,
        "skew_planted_deg":         skew_deg,
        "skew_recovered_deg":       delta,
        "gain_error_planted_pct":   100 * 2 * residuals["shunt"],
        "gain_error_recovered_pct": 100 * gain,
        "scale_per_rad":            scale,
        "skew_scaled_deg":          scaled_delta,
        "gain_error_scaled_pct":    100 * scaled_gain,
        "cpu_s_per_period":         cpu / (len(trials) * NULL_TRIAL / PERIOD),
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="branch-alone and null-pair readings")
    parser.add_argument("run", choices=("long_peak", "branch_stress", "branch", "null_pair"))
    parser.add_argument("--qchoke-a", type=float, default=20.0)
    parser.add_argument("--qchoke-b", type=float, default=20.0)
    parser.add_argument("--steps", choices=sorted(testpin.STEPS), default="tight")
    args = parser.parse_args(argv)

    def measure(folder):
        if args.run == "long_peak":
            return long_peak(folder)
        if args.run == "branch_stress":
            return branch_stress(folder)
        if args.run == "branch":
            return branch_alone(folder, args.qchoke_a, args.qchoke_b, args.steps)
        return null_pair(folder, steps=args.steps)

    return testpin.run_command("readings.py", measure)


if __name__ == "__main__":
    sys.exit(main())
