#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# detector_mismatch.py  test-pin separation of env_detector alone, one sample
# ----------------------------------------------------------------------------
# env_detector from its instance line in outphaser, its drains driven by the
# DC and first harmonics that the nominal whole IP puts on them in null test
# mode (benches/drain_spectra.json, made by make drain-spectra): RF off, and
# the residuals landed near -40 and -30 dBc by a skew of drive B. Each
# reading is the pin's mean over the last READ_TIME of STOP, RF on less RF
# off, interpolated linearly in the squared residual to exactly -40 and
# -30 dBc. Run as a command bench, once for each corner and mismatch sample.

import json
import math
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import F0, MeasureError, mean                      # noqa: E402
from testpin import (TrialError, run_command, run_deck,         # noqa: E402
                     transient_control)

ROOT = HERE.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

SPECTRA       = HERE / "drain_spectra.json"
TEST_PIN_LOAD = HERE / "test_pin_load.sp"
TOP           = ROOT / "cells" / "outphaser.spice"
STOP          = 60e-9
READ_TIME     = 2e-9
TARGETS_DBC   = (-40.0, -30.0)
LEVELS        = ("off", "40", "30")
DRAINS        = ("drain_a", "drain_b")

# maximum transient step with RF on and with RF off. Against 5 ps with gear
# and reltol 1e-4 (25.97 mV), the header's trap and reltol 1e-3 gave a
# nominal separation at tt of 25.97 mV with 10 ps and 25.37 mV with 20 ps,
# at a third of the CPU time.
STEP_ON  = 20e-12
STEP_OFF = 100e-12

INSTANCE = "xdetector"
PIN      = "v(test_pin)"
NODES    = {"follower": f"v({INSTANCE}.follower)", "replica": f"v({INSTANCE}.replica)"}
VECTORS  = [PIN, *NODES.values()]


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def instance_line(text):
    """The detector's instance line in the top cell, with its continuation
    lines joined."""
    lines = []
    for line in text.splitlines():
        if lines and line.startswith("+"):
            lines.append(line[1:])
        elif lines:
            break
        elif line.split() and line.split()[0].lower() == INSTANCE:
            lines.append(line)
    if not lines:
        raise TrialError(f"the top cell has no instance {INSTANCE}")
    if sum(1 for line in text.splitlines()
           if line.split() and line.split()[0].lower() == INSTANCE) != 1:
        raise TrialError(f"the top cell has more than one instance {INSTANCE}")
    words = " ".join(lines).split()
    if words[-1] != "env_detector":
        raise TrialError(f"{INSTANCE} is not an env_detector")
    return " ".join(words)


def corner_spectra(data, corner):
    """The three levels of one corner, each with its residual and, for each
    drain, its DC level and [amplitude, phase in deg] a harmonic."""
    try:
        levels = data["corners"][corner]
    except (KeyError, TypeError) as error:
        raise TrialError(f"the drain spectra have no corner {corner!r}") from error
    for level in LEVELS:
        if level not in levels:
            raise TrialError(f"the drain spectra of {corner} lack the level {level!r}")
        for drain in DRAINS:
            try:
                dc, tones = levels[level][drain]
                values = [float(dc)] + [float(x) for tone in tones for x in tone]
            except (KeyError, TypeError, ValueError) as error:
                raise TrialError(f"{corner} {level} {drain} is not a spectrum") from error
            if not tones or any(len(tone) != 2 for tone in tones) or \
                    not all(math.isfinite(x) for x in values):
                raise TrialError(f"{corner} {level} {drain} is not a spectrum")
    for level in LEVELS[1:]:
        residual = levels[level].get("residual_dbc")
        if not isinstance(residual, (int, float)) or not math.isfinite(residual):
            raise TrialError(f"{corner} {level} has no residual")
    return levels


def read_spectra(path=SPECTRA):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TrialError(f"can't read the drain spectra {path}: {error}") from error


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def source_line(drain, spectrum):
    """A drain as its DC level plus its harmonics, the harmonics ramped in
    over the first nanosecond."""
    dc, tones = spectrum
    terms = " + ".join(f"{amplitude:.6g}*cos({n}*2*pi*{F0:g}*time + {phase:.6g}*pi/180)"
                       for n, (amplitude, phase) in enumerate(tones, start=1))
    return f"b{drain} {drain} 0 v = {dc:.6g} + min(time/1n, 1)*({terms})"


def deck_text(name, line, spectrum, header, netlist, step):
    sources = "\n".join(source_line(drain, spectrum[drain]) for drain in DRAINS)
    saved = " ".join(VECTORS)
    return f"""* detector_mismatch {name}
.include {header}
.include {netlist}
{line}
vvss    vss    0 0
vvdd    vdd    0 {{vdd}}
vvdrain vdrain 0 {{vdrain}}
{sources}
* det_en rises at 1 ns, as the decoder raises it in the whole IP
vdet_en det_en 0 pwl(0 0 1n 0 1.05n {{vdd}})
.include {TEST_PIN_LOAD}
{transient_control(name, saved, f"tran 5p {STOP:.6e} 0 {step:.3e}")}"""


def simulate(folder, name, line, spectrum, header, netlist, step):
    return run_deck(folder, name, deck_text(name, line, spectrum, header, netlist, step),
                    VECTORS)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def end_levels(wave, stop=STOP):
    """Means of the pin and of follower less replica over the last
    READ_TIME, in V."""
    time = wave["time"]
    if time[-1] < stop * (1 - 1e-9) or time[0] > stop - READ_TIME:
        raise MeasureError("the trace does not cover its reading window")
    return {"pin": mean(time, wave[PIN], stop - READ_TIME, stop),
            "difference": mean(time, wave[NODES["follower"]] - wave[NODES["replica"]],
                               stop - READ_TIME, stop)}


def at_residual(points, target_dbc):
    """Value at target_dbc from two (residual in dBc, value) points, linear
    in the squared residual."""
    if len(points) != 2:
        raise MeasureError("an interpolation needs two points")
    (r1, v1), (r2, v2) = [(10 ** (dbc / 10), value) for dbc, value in points]
    if not all(math.isfinite(x) for x in (r1, v1, r2, v2)):
        raise MeasureError("an interpolation point is not finite")
    if abs(r2 - r1) < 1e-3 * max(r1, r2):
        raise MeasureError("the two residuals are too close to interpolate between")
    x = 10 ** (target_dbc / 10)
    return v1 + (v2 - v1) * (x - r1) / (r2 - r1)


def figures_of(levels, readings):
    """`readings` holds end_levels() of each level. The separation is the
    -40 dBc reading less the -30 dBc one: positive when the reading falls as
    the residual grows, as the datasheet gives."""
    off = readings["off"]
    on = {target: {key: at_residual([(levels[level]["residual_dbc"],
                                      readings[level][key] - off[key])
                                     for level in LEVELS[1:]], target)
                   for key in ("pin", "difference")}
          for target in TARGETS_DBC}
    reading_40, reading_30 = on[-40.0]["pin"], on[-30.0]["pin"]
    shift_40, shift_30 = on[-40.0]["difference"], on[-30.0]["difference"]
    figures = {
        "separation_mv":  1e3 * (reading_40 - reading_30),
        "reading_30_mv":  1e3 * reading_30,
        "reading_40_mv":  1e3 * reading_40,
        "pin_off_v":      off["pin"],
        "offset_mv":      1e3 * off["difference"],
        "shift_30_mv":    1e3 * shift_30,
        "shift_40_mv":    1e3 * shift_40,
    }
    # gain from follower less replica to the pin over the two residuals;
    # near zero where the chain sits at an end of its range
    if abs(shift_40 - shift_30) > 1e-9:
        figures["large_signal_gain"] = (reading_40 - reading_30) / (shift_40 - shift_30)
    return figures


def measure(folder):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise TrialError("SIGNOFF_CORNER is not set")
    levels = corner_spectra(read_spectra(), corner)
    line = instance_line(TOP.read_text())
    readings, cpu = {}, 0.0
    for level in LEVELS:
        wave, seconds = simulate(folder, f"level_{level}", line,
                                 {drain: levels[level][drain] for drain in DRAINS},
                                 os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 STEP_OFF if level == "off" else STEP_ON)
        readings[level] = end_levels(wave)
        cpu += seconds
    figures = figures_of(levels, readings)
    for level in LEVELS[1:]:
        figures[f"residual_{level}_dbc"] = levels[level]["residual_dbc"]
    figures["cpu_s"] = cpu
    return figures


if __name__ == "__main__":
    sys.exit(run_command("detector_mismatch.py", measure))
