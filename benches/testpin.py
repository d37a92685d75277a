#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# testpin.py  test-pin separation of -30 and -40 dBc residuals
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import drives                                                # noqa: E402
from measure import (MeasureError, mean, phasor,             # noqa: E402
                     print_figures, ratio_db, read_wrdata, transient_cpu_seconds,
                     window)

ROOT = HERE.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TRIAL          = 40e-9
REFERENCE      = 30e-9
PERIODS        = 10
READ_TIME      = 2e-9
SLOPE_TIME     = 5e-9
TOLERANCE_DB   = 0.3
LOCAL_DB       = 6.0
TRIES          = 5
TARGETS_DBC    = (-30.0, -40.0)
SKEW_START_DEG = 3.62
SHUNT_START    = 1000.0
MIXED_DEG      = 45.0
CASES          = ("skew+", "skew-", "gain", "mixed")

DETECTOR = "v(xip.xdetector.{})"
TAP      = DETECTOR.format("tap")
GATES    = {"low": DETECTOR.format("gate_low"), "high": DETECTOR.format("gate_high")}
VECTORS  = ["v(out)", "v(test_pin)", TAP, *GATES.values()]

# drain spectra for the detector's mismatch bench (--spectra): DC and the
# first HARMONICS harmonics of each drain over the trial's last PERIODS
DRAINS    = {"drain_a": "v(drain_a)", "drain_b": "v(drain_b)"}
HARMONICS = 5

# Trials run tight (trtol 1, 5 ps step). The relaxed pair moved the pin shift
# at tt by about 10 mV, because the null-mode drains ring with a loaded Q
# near 16 and the 2f0 at the tap sets the detector's offset.
STEPS = {
    "relaxed": ("set xtrtol=7", "0 20p"),
    "model":   ("set xtrtol=15", "0 20p"),
    "tight":   ("", ""),
}


class TrialError(Exception):
    """A trial that ran no simulation or gave no figure."""


# ----------------------------------------------------------------------------
# Residual causes
# ----------------------------------------------------------------------------

def cause(kind, scale, calibration, angle_deg=MIXED_DEG):
    """Skew of drive B in degrees and shunt conductance on drain B in S.

    `calibration` holds the skew and the conductance that each gave -30 dBc
    alone. The mixed case splits the residual between them at `angle_deg`
    from the skew axis, since a skew and a gain error sit in quadrature."""
    if scale < 0 or not math.isfinite(scale):
        raise TrialError(f"scale {scale} is not a finite positive number")
    skew, conductance = calibration["skew"], calibration["conductance"]
    if kind == "skew+":
        return skew * scale, 0.0
    if kind == "skew-":
        return -skew * scale, 0.0
    if kind == "gain":
        return 0.0, conductance * scale
    if kind == "mixed":
        angle = math.radians(angle_deg)
        return skew * scale * math.cos(angle), conductance * scale * math.sin(angle)
    raise TrialError(f"unknown residual case {kind!r}")


def shunt_ohms(conductance):
    return 1.0 / conductance if conductance > 0 else 1e12


def next_scale(scale, residual_dbc, target_dbc):
    """The residual grows in proportion to its cause, so one scaled retry
    normally lands within tolerance."""
    return scale * 10 ** ((target_dbc - residual_dbc) / 20)


def solve_scale(points, target_dbc):
    """Scale of the cause that puts the residual at target_dbc.

    Each point is (scale, residual phasor over the full-scale output). The
    nominal core leaves a residual of its own, so the phasor is fitted as
    k * scale + n by least squares over the points within LOCAL_DB of the
    target, and the root of |k * scale + n| = target nearest the last scale
    is taken. With fewer than two such scales, or no positive root, the last
    scale is corrected in proportion."""
    if not points:
        raise TrialError("no trial to scale from")
    last_scale, last_phasor = points[-1]
    proportional = next_scale(last_scale, 20 * math.log10(abs(last_phasor)), target_dbc)
    local = [(scale, value) for scale, value in points
             if abs(20 * math.log10(abs(value)) - target_dbc) <= LOCAL_DB]
    scales = np.array([point[0] for point in local], dtype=float)
    phasors = np.array([point[1] for point in local], dtype=complex)
    spread = np.sum((scales - scales.mean()) ** 2) if local else 0.0
    if len(local) < 2 or spread == 0:
        return proportional
    slope = np.sum((scales - scales.mean()) * (phasors - phasors.mean())) / spread
    offset = phasors.mean() - slope * scales.mean()
    target = 10 ** (target_dbc / 20)
    a = abs(slope) ** 2
    b = 2 * (slope * np.conj(offset)).real
    c = abs(offset) ** 2 - target ** 2
    discriminant = b * b - 4 * a * c
    if a == 0 or discriminant < 0:
        return proportional
    roots = [(-b + sign * math.sqrt(discriminant)) / (2 * a) for sign in (1, -1)]
    roots = [root for root in roots if root > 0]
    if not roots:
        return proportional
    return float(min(roots, key=lambda root: abs(root - last_scale)))


# ----------------------------------------------------------------------------
# One transient
# ----------------------------------------------------------------------------

def network_text(params):
    """benches/network.sp with some of its .param lines replaced."""
    text = (ROOT / "benches" / "network.sp").read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name:<9} = {value:.6g}",
                              text, flags=re.M)
        if count != 1:
            raise TrialError(f"network.sp has no single .param {name}")
    return text


# 0 V sources between the IP's drain pins and the drain nodes read the
# current out of each pin
SENSED_PINS = """
vsense_a pin_a drain_a 0
vsense_b pin_b drain_b 0
"""


def sensed_fixture(fixture):
    """The fixture with the IP's drains on pin_a and pin_b."""
    line = "xip rf_a rf_b drain_a drain_b"
    if fixture.count(line) != 1:
        raise TrialError("fixture.sp has no single IP instance to sense")
    return fixture.replace(line, "xip rf_a rf_b pin_a pin_b") + SENSED_PINS


def deck_text(name, stop, steps, params=None, vectors=VECTORS, extra="", sensed=False):
    option, limit = STEPS[steps]
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    fixture = fixture.replace(".include $ROOT/benches/network.sp", network_text(params or {}))
    fixture = fixture.replace("$ROOT", str(ROOT))
    if sensed:
        fixture = sensed_fixture(fixture)
    saved = " ".join(vectors)
    return f"""* testpin trial {name}
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
{fixture}
{extra}
.include {name}.inc
{transient_control(name, saved, f"tran 5p {stop:.6e} {limit}", option)}"""


def transient_control(name, saved, tran, option=""):
    """The deck's tail: saves, one transient and its columns in NAME.dat."""
    return f""".save {saved}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
{option}
{tran}
rusage trantime
wrdata {name}.dat {saved}
.endc
.end
"""


def cpu_seconds(log):
    try:
        return transient_cpu_seconds(log)
    except MeasureError as error:
        raise TrialError(f"trial log: {error}") from error


def simulate(folder, name, segment, stop, steps, params=None, vdrive=drives.VDRIVE,
             vectors=VECTORS, lengths=None, extra="", sensed=False):
    """One transient of `segment`, or of a list of segments, to `stop`.
    The segments are equal unless their `lengths` are given."""
    segments = segment if isinstance(segment, list) else [segment]
    if lengths is not None and abs(sum(lengths) - stop) > 1e-15:
        raise TrialError(f"segment lengths add up to {sum(lengths):g} s, not {stop:g} s")
    drives.write("testpin", segments, folder / f"{name}.inc", vdrive=vdrive,
                 segment=lengths if lengths is not None else stop / len(segments))
    return run_deck(folder, name, deck_text(name, stop, steps, params, vectors, extra, sensed),
                    vectors)


def run_deck(folder, name, text, vectors):
    """Writes NAME.sp in `folder` and runs it; returns its columns and the
    transient's CPU seconds."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout, re.I | re.M):
        raise TrialError(f"ngspice failed in {name}, see {name}.log")
    wave = read_wrdata(folder / f"{name}.dat", vectors)
    return wave, cpu_seconds(log)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def pin_reading(wave, stop):
    """Mean pin level over the last READ_TIME and its slope over the last
    SLOPE_TIME, in V and V/s."""
    time, pin = wave["time"], wave["v(test_pin)"]
    if time[0] > stop - SLOPE_TIME or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("the pin trace does not cover its reading window")
    level = mean(time, pin, stop - READ_TIME, stop)
    tail = time >= stop - SLOPE_TIME
    if np.count_nonzero(tail) < 3:
        raise MeasureError("too few pin samples for a slope")
    slope = np.polyfit(time[tail], pin[tail], 1)[0]
    return level, slope


def residual_phasor(wave, stop, full):
    """Output fundamental over the full-scale output, as a complex ratio."""
    if full <= 0:
        raise MeasureError("the full-scale output is zero")
    start, stop = window(wave["time"], stop, PERIODS)
    return phasor(wave["time"], wave["v(out)"], start, stop) / full


def residual_dbc(wave, stop, full):
    return ratio_db(abs(residual_phasor(wave, stop, full)), 1.0)


def second_harmonics(wave, stop):
    """2f0 amplitudes at the tap and at each follower gate, in V."""
    start, stop = window(wave["time"], stop, PERIODS)
    nodes = {"tap": TAP, **{f"gate_{side}": vector for side, vector in GATES.items()}}
    return {label: abs(phasor(wave["time"], wave[vector], start, stop, harmonic=2))
            for label, vector in nodes.items()}


def drain_spectrum(wave, stop):
    """DC and harmonics 1 to HARMONICS of each drain over the last PERIODS,
    as [level in V, [amplitude in V, phase in deg] for each harmonic], the
    phase that of cos(n w t) at t = 0."""
    start, stop = window(wave["time"], stop, PERIODS)
    spectrum = {}
    for label, vector in DRAINS.items():
        time, values = wave["time"], wave[vector]
        tones = [phasor(time, values, start, stop, harmonic=n)
                 for n in range(1, HARMONICS + 1)]
        spectrum[label] = [mean(time, values, start, stop),
                           [[abs(tone), math.degrees(np.angle(tone))] for tone in tones]]
    return spectrum


def separation(readings, off):
    """Size of the pin reading at -30 dBc less that at -40 dBc for each
    case, in V, both readings taken against RF off."""
    return {kind: abs((pair[-30.0]["pin"] - off) - (pair[-40.0]["pin"] - off))
            for kind, pair in readings.items()}


def smallest(separations):
    if not separations:
        raise MeasureError("no residual case was measured")
    values = list(separations.values())
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a separation is not a finite number")
    return min(values)


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def label_of(kind):
    return kind.replace("+", "_plus").replace("-", "_minus")


def saved_vectors(spectra):
    """The vectors a trial saves: the drains too when their spectra are
    written."""
    return VECTORS + list(DRAINS.values()) if spectra else VECTORS


def trim(folder, kind, target, full, calibration, scale, steps, points, spectra=False):
    tries = []
    vectors = saved_vectors(spectra)
    for attempt in range(TRIES):
        skew, conductance = cause(kind, scale, calibration)
        name = f"{label_of(kind)}_{int(-target)}_{attempt}"
        wave, cpu = simulate(folder, name, (255, 1, 0.0, skew), TRIAL, steps,
                             {"rshunt_b": shunt_ohms(conductance)}, vectors=vectors)
        residual = residual_phasor(wave, TRIAL, full)
        pin, slope = pin_reading(wave, TRIAL)
        tries.append({"residual": ratio_db(abs(residual), 1.0), "pin": pin, "slope": slope,
                      "scale": scale, "skew": skew, "conductance": conductance, "cpu": cpu,
                      **second_harmonics(wave, TRIAL)})
        if spectra:
            tries[-1]["spectrum"] = drain_spectrum(wave, TRIAL)
        points.append((scale, residual))
        if abs(tries[-1]["residual"] - target) <= TOLERANCE_DB:
            return tries[-1], tries
        scale = solve_scale(points, target)
    raise TrialError(f"{kind} did not reach {target} dBc within {TOLERANCE_DB} dB in "
                     f"{TRIES} tries: " + ", ".join(f"{t['residual']:.2f}" for t in tries))


def measure_corner(folder, kinds=CASES, steps="tight", spectra=None):
    """Figures of one corner. With `spectra` (a file name), the drains'
    spectra of RF off and of the landed skew+ trials are written to that
    file in the run folder."""
    cpu_total = 0.0
    vectors = saved_vectors(spectra)
    reference, cpu = simulate(folder, "reference", (255, 0, None, 0.0), REFERENCE, steps)
    cpu_total += cpu
    start, stop = window(reference["time"], REFERENCE, PERIODS)
    full = abs(phasor(reference["time"], reference["v(out)"], start, stop))

    off_wave, cpu = simulate(folder, "rf_off", (255, 1, 0.0, 0.0), TRIAL, steps, vdrive=0.0,
                             vectors=vectors)
    cpu_total += cpu
    off, off_slope = pin_reading(off_wave, TRIAL)

    # mixed takes its two causes from the skew+ and gain landings at -30 dBc
    calibration = {"skew": SKEW_START_DEG, "conductance": 1.0 / SHUNT_START}
    order = sorted(kinds, key=lambda kind: kind == "mixed")
    readings, trials = {}, 0
    for kind in order:
        readings[kind] = {}
        scale, points = 1.0, []
        for target in TARGETS_DBC:
            landed, tries = trim(folder, kind, target, full, calibration, scale, steps, points,
                                 spectra=bool(spectra) and kind == "skew+")
            readings[kind][target] = landed
            trials += len(tries)
            cpu_total += sum(t["cpu"] for t in tries)
            scale = solve_scale(points, TARGETS_DBC[-1])
        first = readings[kind][TARGETS_DBC[0]]
        if kind == "skew+":
            calibration["skew"] = abs(first["skew"])
        if kind == "gain":
            calibration["conductance"] = first["conductance"]

    figures = {}
    separations = separation(readings, off)
    for kind in kinds:
        label = label_of(kind)
        for target in TARGETS_DBC:
            reading = readings[kind][target]
            suffix = f"{label}_{int(-target)}"
            figures[f"residual_{suffix}_dbc"]          = reading["residual"]
            figures[f"shift_{suffix}_mv"]              = 1e3 * (reading["pin"] - off)
            figures[f"tap_2f0_{suffix}_mv"]            = 1e3 * reading["tap"]
            figures[f"gate_low_2f0_{suffix}_mv"]       = 1e3 * reading["gate_low"]
            figures[f"gate_high_2f0_{suffix}_mv"]      = 1e3 * reading["gate_high"]
            figures[f"pin_slope_{suffix}_mv_per_ns"]   = reading["slope"] * 1e-6
            figures[f"skew_{suffix}_deg"]              = reading["skew"]
            figures[f"shunt_{suffix}_ohm"]             = shunt_ohms(reading["conductance"])
        figures[f"separation_{label}_mv"] = 1e3 * separations[kind]
    figures["pin_off_v"]               = off
    figures["pin_off_slope_mv_per_ns"] = off_slope * 1e-6
    figures["trials"]                  = trials + 2
    figures["cpu_s"]                   = cpu_total
    figures["separation_mv"]           = 1e3 * smallest(separations)
    if spectra:
        written = {"off": {"residual_dbc": None, **drain_spectrum(off_wave, TRIAL)}}
        for target in TARGETS_DBC:
            reading = readings["skew+"][target]
            written[f"{int(-target)}"] = {"residual_dbc": reading["residual"],
                                          **reading["spectrum"]}
        (folder / spectra).write_text(json.dumps(written, indent=1) + "\n")
    return figures


def run_command(program, measure, errors=()):
    """Runs `measure(folder)` in $SIGNOFF_DIR as a command bench: the exit
    code is 2 without the netlist, 1 on a failed trial or reading, else 0
    after the figures are printed."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key not in os.environ:
            print(f"{program}: {key} is not set", file=sys.stderr)
            return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except (TrialError, MeasureError, *errors) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="test-pin separation of one corner")
    parser.add_argument("--steps", choices=sorted(STEPS), default="tight")
    parser.add_argument("--cases", nargs="+", choices=CASES, default=list(CASES))
    parser.add_argument("--spectra", metavar="FILE",
                        help="write the drains' spectra of RF off and the skew+ landings")
    args = parser.parse_args(argv)

    if "mixed" in args.cases and not {"skew+", "gain"} <= set(args.cases):
        print("testpin.py: the mixed case needs skew+ and gain", file=sys.stderr)
        return 2
    if args.spectra and "skew+" not in args.cases:
        print("testpin.py: --spectra needs the skew+ case", file=sys.stderr)
        return 2
    return run_command("testpin.py",
                       lambda folder: measure_corner(folder, tuple(args.cases), args.steps,
                                                     args.spectra))


if __name__ == "__main__":
    sys.exit(main())
