# ----------------------------------------------------------------------------
# test_measure.py  known answers of the waveform measurements
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure                                            # noqa: E402
from measure import F0, PERIOD, MeasureError              # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def uneven_time(stop, points=4000, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop])


# ----------------------------------------------------------------------------
# Phasor, mean and levels
# ----------------------------------------------------------------------------

def test_phasor_amplitude_and_phase():
    time = uneven_time(30e-9)
    wave = 0.4 + 0.7 * np.cos(2 * math.pi * F0 * time + math.radians(30)) \
        + 0.2 * np.cos(4 * math.pi * F0 * time)
    start, stop = measure.window(time, 30e-9, 10)
    value = measure.phasor(time, wave, start, stop)
    assert abs(value) == pytest.approx(0.7, rel=2e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(30, abs=0.5)
    second = measure.phasor(time, wave, start, stop, harmonic=2)
    assert abs(second) == pytest.approx(0.2, rel=1e-2)


def test_phasor_sign_of_a_lagging_sine():
    time = uneven_time(10 * PERIOD)
    wave = np.sin(2 * math.pi * F0 * time)
    value = measure.phasor(time, wave, 0.0, 10 * PERIOD)
    assert math.degrees(np.angle(value)) == pytest.approx(-90, abs=0.5)


def test_mean_of_offset_sine():
    time = uneven_time(10 * PERIOD)
    wave = 0.45 + 0.5 * np.sin(2 * math.pi * F0 * time)
    assert measure.mean(time, wave, 0.0, 10 * PERIOD) == pytest.approx(0.45, abs=1e-4)


@pytest.mark.parametrize("angle, wrapped", [(30, 30), (-30, -30), (180, 180), (-180, 180),
                                            (190, -170), (-190, 170), (540, 180), (359, -1), (0, 0)])
def test_wrap_degrees(angle, wrapped):
    assert measure.wrap_degrees(angle) == pytest.approx(wrapped)


@pytest.mark.parametrize("turn", [30.0, -30.0, 170.0, -100.0])
def test_phase_against_a_reference(turn):
    time = uneven_time(30e-9)
    reference = 0.4 + 0.45 * np.cos(2 * math.pi * F0 * time + 1.1)
    signal = 1.5 + 2.0 * np.cos(2 * math.pi * F0 * time + 1.1 + math.radians(turn)) \
        + 0.3 * np.cos(4 * math.pi * F0 * time)
    start, stop = measure.window(time, 30e-9, 10)
    assert measure.phase_against(time, signal, reference, start, stop) == pytest.approx(turn, abs=0.3)
    assert measure.phase_against(time, reference, signal, start, stop) == pytest.approx(-turn, abs=0.3)


def test_phase_against_a_flat_signal_fails():
    time = uneven_time(10 * PERIOD)
    signal = np.cos(2 * math.pi * F0 * time)
    flat = np.full_like(time, 0.4)
    with pytest.raises(MeasureError):
        measure.phase_against(time, signal, flat, 0.0, 10 * PERIOD)
    with pytest.raises(MeasureError):
        measure.phase_against(time, flat, signal, 0.0, 10 * PERIOD)


@pytest.mark.parametrize("level, bit", [(1.2, 1), (1.0, 1), (0.0, 0), (0.2, 0)])
def test_logic_bit_of_a_settled_net(level, bit):
    time = uneven_time(10 * PERIOD)
    values = np.full_like(time, level) + 0.02 * np.sin(2 * math.pi * F0 * time)
    assert measure.logic_bit(time, values, 1.2, 0.0, 10 * PERIOD) == bit


@pytest.mark.parametrize("level", [0.6, 0.5, 0.7])
def test_logic_bit_at_mid_rail_fails(level):
    time = uneven_time(10 * PERIOD)
    with pytest.raises(MeasureError):
        measure.logic_bit(time, np.full_like(time, level), 1.2, 0.0, 10 * PERIOD)


def test_logic_bit_without_a_supply_fails():
    time = uneven_time(10 * PERIOD)
    with pytest.raises(MeasureError):
        measure.logic_bit(time, np.full_like(time, 1.2), 0.0, 0.0, 10 * PERIOD)
    with pytest.raises(MeasureError):
        measure.logic_bit(time, np.full_like(time, 1.2), float("nan"), 0.0, 10 * PERIOD)


def test_power_and_ratio():
    assert measure.power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert measure.power_dbm(2.0) == pytest.approx(16.0206, abs=1e-3)
    assert measure.ratio_db(0.1, 1.0) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        measure.power_dbm(0.0)


def test_window_outside_transient_fails():
    time = np.linspace(0, 3e-9, 100)
    with pytest.raises(MeasureError):
        measure.window(time, 30e-9, 10)

# ----------------------------------------------------------------------------
# Tracking error and source resistance
# ----------------------------------------------------------------------------

def test_tracking_error_picks_the_worst_in_either_order():
    exact = {code: 0.9 * code / 255 for code in (64, 128, 255)}
    assert measure.tracking_error_db(exact) == pytest.approx(0.0, abs=1e-12)

    off = dict(exact)
    off[64] *= 2.0
    off[128] *= 1.1
    assert measure.tracking_error_db(off) == pytest.approx(6.0206, abs=1e-3)
    reversed_order = dict(reversed(list(off.items())))
    assert measure.tracking_error_db(reversed_order) == pytest.approx(6.0206, abs=1e-3)

    low = dict(exact)
    low[128] *= 0.5
    assert measure.tracking_error_db(low) == pytest.approx(6.0206, abs=1e-3)


def test_tracking_error_needs_full_scale():
    with pytest.raises(MeasureError):
        measure.tracking_error_db({64: 0.2, 128: 0.4})


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(out) i(l1)\n 0 1 2\n 1e-9 3 4\n")
    wave = measure.read_wrdata(path, ["v(out)", "i(l1)"])
    assert list(wave["v(out)"]) == [1, 3]
    assert list(wave["time"]) == [0, 1e-9]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.dat", ["v(out)"])


def test_read_wrdata_garbled_line():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "garbled.dat", ["v(out)"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(out)\n 0 1\n 1e-9 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(out)", "i(l1)"])


def test_read_wrdata_ragged_rows(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(out)\n 0 1\n 1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(out)"])


def test_transient_cpu_seconds():
    log = "Total analysis time (seconds) = 99\nTransient analysis time = 7.25\n"
    assert measure.transient_cpu_seconds(log) == pytest.approx(7.25)
    with pytest.raises(MeasureError):
        measure.transient_cpu_seconds("Total analysis time (seconds) = 99\n")
