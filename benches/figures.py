#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py  figures of the whole-IP decks from their waveforms
# ----------------------------------------------------------------------------
"""Reads the wrdata files that a whole-IP deck left in $SIGNOFF_DIR and
prints its figures as `name = value` lines. Usage: figures.py BENCH."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import encoding                                             # noqa: E402
from measure import (F0, PERIOD, R_OUT, MeasureError,      # noqa: E402
                     logic_bit, mean, phase_against, phasor, power_dbm, ratio_db,
                     read_wrdata, print_figures, tracking_error_db,
                     transient_cpu_seconds, window, wrap_degrees)
from scipy.optimize import minimize_scalar                  # noqa: E402

SEGMENT    = 30e-9
PERIODS    = 10
OMEGA0     = 2 * math.pi * F0
FUNCTION_CODES = [64, 96, 128, 160, 192, 224, 255]

MIDS   = [f"v(xip.xcore.mid_{branch}{unit})" for branch in "ab" for unit in range(16)]
BANKS  = [f"v(xip.xbank_{branch}.{node}{bit})"
          for branch in "ab" for bit in range(5) for node in ("plate", "gate")]
GROUP_GATES = [f"v(xip.gate_{branch}{group})" for branch in "ab" for group in range(5)]
UNIT_BITS   = [f"v(unit{bit})" for bit in (3, 2, 1, 0)]
STRESS = ["v(drain_a)", "v(drain_b)", "v(xip.vcas)", *GROUP_GATES, *MIDS, *BANKS]
SUPPLY = ["v(vdd)", "i(vsupply_vdd)", "v(vdrain)", "i(vsupply_vdrain)"]
GATES  = [*GROUP_GATES, "v(xip.vbias)", *UNIT_BITS, "v(vdd)"]
LOSSES = ["v(out)", "v(drain_a)", "v(drain_b)", "i(lcomb_a)", "i(lcomb_b)",
          "i(lchoke_a)", "i(lchoke_b)", "v(choke_a)", "v(choke_b)",
          "v(vdrain)", "i(vsupply_vdrain)"]


def vectors(*groups):
    """Vector names of several lists, each once, in order."""
    return list(dict.fromkeys(name for group in groups for name in group))


def group_of(unit):
    """Enable group of a unit: 0 for unit 0, 1 for unit 1, then 2 to 4 for
    units 2-3, 4-7 and 8-15."""
    if not 0 <= unit < 16:
        raise ValueError(f"no unit {unit}")
    return unit.bit_length()


def supply_power(wave, t_start, t_stop, name):
    return -mean(wave["time"], wave[f"v({name})"] * wave[f"i(vsupply_{name})"], t_start, t_stop)


def units_on(wave, t_start, t_stop):
    """Units on k = 1 + the unit word, and the groups enabled, from the
    bridged decoder outputs over the window."""
    supply = mean(wave["time"], wave["v(vdd)"], t_start, t_stop)
    word = sum(logic_bit(wave["time"], wave[f"v(unit{bit})"], supply, t_start, t_stop) << bit
               for bit in range(4))
    groups = [0] + [bit + 1 for bit in range(4) if word >> bit & 1]
    return 1 + word, groups


def gate_offset(wave, t_start, t_stop):
    """Worst mean of an enabled group gate less the replica's voltage over
    the window, in V."""
    replica = mean(wave["time"], wave["v(xip.vbias)"], t_start, t_stop)
    _, groups = units_on(wave, t_start, t_stop)
    offsets = [mean(wave["time"], wave[f"v(xip.gate_{branch}{group})"], t_start, t_stop) - replica
               for branch in "ab" for group in groups]
    return max(offsets, key=abs)


def drain_readings(wave, t_start, t_stop):
    """Each drain's fundamental amplitude in V and its phase in degrees
    against the fundamental of its own group-0 gate."""
    time = wave["time"]
    readings = {}
    for branch in "ab":
        drain = wave[f"v(drain_{branch})"]
        gate = wave[f"v(xip.gate_{branch}0)"]
        readings[branch] = (abs(phasor(time, drain, t_start, t_stop)),
                            phase_against(time, drain, gate, t_start, t_stop))
    return readings


def code_figures(readings, full_scale=255, lowest=64):
    """Per-code drain figures against full scale, and the worst amplitude
    and phase deviations over the codes from `lowest` up. `readings` maps
    code to units on and drain_readings()."""
    if full_scale not in readings:
        raise MeasureError(f"no drain readings at code {full_scale}")
    reference = readings[full_scale][1]
    figures = {}
    amplitude_deviations, phase_deviations = [], []
    for code, (units, drains) in readings.items():
        figures[f"units_{code}"] = units
        for branch in "ab":
            amplitude, phase = drains[branch]
            amplitude_full, phase_full = reference[branch]
            if not amplitude_full > 0:
                raise MeasureError(f"drain {branch} has no fundamental at full scale")
            turn = wrap_degrees(phase - phase_full)
            figures[f"drain_{branch}_fundamental_{code}_v"] = amplitude
            figures[f"drain_{branch}_phase_{code}_deg"] = turn
            if code >= lowest and code != full_scale:
                amplitude_deviations.append(100 * abs(amplitude / amplitude_full - 1))
                phase_deviations.append(abs(turn))
    if not amplitude_deviations:
        raise MeasureError(f"no code from {lowest} up besides full scale")
    figures["fundamental_deviation_pct"] = max(amplitude_deviations)
    figures["phase_deviation_deg"] = max(phase_deviations)
    return figures


def loss_split(wave, t_start, t_stop):
    """Where the drain supply's power goes over one window, in W: each
    choke's series loss, the power into each combiner branch, the load, and
    what the stage and banks dissipate (the rest, since pads, end
    capacitors and tap are lossless)."""
    time = wave["time"]
    supply = supply_power(wave, t_start, t_stop, "vdrain")
    chokes = sum(mean(time, (wave[f"v(choke_{branch})"] - wave[f"v(drain_{branch})"])
                      * wave[f"i(lchoke_{branch})"], t_start, t_stop) for branch in "ab")
    combiner = sum(mean(time, wave[f"v(drain_{branch})"] * wave[f"i(lcomb_{branch})"], t_start, t_stop)
                   for branch in "ab")
    load = mean(time, wave["v(out)"] ** 2 / R_OUT, t_start, t_stop)
    return {"supply": supply, "chokes": chokes, "combiner_in": combiner, "load": load,
            "combiner": combiner - load, "stage_and_banks": supply - chokes - combiner,
            "stage_efficiency": combiner / (supply - chokes)}


def stress(wave):
    """Peak terminal voltages over the whole transient: hv cascode drain to
    source and gate to drain, its drain to bulk, the largest pair on a thin
    device (each unit against its own group gate), and drain to source and
    gate to drain of every bank switch."""
    figures = {"hv_vds_max_v": -math.inf, "hv_vgd_max_v": -math.inf,
               "hv_vdb_max_v": -math.inf, "lv_max_v": -math.inf,
               "bank_vds_max_v": -math.inf, "bank_vgd_max_v": -math.inf}
    cascode_gate = wave["v(xip.vcas)"]
    for branch in "ab":
        drain = wave[f"v(drain_{branch})"]
        figures["hv_vgd_max_v"] = max(figures["hv_vgd_max_v"], np.max(np.abs(drain - cascode_gate)))
        figures["hv_vdb_max_v"] = max(figures["hv_vdb_max_v"], np.max(np.abs(drain)))
        for unit in range(16):
            middle = wave[f"v(xip.xcore.mid_{branch}{unit})"]
            gate = wave[f"v(xip.gate_{branch}{group_of(unit)})"]
            figures["hv_vds_max_v"] = max(figures["hv_vds_max_v"], np.max(np.abs(drain - middle)))
            pairs = [middle, gate, middle - gate]
            figures["lv_max_v"] = max(figures["lv_max_v"], *(np.max(np.abs(pair)) for pair in pairs))
        for bit in range(5):
            plate = wave[f"v(xip.xbank_{branch}.plate{bit})"]
            gate = wave[f"v(xip.xbank_{branch}.gate{bit})"]
            figures["bank_vds_max_v"] = max(figures["bank_vds_max_v"], np.max(np.abs(plate)))
            figures["bank_vgd_max_v"] = max(figures["bank_vgd_max_v"], np.max(np.abs(plate - gate)))
    return figures

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

PEAK_VECTORS     = vectors(["v(xip.vswing)"], LOSSES, SUPPLY, GATES, STRESS)
FUNCTION_VECTORS = vectors(LOSSES, SUPPLY, GATES, STRESS)


def peak(folder):
    wave = read_wrdata(folder / "peak.dat", PEAK_VECTORS)
    figures = {}
    efficiency = {}
    stage = {}
    offsets = []
    readings = {}
    for segment, code in enumerate((255, 128)):
        t_start, t_stop = window(wave["time"], (segment + 1) * SEGMENT, PERIODS)
        output = abs(phasor(wave["time"], wave["v(out)"], t_start, t_stop))
        p_out = output**2 / (2 * R_OUT)
        losses = loss_split(wave, t_start, t_stop)
        p_drain = losses["supply"]
        p_core = supply_power(wave, t_start, t_stop, "vdd")
        efficiency[code] = 100 * p_out / p_drain
        stage[code] = 100 * losses["stage_efficiency"]
        offsets.append(gate_offset(wave, t_start, t_stop))
        readings[code] = (units_on(wave, t_start, t_stop)[0], drain_readings(wave, t_start, t_stop))

        for part in ("chokes", "combiner_in", "combiner", "stage_and_banks"):
            figures[f"loss_{part}_{code}_mw"] = 1e3 * losses[part]
        figures[f"stage_efficiency_{code}_pct"] = stage[code]
        figures[f"vswing_{code}_v"] = mean(wave["time"], wave["v(xip.vswing)"], t_start, t_stop)

        if code == 255:
            figures["pout_dbm"] = power_dbm(output)
            figures["drain_efficiency_pct"] = efficiency[code]
            figures["supply_power_mw"] = 1e3 * (p_drain + p_core)
            figures["drain_power_mw"] = 1e3 * p_drain
            figures["core_power_mw"] = 1e3 * p_core
            inside = (wave["time"] >= t_start) & (wave["time"] <= t_stop)
            figures["drain_min_v"] = min(float(np.min(wave[f"v(drain_{branch})"][inside]))
                                         for branch in "ab")
        else:
            figures["pout_backoff_dbm"] = power_dbm(output)
            figures["drain_efficiency_backoff_pct"] = efficiency[code]

    figures["backoff_ratio_pct"] = 100 * efficiency[128] / efficiency[255]
    figures["stage_efficiency_ratio"] = stage[128] / stage[255]
    figures.update(code_figures(readings))
    figures["gate_offset_mv"] = 1e3 * max(offsets, key=abs)

    figures.update(stress(wave))
    figures["cpu_s_per_period"] = cpu_per_period(folder, 2 * SEGMENT)
    return figures


def fitted_source_resistance(amplitudes, full_scale=255, r_table=encoding.R_SOURCE):
    """The full array's R_S for which the table's own model (the compensated
    relation of the units on at each code and the measured residual),
    driven with the table's angles, best fits amplitude(code) /
    amplitude(255) in dB, so a stage that follows the table reads its R_S.
    `amplitudes` maps code to output amplitude."""
    if full_scale not in amplitudes or len(amplitudes) < 3:
        raise MeasureError("an R_S fit needs full scale and two more codes")
    codes = [code for code in amplitudes if code != full_scale]
    measured = np.array([amplitudes[code] / amplitudes[full_scale] for code in codes])
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise MeasureError("an amplitude is not a positive number")
    angles = [encoding.angle(code, r_table) for code in codes]

    def misfit(resistance):
        model = np.array([encoding.relative_amplitude(phi, code, resistance)
                          * 10 ** (encoding.residual(code) / 20)
                          for phi, code in zip(angles, codes)])
        return float(np.sum((20 * np.log10(measured / model)) ** 2))

    return float(minimize_scalar(misfit, bounds=(0.0, 400.0), method="bounded",
                                 options={"xatol": 0.01}).x)


def function(folder):
    wave = read_wrdata(folder / "function.dat", FUNCTION_VECTORS)
    amplitudes = {}
    offsets = []
    readings = {}
    figures = {}
    for segment, code in enumerate(FUNCTION_CODES):
        t_start, t_stop = window(wave["time"], (segment + 1) * SEGMENT, PERIODS)
        amplitudes[code] = abs(phasor(wave["time"], wave["v(out)"], t_start, t_stop))
        offsets.append(gate_offset(wave, t_start, t_stop))
        readings[code] = (units_on(wave, t_start, t_stop)[0], drain_readings(wave, t_start, t_stop))
        figures[f"amplitude_{code}_v"] = amplitudes[code]
        figures[f"stage_efficiency_{code}_pct"] = 100 * loss_split(wave, t_start, t_stop)["stage_efficiency"]
    for code in FUNCTION_CODES[:-1]:
        figures[f"error_{code}_db"] = ratio_db(amplitudes[code] / amplitudes[255], code / 255)
    figures["tracking_error_db"] = tracking_error_db(amplitudes)
    figures["rs_fit_ohm"] = fitted_source_resistance(amplitudes)
    figures.update(code_figures(readings))
    figures["gate_offset_mv"] = 1e3 * max(offsets, key=abs)

    figures.update(stress(wave))
    figures["cpu_s_per_period"] = cpu_per_period(folder, len(FUNCTION_CODES) * SEGMENT)
    return figures


def null(folder):
    wave = read_wrdata(folder / "null.dat", ["v(out)", *STRESS])
    t_start, t_stop = window(wave["time"], SEGMENT, PERIODS)
    full = abs(phasor(wave["time"], wave["v(out)"], t_start, t_stop))
    t_start, t_stop = window(wave["time"], 2 * SEGMENT, PERIODS)
    residual = abs(phasor(wave["time"], wave["v(out)"], t_start, t_stop))
    figures = {"residual_dbc": ratio_db(residual, full)}
    figures.update(stress(wave))
    figures["cpu_s_per_period"] = cpu_per_period(folder, 2 * SEGMENT)
    return figures

# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

def cpu_per_period(folder, duration):
    """CPU seconds of the transient, from `rusage trantime`, per RF period."""
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    return transient_cpu_seconds(log) / (duration / PERIOD)


def admittance(wave, branch, t_stop, periods=PERIODS):
    """Fundamental admittance that a drain's probe source drives."""
    t_start, t_stop = window(wave["time"], t_stop, periods)
    voltage = phasor(wave["time"], wave[f"v(drain_{branch})"], t_start, t_stop)
    current = -phasor(wave["time"], wave[f"i(vprobe_{branch})"], t_start, t_stop)
    return current / voltage


def tuning(folder):
    names = ["v(drain_a)", "i(vprobe_a)", "v(drain_b)", "i(vprobe_b)"]
    network = read_wrdata(folder / "tuning_network.dat", names)
    chip = read_wrdata(folder / "tuning_chip.dat", names)
    stop = network["time"][-1]
    ratios = []
    for branch in "ab":
        total = admittance(network, branch, stop)
        ratios.append(abs(total.imag / total.real))
    figures = {"tuning": max(ratios)}
    for branch in "ab":
        figures[f"c_chip_{branch}_pf"] = 1e12 * drain_capacitance(chip, branch)
    figures["c_drain_pf"] = max(figures["c_chip_a_pf"], figures["c_chip_b_pf"])
    return figures


def drain_capacitance(wave, branch, tolerance=0.01):
    """Large-signal capacitance of a drain, in F, from its fundamental
    admittance over the last PERIODS. The PERIODS before must agree within
    `tolerance`, or the floating nodes behind the drain are still pumping
    and the figure is not yet the one at the peak swing."""
    stop = wave["time"][-1]
    last = admittance(wave, branch, stop).imag / OMEGA0
    earlier = admittance(wave, branch, stop - PERIODS * PERIOD).imag / OMEGA0
    if not last > 0:
        raise MeasureError(f"drain {branch} shows no capacitance")
    if abs(last - earlier) > tolerance * last:
        raise MeasureError(f"drain {branch} capacitance moved from {1e12 * earlier:.3f} "
                           f"to {1e12 * last:.3f} pF and has not settled")
    return last


BENCHES = {"peak": peak, "function": function, "null": null, "tuning": tuning}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
