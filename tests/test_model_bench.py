# ----------------------------------------------------------------------------
# test_model_bench.py  readings and fits of the model's parameter transient
# ----------------------------------------------------------------------------

import math
import pathlib
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import drives                                             # noqa: E402
import encoding                                           # noqa: E402
import model_bench                                        # noqa: E402
from measure import F0, MeasureError                      # noqa: E402

OMEGA = 2 * math.pi * F0


def reading(v_a, v_b, i_a, i_b, out=1.0, supply=0.03, units=16):
    return {"v_a": v_a, "v_b": v_b, "i_a": i_a, "i_b": i_b, "out": out, "supply": supply,
            "units": units}

# ----------------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------------

def probe_currents(text, time):
    """Sum of the probe sources into each drain at `time`, by the SIN rule:
    zero before the delay, then amplitude sin(omega (t - delay) + phase)."""
    total = {"a": 0.0, "b": 0.0}
    for line in text.splitlines():
        name, _, node, source = line.split(" ", 3)
        _, amplitude, _, delay, _, phase = source[4:-1].split()
        delay = float(delay)
        if time >= delay:
            total[node[-1]] += float(amplitude) * math.sin(OMEGA * (time - delay)
                                                           + math.radians(float(phase)))
    return total


def test_probe_runs_in_phase_then_antiphase_then_in_phase_then_stops():
    text = model_bench.probe_text(20e-9, 40e-9, 100e-9)
    for start, stop, sign in ((0.0, 20e-9, 1), (20e-9, 40e-9, -1), (40e-9, 100e-9, 1)):
        for time in np.linspace(start + 1e-9, stop - 1e-9, 7):
            currents = probe_currents(text, time)
            assert currents["b"] == pytest.approx(sign * currents["a"], abs=1e-9)
        times = np.linspace(start + 1e-9, start + 2e-9, 200)
        peak = max(abs(probe_currents(text, time)["a"]) for time in times)
        assert peak == pytest.approx(model_bench.PROBE_AMPS, rel=1e-2)
    for time in np.linspace(101e-9, 120e-9, 7):
        currents = probe_currents(text, time)
        assert currents["a"] == pytest.approx(0.0, abs=1e-9)
        assert currents["b"] == pytest.approx(0.0, abs=1e-9)


def test_idle_admittance_recovers_a_known_two_port():
    admittance = np.array([[0.2e-3 + 27e-3j, 0.6e-3 - 1.7e-3j],
                           [0.6e-3 - 1.7e-3j, 0.1e-3 + 26e-3j]])
    common = np.array([0.08 + 0.01j, 0.07 - 0.02j])
    antiphase = np.array([0.3 + 0.1j, -0.28 - 0.12j])
    readings = [reading(*v, *(-admittance @ v)) for v in (common, antiphase)]
    fitted = model_bench.idle_admittance(*readings)
    assert fitted == pytest.approx(admittance, rel=1e-9)


def test_idle_admittance_needs_two_patterns():
    v = np.array([0.08, 0.08])
    same = reading(*v, -0.002j, -0.002j)
    with pytest.raises(MeasureError):
        model_bench.idle_admittance(same, same)

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

def test_every_step_has_its_lowest_code():
    for d in range(encoding.STEPS + 1):
        code = model_bench.code_of_step(d)
        assert encoding.step(encoding.angle(code)) == d
        if code > 0:
            assert encoding.step(encoding.angle(code - 1)) != d


def test_plans_put_the_probes_first_and_the_drives_last():
    for bench, probes in (("model", 3), ("agreement", 16)):
        segments, lengths, labels = model_bench.plan(bench)
        assert labels[:2] == [("probe", 0), "antiphase"]
        assert sum(isinstance(label, tuple) for label in labels) == probes
        assert all(segment[2] == drives.OFF for segment, label in zip(segments, labels)
                   if isinstance(label, tuple) or label == "antiphase")
        assert labels[-1] == "null" and segments[-1][:2] == (0, 0)
        assert lengths[labels.index("peak")] == model_bench.FIRST
    codes = [label for label in model_bench.plan("agreement")[2] if isinstance(label, int)]
    assert len(codes) + 1 >= 9 and min(codes) == 32


def segment_wave(unit_word=0b0110):
    time = np.linspace(0, 20e-9, 40001)
    wave = {"time": time,
            "v(out)": 0.9 * np.cos(OMEGA * time - 1.0),
            "v(drain_a)": 1.5 + 1.2 * np.cos(OMEGA * time + 0.3),
            "v(drain_b)": 1.5 + 1.1 * np.cos(OMEGA * time - 0.3),
            "i(vsense_a)": 0.04 * np.cos(OMEGA * time - 0.2),
            "i(vsense_b)": 0.03 * np.cos(OMEGA * time + 0.4),
            "v(vdrain)": np.full_like(time, 1.5),
            "i(vsupply_vdrain)": np.full_like(time, -0.02),
            "v(vdd)": np.full_like(time, 1.2)}
    for bit in range(4):
        wave[f"v(unit{bit})"] = np.full_like(time, 1.2 * (unit_word >> bit & 1))
    return wave


def test_read_segment_gives_known_phasors_and_power():
    result = model_bench.read_segment(segment_wave(), 20e-9)
    assert result["v_a"] == pytest.approx(1.2 * np.exp(0.3j), rel=1e-3)
    assert result["i_b"] == pytest.approx(0.03 * np.exp(0.4j), rel=1e-3)
    assert result["out"] == pytest.approx(0.9 * np.exp(-1.0j), rel=1e-3)
    assert result["supply"] == pytest.approx(0.03, rel=1e-6)
    expected = (1.2 * 0.04 * math.cos(0.5) + 1.1 * 0.03 * math.cos(-0.7)) / 2
    assert model_bench.rf_power(result) == pytest.approx(expected, rel=1e-3)
    assert result["units"] == 7


def test_read_segment_saves_what_it_reads():
    wave = segment_wave(0b1001)
    assert set(wave) == {"time", *model_bench.VECTORS}
    assert model_bench.read_segment(wave, 20e-9)["units"] == 10
    del wave["v(unit3)"]
    with pytest.raises(KeyError):
        model_bench.read_segment(wave, 20e-9)

# ----------------------------------------------------------------------------
# Unit count of the fitted segments
# ----------------------------------------------------------------------------

def fit_readings(peak_units, null_units):
    readings = {("probe", 0): reading(0, 0, 0, 0, units=null_units),
                "antiphase": reading(0, 0, 0, 0, units=null_units),
                ("probe", 7): reading(0, 0, 0, 0, units=null_units),
                "peak": reading(0, 0, 0, 0, units=peak_units),
                "null": reading(0, 0, 0, 0, units=null_units)}
    readings[128] = reading(0, 0, 0, 0, units=7)
    return readings


def test_fit_takes_one_unit_count_and_ignores_the_sweep():
    assert model_bench.fitted_units(fit_readings(16, 16)) == 16


@pytest.mark.parametrize("peak_units, null_units", [(16, 4), (4, 16)])
def test_fit_refuses_segments_at_different_unit_counts(peak_units, null_units):
    with pytest.raises(MeasureError, match=rf"{peak_units} units in peak"):
        model_bench.fitted_units(fit_readings(peak_units, null_units))
    with pytest.raises(MeasureError, match=rf"{null_units} units in probe 0, antiphase, probe 7, null"):
        model_bench.fit(fit_readings(peak_units, null_units))

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

class FixedModel:
    """A model whose output at each code is set by hand."""

    def __init__(self, outputs):
        self.outputs = outputs
        steps = {d: 1e-3j * d for d in range(-15, 16)}
        self.a = SimpleNamespace(steps=steps)
        self.b = SimpleNamespace(steps=steps)

    def point(self, code):
        return {"output": self.outputs[code], "efficiency": 0.3}


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_picks_the_largest_error_of_either_sign(order):
    codes = [255, *model_bench.SWEEP_CODES]
    errors = dict.fromkeys(codes, 0.0)
    errors[192], errors[64] = 0.3 * order, -0.5 * order
    readings = {"peak" if code == 255 else code: reading(0, 0, 0, 0, out=1.0)
                for code in codes}
    outputs = {code: 10 ** (errors[code] / 20) for code in codes}
    figures = model_bench.agreement_figures(FixedModel(outputs), readings)
    assert figures["max_error_db"] == pytest.approx(0.5, rel=1e-9)
    assert figures["error_64_db"] == pytest.approx(-0.5 * order, rel=1e-9)
    assert figures["step_a_2_ff"] == pytest.approx(2e-3 / model_bench.outphasing.OMEGA0 * 1e15)


def test_agreement_needs_nine_codes():
    readings = {"peak": reading(0, 0, 0, 0), 224: reading(0, 0, 0, 0)}
    with pytest.raises(MeasureError):
        model_bench.agreement_figures(FixedModel({255: 1.0, 224: 0.9}), readings)


def test_bench_without_the_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main(["model"]) == 2


def test_plan_at_one_unit_count_is_accepted(monkeypatch):
    monkeypatch.setattr(model_bench.encoding, "unit_count", lambda code, *rest: 16)
    segments, _, labels = model_bench.plan("model")
    assert model_bench.planned_units(segments, labels) == 16


@pytest.mark.parametrize("low, high", [(4, 16), (12, 16)])
def test_plan_at_two_unit_counts_fails_before_its_transient(monkeypatch, low, high):
    monkeypatch.setattr(model_bench.encoding, "unit_count", lambda code, *rest: high if code == 255 else low)
    segments = [(0, 0, drives.OFF, 0.0), (0, 0, drives.OFF, 0.0), (255, 0, None, 0.0),
                (128, 0, None, 0.0), (0, 0, None, 0.0)]
    labels = [("probe", 0), "antiphase", "peak", 128, "null"]
    with pytest.raises(MeasureError, match=f"{low} units in probe 0, antiphase, null; {high} units in peak"):
        model_bench.planned_units(segments, labels)


def test_run_refuses_the_plan_before_simulating(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench.encoding, "unit_count", lambda code, *rest: 16 if code == 255 else 5)

    def simulate(*args, **kwargs):
        raise AssertionError("the transient ran")

    monkeypatch.setattr(model_bench.testpin, "simulate", simulate)
    with pytest.raises(MeasureError, match="the plan runs"):
        model_bench.run(tmp_path, "model")
