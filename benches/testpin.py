#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# testpin.py  test-pin separation of -30 and -40 dBc residuals
# ----------------------------------------------------------------------------
"""Trim search of the test-pin bench, run by signoff once a corner.

In null test mode a residual is made three ways: drive B skewed by +D, by -D,
and a gain error from a shunt on drain B. The drains' second harmonics add at
the tap and mix with the square of the residual phasor, so a skew of either
sign reads alike on a nominal core while a gain residual, turned by 90
degrees, reads with the opposite sign of that term. Residuals that mix skew
and gain lie between those two. Each case is trimmed until the residual at
the load is within TOLERANCE_DB of -30 and of -40 dBc, and the separation is
the pin reading at -30 less that at -40, both taken against RF off. The
smallest separation is the figure."""

import concurrent.futures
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
                     print_figures, ratio_db, read_wrdata, window)

ROOT        = HERE.parent
TRIAL       = 40e-9
REFERENCE   = 30e-9
PERIODS     = 10
READ_TIME   = 2e-9
SLOPE_TIME  = 5e-9
TOLERANCE_DB = 0.3
TRIES       = 4
TARGETS_DBC = (-30.0, -40.0)
SKEW_DEG    = {-30.0: 3.62, -40.0: 1.15}
SHUNT_START = 1000.0
WORKERS     = 2
TAP         = "v(xip.xdetector.tap)"
VECTORS     = ["v(out)", "v(test_pin)", TAP]


class TrialError(Exception):
    """A trial that ran no simulation or gave no figure."""


# ----------------------------------------------------------------------------
# One transient
# ----------------------------------------------------------------------------

def deck_text(name, stop, shunt):
    network = (ROOT / "benches" / "network.sp").read_text()
    network = re.sub(r"^\.param rshunt_b\s*=.*$", f".param rshunt_b  = {shunt:.6g}",
                     network, flags=re.M)
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    fixture = fixture.replace(".include $ROOT/benches/network.sp", network)
    fixture = fixture.replace("$ROOT", str(ROOT))
    vectors = " ".join(VECTORS)
    return f"""* testpin trial {name}
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
{fixture}
.include {name}.inc
.save {vectors}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 5p {stop:.6e}
wrdata {name}.dat {vectors}
.endc
.end
"""


def simulate(folder, name, segment, stop, shunt=1e12, vdrive=drives.VDRIVE):
    drives.write("testpin", [segment], folder / f"{name}.inc", vdrive=vdrive, segment=stop)
    (folder / f"{name}.sp").write_text(deck_text(name, stop, shunt))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout, re.I | re.M):
        raise TrialError(f"ngspice failed in {name}, see {name}.log")
    return read_wrdata(folder / f"{name}.dat", VECTORS)


def pin_reading(wave, stop):
    time, pin = wave["time"], wave["v(test_pin)"]
    level = mean(time, pin, stop - READ_TIME, stop)
    tail = (time >= stop - SLOPE_TIME)
    slope = np.polyfit(time[tail], pin[tail], 1)[0]
    return level, slope


def residual_dbc(wave, stop, full):
    start, stop = window(wave["time"], stop, PERIODS)
    return ratio_db(abs(phasor(wave["time"], wave["v(out)"], start, stop)), full)

# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def trim(folder, kind, target, full, shunt_per_unit):
    """Scale the residual's cause until the residual is within tolerance.
    Residual amplitude grows in proportion to the skew or the shunt
    conductance, so each try scales by the miss."""
    scale = 1.0 if target == -30.0 else 10 ** ((target + 30.0) / 20)
    sign = {"skew+": 1.0, "skew-": -1.0, "gain": 0.0}[kind]
    tries = []
    for attempt in range(TRIES):
        skew = sign * SKEW_DEG[-30.0] * scale
        conductance = scale / shunt_per_unit if kind == "gain" else 0.0
        shunt = 1 / conductance if conductance > 0 else 1e12
        name = f"{kind.replace('+', 'p').replace('-', 'm')}_{int(-target)}_{attempt}"
        wave = simulate(folder, name, (0, 1, 0.0, skew), TRIAL, shunt)
        residual = residual_dbc(wave, TRIAL, full)
        pin, slope = pin_reading(wave, TRIAL)
        start, stop = window(wave["time"], TRIAL, PERIODS)
        second = abs(phasor(wave["time"], wave[TAP], start, stop, harmonic=2))
        tries.append({"residual": residual, "pin": pin, "slope": slope, "tap_2f0": second,
                      "skew": skew, "shunt": shunt})
        if abs(residual - target) <= TOLERANCE_DB:
            return tries[-1]
        scale *= 10 ** ((target - residual) / 20)
    raise TrialError(f"{kind} did not reach {target} dBc within {TOLERANCE_DB} dB in "
                     f"{TRIES} tries: " + ", ".join(f"{t['residual']:.2f}" for t in tries))


def separation(readings, off):
    """Size of the pin shift at -30 dBc less that at -40 dBc for each kind,
    in V, shifts taken against RF off."""
    return {kind: abs((pair[-30.0]["pin"] - off) - (pair[-40.0]["pin"] - off))
            for kind, pair in readings.items()}


def smallest(separations):
    if not separations:
        raise MeasureError("no residual case was measured")
    return min(separations.values())


def measure_corner(folder):
    reference = simulate(folder, "reference", (255, 0, None, 0.0), REFERENCE)
    start, stop = window(reference["time"], REFERENCE, PERIODS)
    full = abs(phasor(reference["time"], reference["v(out)"], start, stop))

    off_wave = simulate(folder, "rf_off", (0, 1, 0.0, 0.0), TRIAL, vdrive=0.0)
    off, off_slope = pin_reading(off_wave, TRIAL)

    kinds = ("skew+", "skew-", "gain")
    readings = {kind: {} for kind in kinds}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {(kind, target): pool.submit(trim, folder, kind, target, full, SHUNT_START)
                for kind in kinds for target in TARGETS_DBC}
        for (kind, target), job in jobs.items():
            readings[kind][target] = job.result()

    figures = {}
    separations = separation(readings, off)
    for kind in kinds:
        label = kind.replace("+", "_plus").replace("-", "_minus")
        for target in TARGETS_DBC:
            reading = readings[kind][target]
            suffix = f"{label}_{int(-target)}"
            figures[f"residual_{suffix}_dbc"] = reading["residual"]
            figures[f"shift_{suffix}_mv"] = 1e3 * (reading["pin"] - off)
            figures[f"tap_2f0_{suffix}_mv"] = 1e3 * reading["tap_2f0"]
            figures[f"pin_slope_{suffix}_mv_per_ns"] = reading["slope"] * 1e-6
        figures[f"separation_{label}_mv"] = 1e3 * separations[kind]
    figures["pin_off_v"] = off
    figures["pin_off_slope_mv_per_ns"] = off_slope * 1e-6
    figures["separation_mv"] = 1e3 * smallest(separations)
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key not in os.environ:
            print(f"testpin.py: {key} is not set", file=sys.stderr)
            return 2
    try:
        figures = measure_corner(folder)
    except (TrialError, MeasureError) as error:
        print(f"testpin.py: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
