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
                     mean, phasor, power_dbm, ratio_db, read_wrdata,
                     print_figures, tracking_error_db, transient_cpu_seconds, window)
from scipy.optimize import minimize_scalar                  # noqa: E402

SEGMENT    = 30e-9
PERIODS    = 10
OMEGA0     = 2 * math.pi * F0
FUNCTION_CODES = [64, 96, 128, 160, 192, 224, 255]

MIDS   = [f"v(xip.xcore.mid_{branch}{unit})" for branch in "ab" for unit in range(16)]
BANKS  = [f"v(xip.xbank_{branch}.{node}{bit})"
          for branch in "ab" for bit in range(5) for node in ("plate", "gate")]
STRESS = ["v(drain_a)", "v(drain_b)", "v(xip.vcas)", "v(xip.gate_a)", "v(xip.gate_b)", *MIDS, *BANKS]
SUPPLY = ["v(vdd)", "i(vsupply_vdd)", "v(vdrain)", "i(vsupply_vdrain)"]
GATES  = ["v(xip.gate_a)", "v(xip.gate_b)", "v(xip.xbias.vbias)"]


def supply_power(wave, t_start, t_stop, name):
    return -mean(wave["time"], wave[f"v({name})"] * wave[f"i(vsupply_{name})"], t_start, t_stop)


def gate_offset(wave, t_start, t_stop):
    """Worst gate mean less the replica's voltage over the window, in V."""
    replica = mean(wave["time"], wave["v(xip.xbias.vbias)"], t_start, t_stop)
    offsets = [mean(wave["time"], wave[f"v(xip.gate_{branch})"], t_start, t_stop) - replica
               for branch in "ab"]
    return max(offsets, key=abs)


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
    device, and drain to source and gate to drain of every bank switch."""
    figures = {"hv_vds_max_v": -math.inf, "hv_vgd_max_v": -math.inf,
               "hv_vdb_max_v": -math.inf, "lv_max_v": -math.inf,
               "bank_vds_max_v": -math.inf, "bank_vgd_max_v": -math.inf}
    cascode_gate = wave["v(xip.vcas)"]
    for branch in "ab":
        drain = wave[f"v(drain_{branch})"]
        gate = wave[f"v(xip.gate_{branch})"]
        figures["hv_vgd_max_v"] = max(figures["hv_vgd_max_v"], np.max(np.abs(drain - cascode_gate)))
        figures["hv_vdb_max_v"] = max(figures["hv_vdb_max_v"], np.max(np.abs(drain)))
        for unit in range(16):
            middle = wave[f"v(xip.xcore.mid_{branch}{unit})"]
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

def peak(folder):
    names = ["v(out)", "v(drain_a)", "v(drain_b)", "i(lcomb_a)", "i(lcomb_b)",
             "v(xip.vswing)", "i(lchoke_a)", "i(lchoke_b)", "v(choke_a)", "v(choke_b)",
             *SUPPLY, *GATES, "v(xip.vcas)", *MIDS, *BANKS]
    wave = read_wrdata(folder / "peak.dat", names)
    figures = {}
    efficiency = {}
    offsets = []
    for segment, code in enumerate((255, 128)):
        t_start, t_stop = window(wave["time"], (segment + 1) * SEGMENT, PERIODS)
        output = abs(phasor(wave["time"], wave["v(out)"], t_start, t_stop))
        p_out = output**2 / (2 * R_OUT)
        losses = loss_split(wave, t_start, t_stop)
        p_drain = losses["supply"]
        p_core = supply_power(wave, t_start, t_stop, "vdd")
        efficiency[code] = 100 * p_out / p_drain
        offsets.append(gate_offset(wave, t_start, t_stop))

        for part in ("chokes", "combiner_in", "combiner", "stage_and_banks"):
            figures[f"loss_{part}_{code}_mw"] = 1e3 * losses[part]
        figures[f"stage_efficiency_{code}_pct"] = 100 * losses["stage_efficiency"]
        figures[f"vswing_{code}_v"] = mean(wave["time"], wave["v(xip.vswing)"], t_start, t_stop)

        if code == 255:
            figures["pout_dbm"] = power_dbm(output)
            figures["drain_efficiency_pct"] = efficiency[code]
            figures["supply_power_mw"] = 1e3 * (p_drain + p_core)
            figures["drain_power_mw"] = 1e3 * p_drain
            figures["core_power_mw"] = 1e3 * p_core
            for branch in "ab":
                figures[f"drain_{branch}_fundamental_v"] = abs(
                    phasor(wave["time"], wave[f"v(drain_{branch})"], t_start, t_stop))
            inside = (wave["time"] >= t_start) & (wave["time"] <= t_stop)
            figures["drain_min_v"] = min(float(np.min(wave[f"v(drain_{branch})"][inside]))
                                         for branch in "ab")
        else:
            figures["pout_backoff_dbm"] = power_dbm(output)
            figures["drain_efficiency_backoff_pct"] = efficiency[code]

    figures["backoff_ratio_pct"] = 100 * efficiency[128] / efficiency[255]
    figures["gate_offset_mv"] = 1e3 * max(offsets, key=abs)

    figures.update(stress(wave))
    figures["cpu_s_per_period"] = cpu_per_period(folder, 2 * SEGMENT)
    return figures


def fitted_source_resistance(amplitudes, full_scale=255, r_table=encoding.R_SOURCE):
    """Source resistance R_S for which the compensated relation, driven
    with the table's angles, best fits amplitude(code) / amplitude(255) in
    dB. `amplitudes` maps code to output amplitude."""
    if full_scale not in amplitudes or len(amplitudes) < 3:
        raise MeasureError("an R_S fit needs full scale and two more codes")
    codes = [code for code in amplitudes if code != full_scale]
    measured = np.array([amplitudes[code] / amplitudes[full_scale] for code in codes])
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise MeasureError("an amplitude is not a positive number")
    angles = [encoding.angle(code, r_table) for code in codes]

    def misfit(resistance):
        full = encoding.amplitude(math.pi / 2, resistance)
        model = np.array([encoding.amplitude(phi, resistance) / full for phi in angles])
        return float(np.sum((20 * np.log10(measured / model)) ** 2))

    return float(minimize_scalar(misfit, bounds=(0.0, 400.0), method="bounded",
                                 options={"xatol": 0.01}).x)


def function(folder):
    wave = read_wrdata(folder / "function.dat", ["v(out)", *GATES])
    amplitudes = {}
    offsets = []
    figures = {}
    for segment, code in enumerate(FUNCTION_CODES):
        t_start, t_stop = window(wave["time"], (segment + 1) * SEGMENT, PERIODS)
        amplitudes[code] = abs(phasor(wave["time"], wave["v(out)"], t_start, t_stop))
        offsets.append(gate_offset(wave, t_start, t_stop))
        figures[f"amplitude_{code}_v"] = amplitudes[code]
    for code in FUNCTION_CODES[:-1]:
        figures[f"error_{code}_db"] = ratio_db(amplitudes[code] / amplitudes[255], code / 255)
    figures["tracking_error_db"] = tracking_error_db(amplitudes)
    figures["rs_fit_ohm"] = fitted_source_resistance(amplitudes)
    figures["gate_offset_mv"] = 1e3 * max(offsets, key=abs)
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
        own = admittance(chip, branch, chip["time"][-1])
        figures[f"c_chip_{branch}_pf"] = 1e12 * own.imag / OMEGA0
    return figures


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
