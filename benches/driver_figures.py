#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# driver_figures.py  branch delay and gain mismatch of the drivers
# ----------------------------------------------------------------------------

import cmath
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import (F0, PERIOD, MeasureError, logic_bit, phasor,  # noqa: E402
                     print_figures, read_wrdata, transient_cpu_seconds, window)

PERIODS     = 20
STOP        = 40e-9
MIN_SWING_V = 0.1
GROUP_UNITS = [1, 1, 2, 4, 8]
GATES       = [f"v(gate_{branch}{group})" for branch in "ab" for group in range(len(GROUP_UNITS))]
UNIT_BITS   = [f"v(unit{bit})" for bit in range(len(GROUP_UNITS) - 1)]


def groups_on(wave, t_start, t_stop):
    """The groups that the unit word turns on, read from the unit bits as
    simulated. Group 0 is always on, and bit n turns on group n + 1."""
    supply = float(np.mean(wave["v(vdd)"]))
    bits = [logic_bit(wave["time"], wave[name], supply, t_start, t_stop) for name in UNIT_BITS]
    word = sum(bit << index for index, bit in enumerate(bits))
    stated = os.environ.get("SIGNOFF_UNIT_WORD")
    if stated is not None and stated.strip() not in (str(word), f"{word}.0"):
        raise MeasureError(f"the unit bits read word {word}, and the run was set to {stated}")
    return [0] + [index + 1 for index, bit in enumerate(bits) if bit]


def branch_phasors(wave, branch, groups, t_start, t_stop):
    phasors = {}
    for group in groups:
        value = phasor(wave["time"], wave[f"v(gate_{branch}{group})"], t_start, t_stop)
        if not abs(value) > MIN_SWING_V:
            raise MeasureError(f"gate_{branch}{group} has no fundamental to compare ({abs(value):.3g} V)")
        phasors[group] = value
    return phasors


def delay_ps(gate_a, gate_b):
    """A phasor taken against exp(-j omega0 t) turns a delay tau into a
    phase of -omega0 tau, so the delay of A is the phase of B less that
    of A, over omega0."""
    return 1e12 * cmath.phase(gate_b / gate_a) / (2 * math.pi * F0)


def mismatch(wave, t_stop=STOP, periods=PERIODS):
    """Delay and gain of gate A against gate B at the fundamental, with
    the gate of every group that is on weighed by its units. The delay is
    positive when gate A is later."""
    t_start, t_stop = window(wave["time"], t_stop, periods)
    groups = groups_on(wave, t_start, t_stop)
    groups_a = branch_phasors(wave, "a", groups, t_start, t_stop)
    groups_b = branch_phasors(wave, "b", groups, t_start, t_stop)

    # unit-weighted gate, as the drain current sums the units
    units = sum(GROUP_UNITS[group] for group in groups)
    gate_a = sum(GROUP_UNITS[group] * groups_a[group] for group in groups) / units
    gate_b = sum(GROUP_UNITS[group] * groups_b[group] for group in groups) / units

    figures = {"delay_mismatch_ps": delay_ps(gate_a, gate_b),
               "gain_mismatch_pct": 100 * (abs(gate_a) / abs(gate_b) - 1),
               "gate_a_fundamental_v": abs(gate_a),
               "gate_b_fundamental_v": abs(gate_b),
               "units_on": units}
    for group in groups:
        figures[f"delay_mismatch_g{group}_ps"] = delay_ps(groups_a[group], groups_b[group])

    # each on gate of A against the drive, for the nominal drive
    drive = phasor(wave["time"], wave["v(drive)"], t_start, t_stop)
    if not abs(drive) > MIN_SWING_V:
        raise MeasureError(f"the drive has no fundamental ({abs(drive):.3g} V)")
    for group in groups:
        figures[f"gate_a{group}_v"] = abs(groups_a[group])
        figures[f"gate_a{group}_phase_deg"] = math.degrees(cmath.phase(groups_a[group] / drive))
    return figures


def cpu_seconds(folder):
    """CPU time of the transient, from `rusage trantime` in run.log."""
    log = folder / "run.log"
    return transient_cpu_seconds(log.read_text(errors="replace") if log.exists() else "")


def main(folder):
    wave = read_wrdata(folder / "driver_mismatch.dat", GATES + UNIT_BITS + ["v(vdd)", "v(drive)"])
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
