# ----------------------------------------------------------------------------
# test_drives.py  drive edges at segment ends
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import drives                                             # noqa: E402

PERIOD = drives.PERIOD


def last_rise(points, before):
    rises = [time for (time, level), (_, previous) in zip(points[1:], points)
             if level > previous and time <= before]
    return rises[-1]


@pytest.mark.parametrize("bench", ["peak", "function", "null"])
@pytest.mark.parametrize("branch", ["a", "b"])
def test_last_segment_is_driven_to_the_stop(bench, branch):
    segments = drives.SEQUENCES[bench]
    stop = len(segments) * drives.SEGMENT
    points = drives.square_wave(segments, branch)
    assert stop - last_rise(points, stop) < PERIOD


@pytest.mark.parametrize("branch", ["a", "b"])
def test_earlier_segment_stops_before_the_next_starts(branch):
    segments = drives.SEQUENCES["null"]
    points = drives.square_wave(segments, branch)
    change = drives.SEGMENT + drives.LATCH
    rise = last_rise(points, change)
    assert rise + PERIOD <= change
    assert change - rise < 2 * PERIOD


def test_square_wave_levels_and_edges():
    points = drives.square_wave([(255, 0, None, 0.0)], "a", segment=4e-9)
    assert {level for _, level in points} == {0.0, drives.VDRIVE}
    times = [time for time, _ in points]
    assert times == sorted(times)
    edges = [(later - earlier, level) for (earlier, previous), (later, level)
             in zip(points, points[1:]) if level != previous]
    assert all(duration == pytest.approx(drives.EDGE) for duration, _ in edges)
    highs = [later - earlier for (earlier, previous), (later, level)
             in zip(points, points[1:]) if level == previous == drives.VDRIVE]
    assert all(high == pytest.approx(PERIOD / 2 - drives.EDGE) for high in highs)


def test_segments_with_the_drives_off_hold_them_low():
    segments = [(0, 0, drives.OFF, 0.0), (255, 0, None, 0.0), (128, 0, drives.OFF, 0.0)]
    lengths = [20e-9, 30e-9, 20e-9]
    points = drives.square_wave(segments, "a", segment=lengths)
    rises = [time for (time, level), (_, previous) in zip(points[1:], points) if level > previous]
    assert rises and min(rises) >= 20e-9 and max(rises) < 50e-9 + drives.LATCH
    assert points[-1][1] == 0.0


def test_segment_lengths_set_the_word_changes():
    segments = [(0, 0, drives.OFF, 0.0), (255, 0, None, 0.0)]
    text = drives.logic_level(segments, lambda s: s[0] & 1, segment=[20e-9, 30e-9])
    assert text.startswith("0 {0*vdd} 2.000000e-08 {0*vdd} 2.010000e-08 {1*vdd}")
    with pytest.raises(ValueError):
        drives.boundaries(segments, [20e-9])
    with pytest.raises(ValueError):
        drives.boundaries(segments, [20e-9, 0.0])


@pytest.mark.parametrize("code, phi, common", [(0, 0.0, 30.0), (50, 0.0, 25.0), (100, 40.0, 20.0),
                                               (224, 70.0, 4.0)])
def test_am_pm_correction_leads_both_drives_alike(monkeypatch, code, phi, common):
    # 50 lies halfway between 30 deg at code 0 and 20 deg at code 100
    monkeypatch.setattr(drives.encoding, "AM_PM_TABLE_DEG", {0: 30.0, 100: 20.0, 255: 0.0})
    lead_a, lead_b = drives.lead_angles(code, phi, 0.0)
    assert (lead_a, lead_b) == pytest.approx((90.0 - phi + common, -90.0 + phi + common), abs=1e-9)
    skewed_a, skewed_b = drives.lead_angles(code, phi, 2.0)
    assert skewed_b - lead_b == pytest.approx(2.0) and skewed_a == pytest.approx(lead_a)


def test_full_scale_drives_are_in_phase_without_correction():
    assert drives.lead_angles(255, None, 0.0) == pytest.approx((0.0, 0.0), abs=1e-9)
    lead_a, lead_b = drives.lead_angles(128, None, 0.0)
    common = math.degrees(drives.encoding.am_pm_correction(128))
    assert (lead_a + lead_b) / 2 == pytest.approx(common, abs=1e-9)
    assert (lead_a - lead_b) / 2 == pytest.approx(90.0 - math.degrees(drives.encoding.angle(128)),
                                                  abs=1e-9)
