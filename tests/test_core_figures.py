# ----------------------------------------------------------------------------
# test_core_figures.py  known answers of the core_null residual
# ----------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
CASES   = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import core_figures                                       # noqa: E402
from measure import F0, PERIOD, MeasureError              # noqa: E402


def two_segments(peak, null, stop_periods=60.5, points=30000):
    """Output that carries `peak` volts of fundamental up to the end of the
    peak segment and `null` volts after it, on an uneven time grid."""
    rng = np.random.default_rng(5)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop_periods * PERIOD])
    amplitude = np.where(time <= core_figures.PEAK_STOP, peak, null)
    return {"time": time, "v(out)": amplitude * np.sin(2 * math.pi * F0 * time + 0.4) + 0.01}


def write_wave(folder, wave):
    lines = [" time v(out)"] + [f" {t:.10e} {v:.10e}" for t, v in zip(wave["time"], wave["v(out)"])]
    (folder / "core_null.dat").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_residual_of_known_levels():
    assert core_figures.residual_dbc(two_segments(1.3, 0.013)) == pytest.approx(-40.0, abs=0.05)


def test_segments_in_the_right_order():
    assert core_figures.residual_dbc(two_segments(0.013, 1.3)) == pytest.approx(40.0, abs=0.05)


def test_half_amplitude_is_six_db():
    assert core_figures.residual_dbc(two_segments(1.0, 0.5)) == pytest.approx(-6.02, abs=0.05)


def test_printed_figure(tmp_path):
    write_wave(tmp_path, two_segments(1.0, 0.01, points=12000))
    result = subprocess.run([sys.executable, str(BENCHES / "core_figures.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, check=True)
    name, value = result.stdout.strip().split(" = ")
    assert name == "residual_dbc"
    assert float(value) == pytest.approx(-40.0, abs=0.1)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_dead_core_never_reads_as_a_null():
    try:
        value = core_figures.residual_dbc(two_segments(0.0, 0.0))
    except MeasureError:
        return
    assert value > -30


def test_short_transient_fails():
    with pytest.raises(MeasureError):
        core_figures.residual_dbc(two_segments(1.0, 0.01, stop_periods=55))


@pytest.mark.parametrize("content", [None, (CASES / "garbled.dat").read_text()])
def test_missing_or_garbled_file_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "core_null.dat").write_text(content)
    result = subprocess.run([sys.executable, str(BENCHES / "core_figures.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "residual_dbc" not in result.stdout
