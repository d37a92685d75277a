# ----------------------------------------------------------------------------
# test_detector_mismatch.py  known answers of the detector's mismatch bench
# and of the drain spectra that the test-pin bench writes
# ----------------------------------------------------------------------------

import json
import math
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import detector_mismatch as dm                             # noqa: E402
import drain_spectra                                       # noqa: E402
import testpin                                             # noqa: E402
from measure import F0, MeasureError                       # noqa: E402

STOP = 60e-9


def spectrum(dc=1.5, tones=((1.6, 40.0), (0.19, 50.0))):
    return [dc, [list(tone) for tone in tones]]


def levels(residual_40=-39.8, residual_30=-30.2):
    data = {level: {"residual_dbc": None, "drain_a": spectrum(), "drain_b": spectrum()}
            for level in dm.LEVELS}
    data["40"]["residual_dbc"] = residual_40
    data["30"]["residual_dbc"] = residual_30
    return data


# ----------------------------------------------------------------------------
# Interpolation in the squared residual
# ----------------------------------------------------------------------------

def reading(dbc, offset=0.020, slope=-30.0):
    """A pin that falls in proportion to the squared residual."""
    return offset + slope * 10 ** (dbc / 10)


@pytest.mark.parametrize("order", [(-39.6, -30.3), (-30.3, -39.6)])
def test_interpolation_is_exact_on_a_square_law_in_either_order(order):
    points = [(dbc, reading(dbc)) for dbc in order]
    assert dm.at_residual(points, -40.0) == pytest.approx(reading(-40.0), abs=1e-12)
    assert dm.at_residual(points, -30.0) == pytest.approx(reading(-30.0), abs=1e-12)


def test_interpolation_is_not_linear_in_decibels():
    # halfway in dB between -40 and -30 is not halfway in value
    points = [(-40.0, 0.0), (-30.0, 1.0)]
    assert dm.at_residual(points, -35.0) == pytest.approx((10 ** -3.5 - 1e-4) / (1e-3 - 1e-4))


def test_interpolation_needs_two_distinct_residuals():
    with pytest.raises(MeasureError):
        dm.at_residual([(-30.0, 0.1), (-30.0, 0.2)], -40.0)
    with pytest.raises(MeasureError):
        dm.at_residual([(-30.0, 0.1)], -40.0)
    with pytest.raises(MeasureError):
        dm.at_residual([(-30.0, float("nan")), (-40.0, 0.2)], -40.0)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_of_a_falling_reading():
    data = levels()
    readings = {
        "off": {"pin": 0.300, "difference": 0.0020},
        "40":  {"pin": 0.300 + reading(-39.8, 0.0, -20.0), "difference": 0.0020 + 0.1e-3},
        "30":  {"pin": 0.300 + reading(-30.2, 0.0, -20.0), "difference": 0.0020 + 1.0e-3},
    }
    figures = dm.figures_of(data, readings)
    expected = 1e3 * (reading(-40.0, 0.0, -20.0) - reading(-30.0, 0.0, -20.0))
    assert figures["separation_mv"] == pytest.approx(expected, rel=1e-9)
    assert figures["separation_mv"] == pytest.approx(18.0, rel=1e-9)
    assert figures["pin_off_v"] == pytest.approx(0.300)
    assert figures["offset_mv"] == pytest.approx(2.0)
    assert figures["shift_30_mv"] > figures["shift_40_mv"] > 0


def test_a_rising_reading_gives_a_negative_separation():
    data = levels()
    readings = {"off": {"pin": 0.3, "difference": 0.0},
                "40":  {"pin": 0.301, "difference": 1e-4},
                "30":  {"pin": 0.310, "difference": 1e-3}}
    assert dm.figures_of(data, readings)["separation_mv"] < 0


def test_end_levels_read_the_last_two_nanoseconds():
    time = np.linspace(0, STOP, 60001)
    pin = np.where(time > STOP - dm.READ_TIME, 0.25, 0.40)
    wave = {"time": time, dm.PIN: pin, dm.NODES["follower"]: 0.33 + 0 * time,
            dm.NODES["replica"]: 0.32 + 0 * time}
    result = dm.end_levels(wave)
    assert result["pin"] == pytest.approx(0.25, abs=1e-3)
    assert result["difference"] == pytest.approx(0.010, abs=1e-9)


def test_end_levels_of_a_short_trace_fail():
    time = np.linspace(0, 40e-9, 1001)
    wave = {"time": time, dm.PIN: 0 * time, dm.NODES["follower"]: 0 * time,
            dm.NODES["replica"]: 0 * time}
    with pytest.raises(MeasureError):
        dm.end_levels(wave)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

TOP = """* top
xbias iref vbias vss bias_replica
xdetector drain_a drain_b det_en
+ test_pin vdd vdrain vss env_detector
xwires rf_a vss wire_loads
"""


def test_instance_line_joins_its_continuation():
    assert dm.instance_line(TOP) == \
        "xdetector drain_a drain_b det_en test_pin vdd vdrain vss env_detector"


def test_missing_or_doubled_instance_fails():
    with pytest.raises(testpin.TrialError):
        dm.instance_line("xbias a b bias_replica\n")
    with pytest.raises(testpin.TrialError):
        dm.instance_line(TOP + "xdetector a b c d e f g env_detector\n")
    with pytest.raises(testpin.TrialError):
        dm.instance_line("xdetector a b c d e f g bias_replica\n")


def test_corner_spectra_read_and_garbled():
    data = {"corners": {"tt": levels()}}
    assert dm.corner_spectra(data, "tt")["30"]["residual_dbc"] == -30.2
    with pytest.raises(testpin.TrialError):
        dm.corner_spectra(data, "nokit_corner")
    broken = {"corners": {"tt": levels()}}
    broken["corners"]["tt"]["40"]["drain_b"] = [1.5, [[0.1]]]
    with pytest.raises(testpin.TrialError):
        dm.corner_spectra(broken, "tt")
    broken = {"corners": {"tt": levels()}}
    del broken["corners"]["tt"]["off"]
    with pytest.raises(testpin.TrialError):
        dm.corner_spectra(broken, "tt")
    broken = {"corners": {"tt": levels(residual_30=None)}}
    with pytest.raises(testpin.TrialError):
        dm.corner_spectra(broken, "tt")


def test_missing_spectra_file_fails(tmp_path):
    with pytest.raises(testpin.TrialError):
        dm.read_spectra(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(testpin.TrialError):
        dm.read_spectra(tmp_path / "bad.json")


def row_corners():
    """Corners of the row that the detector's mismatch bench feeds."""
    rows = tomllib.loads((ROOT / "signoff" / "outphaser.toml").read_text())["spec"]
    found = [row["corners"] for row in rows if row["name"] == "test_pin_separation_mismatch"]
    assert len(found) == 1
    return found[0]


def test_committed_spectra_hold_every_corner():
    data = dm.read_spectra()
    for corner in row_corners():
        found = dm.corner_spectra(data, corner)
        assert -41 < found["40"]["residual_dbc"] < -39
        assert -31 < found["30"]["residual_dbc"] < -29


def test_source_line_rebuilds_its_spectrum():
    line = dm.source_line("drain_a", [1.5, [[1.6, 40.0], [0.2, -30.0]]])
    expression = line.split("v = ", 1)[1].replace("pi", "math.pi").replace("time/1n", "time/1e-9")
    for t in (2.1e-9, 3.7e-9):
        value = eval(expression, {"math": math, "min": min, "cos": math.cos, "time": t})
        expected = 1.5 + 1.6 * math.cos(2 * math.pi * F0 * t + math.radians(40.0)) \
            + 0.2 * math.cos(4 * math.pi * F0 * t + math.radians(-30.0))
        assert value == pytest.approx(expected, abs=1e-9)


# ----------------------------------------------------------------------------
# Drain spectra of the test-pin bench
# ----------------------------------------------------------------------------

def test_drain_spectrum_of_known_tones():
    stop = 40e-9
    time = np.linspace(0, stop, 40001)
    a = 1.49 + 1.6 * np.cos(2 * math.pi * F0 * time + math.radians(44)) \
        + 0.19 * np.cos(4 * math.pi * F0 * time + math.radians(-120))
    b = 1.48 - 1.5 * np.cos(2 * math.pi * F0 * time + math.radians(44))
    result = testpin.drain_spectrum({"time": time, "v(drain_a)": a, "v(drain_b)": b}, stop)
    dc, tones = result["drain_a"]
    assert dc == pytest.approx(1.49, abs=1e-4)
    assert tones[0] == pytest.approx([1.6, 44.0], abs=1e-3)
    assert tones[1] == pytest.approx([0.19, -120.0], abs=1e-2)
    assert len(tones) == testpin.HARMONICS
    dc, tones = result["drain_b"]
    assert tones[0][0] == pytest.approx(1.5, abs=1e-4)
    assert tones[0][1] == pytest.approx(44.0 - 180.0, abs=1e-3)


def test_collect_fails_on_a_missing_corner(tmp_path):
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold"]
    for corner in corners[:-1]:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "drain_spectra.json").write_text(json.dumps(levels()))
    with pytest.raises(SystemExit):
        drain_spectra.collect(tmp_path, "run", corners)
    assert set(drain_spectra.collect(tmp_path, "run", corners[:-1])["corners"]) == \
        set(corners[:-1])


def test_collect_command_needs_its_corners(tmp_path):
    assert drain_spectra.main(["drain_spectra.py", str(tmp_path), "out.json", "run"]) == 2
    assert drain_spectra.main(["drain_spectra.py", str(tmp_path), "out.json", "run",
                               "tt,"]) == 2


def test_deck_loads_the_test_pin():
    text = dm.deck_text("x", "xdetector a b c env_detector", {d: spectrum() for d in dm.DRAINS},
                        "header.spice", "net.spice", 20e-12)
    assert f".include {dm.TEST_PIN_LOAD}" in text
    load = dm.TEST_PIN_LOAD.read_text()
    for element in ("test_pin 0 100f", "test_pin 0 1meg", "test_pin 0 10p"):
        assert element in load
