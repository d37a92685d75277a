# ----------------------------------------------------------------------------
# test_review_figures.py  known answers of the long-peak and stress runs
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import readings                                           # noqa: E402
import testpin                                            # noqa: E402
from core_waves import rest_core_nodes                      # noqa: E402
from measure import F0, PERIOD, MeasureError              # noqa: E402

OMEGA = 2 * math.pi * F0


def steps(time, levels):
    """Piecewise constant: levels is a list of (start time, value)."""
    values = np.full_like(time, levels[0][1])
    for start, value in levels[1:]:
        values[time >= start] = value
    return values


# ----------------------------------------------------------------------------
# Long peak run
# ----------------------------------------------------------------------------

def long_wave(worst_group=3):
    """All 16 units on, every group gate a few mV off the replica, and
    group `worst_group` of gate A the furthest."""
    time = np.linspace(0, 150e-9, 60001)
    amplitude = steps(time, [(0, 1.0), (40e-9, 1.2)])
    replica = 0.40
    swing = 0.45 * np.sin(OMEGA * time)
    wave = {
        "time": time,
        "v(out)": amplitude * np.sin(OMEGA * time),
        "v(vdd)": np.full_like(time, 1.2),
        "i(vsupply_vdd)": np.full_like(time, -0.005),
        "v(vdrain)": np.full_like(time, 1.5),
        "i(vsupply_vdrain)": np.full_like(time, -0.020),
        "v(xip.vbias)": np.full_like(time, replica),
        "v(xip.vswing)": steps(time, [(0, 0.90), (40e-9, 0.95), (120e-9, 0.97)]),
    }
    for group in range(5):
        offset = steps(time, [(0, 0.030), (40e-9, 0.008), (120e-9, 0.001)]) if group == worst_group \
            else np.full_like(time, 0.0003 * group)
        wave[f"v(xip.gate_a{group})"] = replica + offset + swing
        wave[f"v(xip.gate_b{group})"] = replica - 0.002 - swing
    for bit in range(4):
        wave[f"v(unit{bit})"] = np.full_like(time, 1.2)
    return wave


def saved(wave, names):
    """The wave as a run that saved only `names`."""
    return {name: wave[name] for name in ["time", *names]}


@pytest.mark.parametrize("worst_group", [1, 4])
def test_long_peak_windows(worst_group):
    result = readings.long_peak_figures(saved(long_wave(worst_group), readings.LONG_VECTORS))
    for stop, amplitude in ((30, 1.0), (50, 1.2), (150, 1.2)):
        power = amplitude**2 / 100
        assert result[f"pout_{stop}ns_dbm"] == pytest.approx(10 * math.log10(power / 1e-3), abs=0.01)
        assert result[f"drain_efficiency_{stop}ns_pct"] == pytest.approx(100 * power / 0.030, rel=1e-3)
    assert result["gate_offset_30ns_mv"] == pytest.approx(30.0, abs=0.05)
    assert result["gate_offset_50ns_mv"] == pytest.approx(8.0, abs=0.05)
    assert result["gate_offset_150ns_mv"] == pytest.approx(-2.0, abs=0.05)
    assert result["vswing_30ns_v"] == pytest.approx(0.90, abs=1e-6)
    assert result["vswing_150ns_v"] == pytest.approx(0.97, abs=1e-6)


def test_long_peak_vectors_are_saved_once():
    assert len(set(readings.LONG_VECTORS)) == len(readings.LONG_VECTORS)
    for name in ("v(xip.vbias)", "v(xip.gate_a0)", "v(xip.gate_b4)", "v(unit3)", "v(vdd)"):
        assert name in readings.LONG_VECTORS


def test_long_peak_without_unit_word_fails():
    wave = long_wave()
    del wave["v(unit2)"]
    with pytest.raises(KeyError):
        readings.long_peak_figures(wave)


def test_long_peak_run_prints_cpu_per_period(monkeypatch, tmp_path):
    calls = []

    def simulate(folder, name, segment, stop, steps, params=None, vdrive=1.2, vectors=None):
        calls.append((segment, stop, steps, vectors))
        return long_wave(), 183.0

    monkeypatch.setattr(testpin, "simulate", simulate)
    result = readings.long_peak(tmp_path)
    [(segment, stop, steps, vectors)] = calls
    assert (segment, steps, vectors) == ((255, 0, None, 0.0), "relaxed", readings.LONG_VECTORS)
    assert stop == pytest.approx(150e-9)
    assert result["cpu_s_per_period"] == pytest.approx(183.0 / (150e-9 / PERIOD))


def test_long_peak_short_transient_fails():
    wave = {name: values[:8001] for name, values in long_wave().items()}
    with pytest.raises(MeasureError):
        readings.long_peak_figures(wave)

# ----------------------------------------------------------------------------
# Branch-A-alone stress
# ----------------------------------------------------------------------------

def branch_wave(early, late):
    """Drain A swings by `early` before 60 ns and `late` after it."""
    time = np.linspace(0, 120e-9, 48001)
    swing = steps(time, [(0, early), (60e-9, late)])
    drain = 1.5 + swing * np.sin(OMEGA * time)
    wave = {"time": time, "v(out)": 0.1 * np.sin(OMEGA * time),
            "v(drain_a)": drain, "v(drain_b)": 1.5 - 1.0 * np.sin(OMEGA * time),
            "v(xip.vcas)": np.full_like(time, 1.5)}
    for branch in "ab":
        for group in range(5):
            wave[f"v(xip.gate_{branch}{group})"] = np.full_like(time, 0.4)
        rest_core_nodes(wave, time, branch)
    return wave


@pytest.mark.parametrize("early, late", [(1.5, 1.3), (1.3, 1.5)])
def test_branch_stress_whole_and_alone(early, late):
    result = readings.branch_stress_figures(saved(branch_wave(early, late), readings.STRESS_VECTORS))
    assert result["hv_vdb_max_v"] == pytest.approx(1.5 + max(early, late), abs=2e-3)
    assert result["alone_hv_vdb_max_v"] == pytest.approx(1.5 + late, abs=2e-3)
    assert result["hv_vds_max_v"] == pytest.approx(1.3 + max(early, late), abs=2e-3)
    assert result["alone_hv_vgd_max_v"] == pytest.approx(late, abs=2e-3)
    assert result["drain_a_fundamental_v"] == pytest.approx(late, rel=1e-3)
    assert result["drain_b_fundamental_v"] == pytest.approx(1.0, rel=1e-3)


def test_since_past_the_end_fails():
    wave = branch_wave(1.3, 1.3)
    with pytest.raises(MeasureError):
        readings.since(wave, 130e-9)


def test_branch_stress_run_steps_the_mode_at_the_segment(monkeypatch, tmp_path):
    calls = []

    def simulate(folder, name, segment, stop, steps, params=None, vdrive=1.2, vectors=None):
        calls.append((segment, stop))
        return branch_wave(1.3, 1.5), 40.0

    monkeypatch.setattr(testpin, "simulate", simulate)
    result = readings.branch_stress(tmp_path)
    [(segment, stop)] = calls
    assert segment == [(255, 0, None, 0.0), (0, 2, 0.0, 0.0)]
    assert stop == pytest.approx(120e-9)
    assert result["alone_hv_vdb_max_v"] == pytest.approx(3.0, abs=2e-3)
    assert result["cpu_s_per_period"] == pytest.approx(40.0 / (120e-9 / PERIOD))
