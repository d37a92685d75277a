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
GROUP_UNITS = [1, 1, 2, 4, 8]
GATES       = [f"v(gate_{branch}{group})" for branch in "ab" for group in range(len(GROUP_UNITS))]


def branch_phasors(wave, branch, t_start, t_stop):
    phasors = []
    for group in range(len(GROUP_UNITS)):
        value = phasor(wave["time"], wave[f"v(gate_{branch}{group})"], t_start, t_stop)
        if not abs(value) > MIN_SWING_V:
            raise MeasureError(f"gate_{branch}{group} has no fundamental to compare ({abs(value):.3g} V)")
        phasors.append(value)
    return phasors


def delay_ps(gate_a, gate_b):
    """A phasor taken against exp(-j omega0 t) turns a delay tau into a
    phase of -omega0 tau, so the delay of A is the phase of B less that
    of A, over omega0."""
    return 1e12 * cmath.phase(gate_b / gate_a) / (2 * math.pi * F0)


def mismatch(wave, t_stop=STOP, periods=PERIODS):
    """Delay and gain of gate A against gate B at the fundamental, with
    every group's gate weighed by its units. The delay is positive when
    gate A is later."""
    t_start, t_stop = window(wave["time"], t_stop, periods)
    groups_a = branch_phasors(wave, "a", t_start, t_stop)
    groups_b = branch_phasors(wave, "b", t_start, t_stop)

    # unit-weighted gate, as the drain current sums the units
    total = sum(GROUP_UNITS)
    gate_a = sum(units * value for units, value in zip(GROUP_UNITS, groups_a)) / total
    gate_b = sum(units * value for units, value in zip(GROUP_UNITS, groups_b)) / total

    figures = {"delay_mismatch_ps": delay_ps(gate_a, gate_b),
               "gain_mismatch_pct": 100 * (abs(gate_a) / abs(gate_b) - 1),
               "gate_a_fundamental_v": abs(gate_a),
               "gate_b_fundamental_v": abs(gate_b)}
    for group, (value_a, value_b) in enumerate(zip(groups_a, groups_b)):
        figures[f"delay_mismatch_g{group}_ps"] = delay_ps(value_a, value_b)
    return figures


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
