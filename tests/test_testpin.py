# ----------------------------------------------------------------------------
# test_testpin.py  known answers of the test-pin trim bench
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import testpin                                            # noqa: E402
from measure import F0, MeasureError, read_wrdata         # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
STOP  = 40e-9


def pin_trace(level, slope, stop=STOP, points=8001):
    time = np.linspace(0, stop, points)
    return {"time": time, "v(test_pin)": level + slope * (time - stop)}


# ----------------------------------------------------------------------------
# Pin reading
# ----------------------------------------------------------------------------

def test_pin_level_and_slope_of_a_ramp():
    slope = 2e6                                   # 2 mV/ns
    level, fitted = testpin.pin_reading(pin_trace(0.48, slope), STOP)
    assert fitted == pytest.approx(slope, rel=1e-6)
    assert level == pytest.approx(0.48 - slope * testpin.READ_TIME / 2, abs=1e-6)


def test_pin_slope_keeps_its_sign():
    _, falling = testpin.pin_reading(pin_trace(0.48, -5e5), STOP)
    assert falling == pytest.approx(-5e5, rel=1e-6)


def test_pin_trace_that_ends_early_fails():
    wave = pin_trace(0.48, 0.0, stop=30e-9)
    with pytest.raises(MeasureError):
        testpin.pin_reading(wave, STOP)


# ----------------------------------------------------------------------------
# Residual and second harmonics
# ----------------------------------------------------------------------------

def test_residual_of_a_known_tone():
    time = np.linspace(0, STOP, 16001)
    wave = {"time": time, "v(out)": 0.0316228 * np.sin(2 * math.pi * F0 * time + 0.3)}
    assert testpin.residual_dbc(wave, STOP, 1.0) == pytest.approx(-30.0, abs=0.01)


def test_second_harmonics_at_tap_and_gates():
    time = np.linspace(0, STOP, 16001)
    tone = lambda amplitude: 1.2 + 0.02 * np.cos(2 * math.pi * F0 * time) \
        + amplitude * np.cos(4 * math.pi * F0 * time + 0.7)
    wave = {"time": time, testpin.TAP: tone(0.200),
            testpin.GATES["low"]: tone(0.110), testpin.GATES["high"]: tone(0.125)}
    result = testpin.second_harmonics(wave, STOP)
    assert result["tap"] == pytest.approx(0.200, rel=1e-3)
    assert result["gate_low"] == pytest.approx(0.110, rel=1e-3)
    assert result["gate_high"] == pytest.approx(0.125, rel=1e-3)


# ----------------------------------------------------------------------------
# Residual causes and trim steps
# ----------------------------------------------------------------------------

CALIBRATION = {"skew": 3.0, "conductance": 2e-3}


def test_mixed_case_splits_at_its_angle():
    skew, conductance = testpin.cause("mixed", 0.5, CALIBRATION, angle_deg=45)
    assert skew == pytest.approx(0.5 * 3.0 / math.sqrt(2))
    assert conductance == pytest.approx(0.5 * 2e-3 / math.sqrt(2))
    skew, conductance = testpin.cause("mixed", 1.0, CALIBRATION, angle_deg=30)
    assert skew == pytest.approx(3.0 * math.cos(math.radians(30)))
    assert conductance == pytest.approx(2e-3 * 0.5)


def test_single_causes_and_their_signs():
    assert testpin.cause("skew+", 2.0, CALIBRATION) == (6.0, 0.0)
    assert testpin.cause("skew-", 2.0, CALIBRATION) == (-6.0, 0.0)
    assert testpin.cause("gain", 2.0, CALIBRATION) == (0.0, 4e-3)


def test_bad_case_or_scale_fails():
    with pytest.raises(testpin.TrialError):
        testpin.cause("phase", 1.0, CALIBRATION)
    with pytest.raises(testpin.TrialError):
        testpin.cause("gain", -1.0, CALIBRATION)
    with pytest.raises(testpin.TrialError):
        testpin.cause("gain", float("nan"), CALIBRATION)


def test_next_scale_corrects_the_miss():
    assert testpin.next_scale(1.0, -28.0, -30.0) == pytest.approx(10 ** (-2 / 20))
    assert testpin.next_scale(1.0, -33.0, -30.0) == pytest.approx(10 ** (3 / 20))
    assert testpin.next_scale(0.8, -30.1, -40.0) == pytest.approx(0.8 * 10 ** (-9.9 / 20))


def test_open_shunt_for_no_gain_error():
    assert testpin.shunt_ohms(0.0) == 1e12
    assert testpin.shunt_ohms(2e-3) == pytest.approx(500.0)


# ----------------------------------------------------------------------------
# Separation
# ----------------------------------------------------------------------------

def test_separation_of_each_case():
    readings = {"skew+": {-30.0: {"pin": 0.470}, -40.0: {"pin": 0.482}},
                "gain":  {-30.0: {"pin": 0.476}, -40.0: {"pin": 0.483}}}
    result = testpin.separation(readings, 0.480)
    assert result["skew+"] == pytest.approx(0.012)
    assert result["gain"] == pytest.approx(0.007)


def test_smallest_of_four_in_either_order():
    cases = {"skew+": 0.014, "skew-": 0.013, "gain": 0.004, "mixed": 0.009}
    assert testpin.smallest(cases) == 0.004
    assert testpin.smallest(dict(reversed(list(cases.items())))) == 0.004


def test_smallest_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        testpin.smallest({})
    with pytest.raises(MeasureError):
        testpin.smallest({"skew+": 0.010, "gain": float("nan")})


# ----------------------------------------------------------------------------
# Decks, logs and inputs
# ----------------------------------------------------------------------------

def test_step_settings_in_the_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    relaxed = testpin.deck_text("trial", STOP, "relaxed")
    tight = testpin.deck_text("trial", STOP, "tight")
    model = testpin.deck_text("trial", STOP, "model")
    assert "set xtrtol=7" in relaxed and "0 20p" in relaxed
    assert "set xtrtol=15" in model and "0 20p" in model and "xtrtol=7" not in model
    assert "xtrtol" not in tight and "0 20p" not in tight
    assert ".param rshunt_b  = 500" in testpin.deck_text("trial", STOP, "tight", {"rshunt_b": 500})


def test_cpu_seconds_from_the_log():
    assert testpin.cpu_seconds("Transient analysis time = 42.5\n") == pytest.approx(42.5)
    with pytest.raises(testpin.TrialError):
        testpin.cpu_seconds("no timing here\n")


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "garbled.dat", ["v(out)"])


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert testpin.main([]) == 2


def test_mixed_without_its_calibration_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert testpin.main(["--cases", "mixed"]) == 2


# ----------------------------------------------------------------------------
# Trim solver
# ----------------------------------------------------------------------------

SLOPE  = 0.0316 * np.exp(1j * math.radians(20))
OFFSET = 0.0040 * np.exp(1j * math.radians(100))


def model(scale):
    return SLOPE * scale + OFFSET


def test_solver_lands_on_target_despite_a_nominal_residual():
    for target, scales in ((-30.0, (1.0, 0.8)), (-40.0, (0.35, 0.25))):
        points = [(scale, model(scale)) for scale in scales]
        scale = testpin.solve_scale(points, target)
        assert 20 * math.log10(abs(model(scale))) == pytest.approx(target, abs=1e-6)


def test_solver_ignores_points_far_from_the_target():
    points = [(1.0, model(1.0)), (1.2, 0.9 * model(1.2)), (0.3, model(0.3))]
    proportional = testpin.next_scale(0.3, 20 * math.log10(abs(model(0.3))), -40.0)
    assert testpin.solve_scale(points, -40.0) == pytest.approx(proportional)


def test_solver_takes_the_root_near_the_last_scale():
    slope, offset = 0.03, -0.02
    line = lambda scale: slope * scale + offset + 0j
    high = [(1.05, line(1.05)), (1.1, line(1.1))]
    low = [(0.3, line(0.3)), (0.25, line(0.25))]
    assert testpin.solve_scale(high, -40.0) == pytest.approx((0.02 + 0.01) / 0.03)
    assert testpin.solve_scale(low, -40.0) == pytest.approx((0.02 - 0.01) / 0.03)


def test_solver_with_one_point_scales_in_proportion():
    points = [(1.0, 0.0316228 + 0j)]
    assert testpin.solve_scale(points, -40.0) == pytest.approx(10 ** (-10 / 20), rel=1e-4)


def test_solver_without_points_fails():
    with pytest.raises(testpin.TrialError):
        testpin.solve_scale([], -30.0)


def test_residual_phasor_needs_a_full_scale():
    time = np.linspace(0, STOP, 4001)
    wave = {"time": time, "v(out)": 0.01 * np.sin(2 * math.pi * F0 * time)}
    with pytest.raises(MeasureError):
        testpin.residual_phasor(wave, STOP, 0.0)


def test_solver_fits_every_point_of_the_case():
    scales = [0.45, 0.2, 0.35, 0.3]
    points = [(scale, model(scale)) for scale in scales]
    scale = testpin.solve_scale(points, -40.0)
    assert 20 * math.log10(abs(model(scale))) == pytest.approx(-40.0, abs=1e-6)


def test_simulate_splits_a_list_into_equal_segments(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(testpin.subprocess, "run", lambda *args, **kwargs: (_ for _ in ()).throw(
        testpin.TrialError("stopped before ngspice")))
    with pytest.raises(testpin.TrialError):
        testpin.simulate(tmp_path, "two", [(255, 0, None, 0.0), (0, 2, 0.0, 0.0)], 120e-9, "relaxed")
    drive = (tmp_path / "two.inc").read_text()
    assert ".param t_stop = 1.200000e-07" in drive
    assert "Segments: code 255 test 0 to 60 ns, code 0 test 2 to 120 ns" in drive


def test_run_command_prints_figures_or_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert testpin.run_command("x.py", lambda folder: {"width_um": 2.5}) == 0
    assert "width_um = 2.5" in capsys.readouterr().out

    def broken(folder):
        raise testpin.MeasureError("no window")
    assert testpin.run_command("x.py", broken) == 1

    def odd(folder):
        raise KeyError("own error")
    assert testpin.run_command("x.py", odd, (KeyError,)) == 1
    with pytest.raises(KeyError):
        testpin.run_command("x.py", odd)
