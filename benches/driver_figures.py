#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# driver_figures.py  branch delay and gain mismatch of the drivers
# ----------------------------------------------------------------------------

import cmath
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import (F0, PERIOD, MeasureError, phasor, print_figures,  # noqa: E402
                     read_wrdata, transient_cpu_seconds, window)

PERIODS     = 20
STOP        = 40e-9
MIN_SWING_V = 0.1
GATES       = ["v(gate_a)", "v(gate_b)"]


def mismatch(wave, t_stop=STOP, periods=PERIODS):
    """Delay and gain of gate A against gate B at the fundamental.

    The delay is positive when gate A is later. A phasor taken against
    exp(-j omega0 t) turns a delay tau into a phase of -omega0 tau, so the
    delay is the phase of B less that of A, over omega0."""
    time = wave["time"]
    t_start, t_stop = window(time, t_stop, periods)
    gate_a = phasor(time, wave["v(gate_a)"], t_start, t_stop)
    gate_b = phasor(time, wave["v(gate_b)"], t_start, t_stop)

    for name, value in (("gate_a", gate_a), ("gate_b", gate_b)):
        if not abs(value) > MIN_SWING_V:
            raise MeasureError(f"{name} has no fundamental to compare ({abs(value):.3g} V)")

    phase = cmath.phase(gate_b / gate_a)
    return {"delay_mismatch_ps": 1e12 * phase / (2 * math.pi * F0),
            "gain_mismatch_pct": 100 * (abs(gate_a) / abs(gate_b) - 1),
            "gate_a_fundamental_v": abs(gate_a),
            "gate_b_fundamental_v": abs(gate_b)}


def cpu_seconds(folder):
    """CPU time of the transient, from `rusage trantime` in run.log."""
    log = folder / "run.log"
    return transient_cpu_seconds(log.read_text(errors="replace") if log.exists() else "")


def main(folder):
    wave = read_wrdata(folder / "driver_mismatch.dat", GATES)
    figures = mismatch(wave)
    cpu = cpu_seconds(folder)
    figures["cpu_s"] = cpu
    figures["cpu_s_per_period"] = cpu / (STOP / PERIOD)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"driver_figures: {error}")
