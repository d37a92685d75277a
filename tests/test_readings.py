# ----------------------------------------------------------------------------
# test_readings.py  known answers of the branch-alone and null-pair readings
# ----------------------------------------------------------------------------

import cmath
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import readings                                           # noqa: E402
import testpin                                            # noqa: E402
from measure import F0, MeasureError                      # noqa: E402
from testpin import TrialError                            # noqa: E402

OMEGA = 2 * math.pi * F0


def tone(time, value):
    return abs(value) * np.cos(OMEGA * time + cmath.phase(value))


def trial_wave(stop, drain_a, drain_b, out, pin):
    time = np.linspace(0, stop, 40001)
    return {"time": time, "v(out)": tone(time, out), "v(test_pin)": np.full_like(time, pin),
            "v(drain_a)": 1.5 + tone(time, drain_a), "v(drain_b)": 1.5 + tone(time, drain_b)}


def residuals(gain, skew_deg, offset_deg):
    return [math.hypot(gain, math.radians(skew_deg + sign * offset_deg)) / 2
            for sign in (1, -1)]

# ----------------------------------------------------------------------------
# Recovery from the residual pair
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("skew", [1.5, -1.5, 0.4])
def test_recover_skew_and_gain(skew):
    plus, minus = residuals(0.03, skew, 2.5)
    delta, gain = readings.recover(plus, minus, 2.5)
    assert delta == pytest.approx(skew, abs=1e-9)
    assert gain == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("skew", [1.5, -2.0])
def test_recover_scaled_finds_the_scale(skew):
    plus, minus = (0.6 * value for value in residuals(0.03, skew, 2.5))
    zero = 0.3 * math.hypot(0.03, math.radians(skew))
    scale, delta, gain = readings.recover_scaled(plus, minus, zero, 2.5)
    assert scale == pytest.approx(0.3, rel=1e-9)
    assert delta == pytest.approx(skew, abs=1e-9)
    assert gain == pytest.approx(0.03, abs=1e-9)


def test_recover_scaled_rejects_a_flat_pair():
    with pytest.raises(MeasureError):
        readings.recover_scaled(0.01, 0.01, 0.02, 2.5)


def test_recover_rejects_impossible_pairs():
    with pytest.raises(MeasureError):
        readings.recover(0.001, 0.001, 2.5)
    with pytest.raises(MeasureError):
        readings.recover(0.0, 0.02, 2.5)
    with pytest.raises(MeasureError):
        readings.recover(0.02, 0.02, 0.0)

# ----------------------------------------------------------------------------
# Drain phasors
# ----------------------------------------------------------------------------

def test_fundamentals_of_known_tones():
    wave = trial_wave(40e-9, 1.1j, -0.9j, 0.02 + 0.01j, 0.5)
    phasors = readings.fundamentals(wave, 40e-9)
    assert phasors["drain_a"] == pytest.approx(1.1j, abs=1e-3)
    assert phasors["drain_b"] == pytest.approx(-0.9j, abs=1e-3)
    assert phasors["out"] == pytest.approx(0.02 + 0.01j, abs=1e-4)

# ----------------------------------------------------------------------------
# Runs, with the simulator replaced by known waves
# ----------------------------------------------------------------------------

def fake_branch(pins):
    def simulate(folder, name, segment, stop, params, steps="tight", vdrive=1.2):
        branch = name[0]
        active, idle = (1.2, -0.9) if branch == "a" else (-0.9, 1.2)
        level = pins["off"] if vdrive == 0 else pins[branch]
        return trial_wave(stop, 1j * active, 1j * idle, 0.05 if branch == "a" else 0.04, level), 10.0
    return simulate


def test_branch_alone_reads_on_less_off(monkeypatch, tmp_path):
    monkeypatch.setattr(readings, "simulate", fake_branch({"off": 0.50, "a": 0.53, "b": 0.52}))
    result = readings.branch_alone(tmp_path, 18, 20)
    assert result["a_alone_pin_mv"] == pytest.approx(30.0, abs=1e-6)
    assert result["b_alone_pin_mv"] == pytest.approx(20.0, abs=1e-6)
    assert result["pin_b_over_a_pct"] == pytest.approx(-100 / 3, abs=1e-4)
    assert result["a_alone_drain_a_v"] == pytest.approx(1.2, rel=1e-3)
    assert result["b_alone_drain_a_v"] == pytest.approx(0.9, rel=1e-3)
    assert result["out_b_over_a_pct"] == pytest.approx(-20.0, rel=1e-3)


def fake_null(gain, scale=0.5):
    def simulate(folder, name, segment, stop, params, steps="tight", vdrive=1.2):
        # every trial holds code 255, so the null readings have all 16 units on
        code, test, _, skew = segment
        assert code == 255, f"{name} holds code {code}"
        if test == 0:
            drain_a = drain_b = 1.0
        else:
            drain_a = 1j
            drain_b = (1 + gain) * cmath.exp(1j * math.radians(-90 + skew))
        out = 0.5 * (drain_a + drain_b) if test == 0 else scale * (drain_a + drain_b)
        return trial_wave(stop, drain_a, drain_b, out, 0.5 if vdrive == 0 else 0.48), 10.0
    return simulate


def test_null_pair_recovers_the_planted_sample(monkeypatch, tmp_path):
    monkeypatch.setattr(readings, "simulate", fake_null(-0.03))
    result = readings.null_pair(tmp_path, skew_deg=1.5, shunt=2000.0, offset_deg=2.5)
    assert result["gain_error_planted_pct"] == pytest.approx(3.0, abs=1e-3)
    assert result["skew_recovered_deg"] == pytest.approx(1.5, abs=0.05)
    assert result["gain_error_recovered_pct"] == pytest.approx(3.0, abs=0.1)
    assert result["residual_plus_dbc"] > result["residual_minus_dbc"]
    assert result["pin_plus_mv"] == pytest.approx(-20.0, abs=1e-6)
    assert result["scale_per_rad"] == pytest.approx(0.5, rel=0.02)


def test_null_pair_scaled_recovery_survives_another_scale(monkeypatch, tmp_path):
    monkeypatch.setattr(readings, "simulate", fake_null(-0.03, scale=0.6))
    result = readings.null_pair(tmp_path, skew_deg=1.5, shunt=2000.0, offset_deg=2.5)
    assert result["scale_per_rad"] == pytest.approx(0.6, rel=0.02)
    assert result["skew_scaled_deg"] == pytest.approx(1.5, abs=0.05)
    assert result["gain_error_scaled_pct"] == pytest.approx(3.0, abs=0.1)
    assert result["skew_recovered_deg"] == pytest.approx(1.5 * 1.44, abs=0.1)

# ----------------------------------------------------------------------------
# Decks and inputs
# ----------------------------------------------------------------------------

def test_network_parameters_are_replaced_alone():
    text = testpin.network_text({"qchoke_a": 18, "rshunt_b": 2000})
    assert ".param qchoke_a  = 18\n" in text
    assert ".param qchoke    = 20\n" in text
    assert ".param rshunt_b  = 2000\n" in text


def test_unknown_network_parameter_fails():
    with pytest.raises(TrialError):
        testpin.network_text({"qchoke_c": 18})


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert readings.main(["branch"]) == 2


def test_garbled_trial_fails(monkeypatch, tmp_path):
    def simulate(*args, **kwargs):
        raise TrialError("ngspice failed")
    monkeypatch.setattr(readings, "simulate", simulate)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readings.main(["null_pair"]) == 1


def test_garbled_waveform_from_ngspice_fails(monkeypatch, tmp_path):
    cases = pathlib.Path(__file__).resolve().parent / "cases"

    class Result:
        returncode = 0
        stdout = "Transient analysis time = 1.0\n"
        stderr = ""

    def run(command, cwd, **kwargs):
        (pathlib.Path(cwd) / "reference.dat").write_text((cases / "garbled.dat").read_text())
        return Result()

    monkeypatch.setattr(testpin.subprocess, "run", run)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(MeasureError):
        readings.simulate(tmp_path, "reference", (255, 0, None, 0.0), 30e-9, {})
