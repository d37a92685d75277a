# ----------------------------------------------------------------------------
# test_drives.py  drive edges at segment ends
# ----------------------------------------------------------------------------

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
