# ----------------------------------------------------------------------------
# test_driver_figures.py  known answers of the driver mismatch figures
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

import driver_figures                                     # noqa: E402
from measure import F0, MeasureError                      # noqa: E402


def gates(delay_a, delay_b, amplitude_a, amplitude_b, harmonics=False, stop=40e-9, points=60000,
          group_delays_a=None, dead=None, word=15, supply=1.2):
    """Every group's gate waveform on one uneven time grid, each a sine (or
    a squared-up wave with odd harmonics) delayed by its branch's time plus
    its own extra time in group_delays_a (branch A only), with the unit
    bits of word, the supply and an undelayed drive. The gate named by dead
    stays flat."""
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop])

    def gate(delay, amplitude):
        phase = 2 * math.pi * F0 * (time - delay)
        wave = np.sin(phase)
        if harmonics:
            wave += np.sin(3 * phase) / 3 + np.sin(5 * phase) / 5
        return 0.45 + amplitude * wave

    extra = group_delays_a or [0.0] * 5
    wave = {"time": time}
    for group in range(5):
        wave[f"v(gate_a{group})"] = gate(delay_a + extra[group], amplitude_a)
        wave[f"v(gate_b{group})"] = gate(delay_b, amplitude_b)
    if dead:
        wave[f"v({dead})"] = np.full_like(time, 0.45)
    for bit in range(4):
        wave[f"v(unit{bit})"] = np.full_like(time, supply * (word >> bit & 1))
    wave["v(vdd)"] = np.full_like(time, supply)
    wave["v(drive)"] = 0.6 + 0.6 * np.sin(2 * math.pi * F0 * time)
    return wave


def write_wave(folder, wave):
    names = [name for name in wave if name != "time"]
    lines = [" time " + " ".join(names)]
    for row in zip(wave["time"], *(wave[name] for name in names)):
        lines.append(" " + " ".join(f"{value:.12e}" for value in row))
    (folder / "driver_mismatch.dat").write_text("\n".join(lines) + "\n")


def run_script(folder, word=None):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if word is not None:
        environment["SIGNOFF_UNIT_WORD"] = word
    return subprocess.run([sys.executable, str(BENCHES / "driver_figures.py")],
                          env=environment, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_later_and_larger_gate_a():
    figures = driver_figures.mismatch(gates(1.7e-12, 0.9e-12, 0.404, 0.400))
    assert figures["delay_mismatch_ps"] == pytest.approx(0.8, abs=0.005)
    assert figures["gain_mismatch_pct"] == pytest.approx(1.0, abs=0.005)
    assert figures["gate_a_fundamental_v"] == pytest.approx(0.404, rel=1e-3)


def test_swapped_gates_swap_both_signs():
    figures = driver_figures.mismatch(gates(0.9e-12, 1.7e-12, 0.400, 0.404))
    assert figures["delay_mismatch_ps"] == pytest.approx(-0.8, abs=0.005)
    assert figures["gain_mismatch_pct"] == pytest.approx(100 * (0.400 / 0.404 - 1), abs=0.005)


def test_harmonics_do_not_move_the_fundamental():
    figures = driver_figures.mismatch(gates(3.0e-12, 0.0, 0.300, 0.306, harmonics=True))
    assert figures["delay_mismatch_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_mismatch_pct"] == pytest.approx(100 * (0.300 / 0.306 - 1), abs=0.01)


@pytest.mark.parametrize("group, weighted", [(4, 0.5), (0, 0.1)])
def test_groups_weigh_by_their_units(group, weighted):
    extra = [0.0] * 5
    extra[group] = 1.6e-12 if group == 0 else 1.0e-12
    figures = driver_figures.mismatch(gates(0.0, 0.0, 0.4, 0.4, group_delays_a=extra))
    assert figures["delay_mismatch_ps"] == pytest.approx(weighted, abs=0.005)
    assert figures[f"delay_mismatch_g{group}_ps"] == pytest.approx(1e12 * extra[group], abs=0.005)
    other = 3 if group == 4 else 4
    assert figures[f"delay_mismatch_g{other}_ps"] == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("group, weighted", [(3, 4 / 7), (0, 1 / 7)])
def test_inner_ring_weighs_only_its_groups(group, weighted):
    extra = [0.0] * 5
    extra[group] = 1.0e-12
    extra[4] = 9.0e-12
    figures = driver_figures.mismatch(gates(0.0, 0.0, 0.4, 0.4, group_delays_a=extra, word=6,
                                            dead="gate_a4"))
    assert figures["units_on"] == 7
    assert figures["delay_mismatch_ps"] == pytest.approx(weighted, abs=0.005)
    assert "delay_mismatch_g4_ps" not in figures
    assert "delay_mismatch_g1_ps" not in figures


def test_inner_ring_gain_ignores_off_groups():
    wave = gates(0.0, 0.0, 0.4, 0.4, word=6)
    wave["v(gate_a4)"] = 0.45 + 2 * (wave["v(gate_a4)"] - 0.45)
    figures = driver_figures.mismatch(wave)
    assert figures["gain_mismatch_pct"] == pytest.approx(0.0, abs=0.005)
    assert driver_figures.mismatch(gates(0.0, 0.0, 0.4, 0.4))["units_on"] == 16


@pytest.mark.parametrize("delay", [10e-12, -10e-12])
def test_gate_phase_against_the_drive(delay):
    figures = driver_figures.mismatch(gates(delay, 0.0, 0.4, 0.4))
    assert figures["gate_a2_phase_deg"] == pytest.approx(-360 * F0 * delay, abs=0.02)
    assert figures["gate_a2_v"] == pytest.approx(0.4, rel=1e-3)


def test_long_delay_is_not_folded():
    figures = driver_figures.mismatch(gates(150e-12, 0.0, 0.4, 0.4))
    assert figures["delay_mismatch_ps"] == pytest.approx(150.0, abs=0.05)


def test_printed_figures(tmp_path):
    write_wave(tmp_path, gates(1.2e-12, 0.0, 0.41, 0.40, points=20000))
    (tmp_path / "run.log").write_text("Transient analysis time = 14.64\n")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(printed["delay_mismatch_ps"]) == pytest.approx(1.2, abs=0.01)
    assert float(printed["gain_mismatch_pct"]) == pytest.approx(2.5, abs=0.01)
    assert float(printed["cpu_s"]) == pytest.approx(14.64)
    assert float(printed["cpu_s_per_period"]) == pytest.approx(14.64 / (40e-9 * F0))


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_dead_gate_fails():
    with pytest.raises(MeasureError):
        driver_figures.mismatch(gates(0.0, 0.0, 0.4, 0.0))


@pytest.mark.parametrize("dead", ["gate_a0", "gate_b3"])
def test_one_dead_group_fails(dead):
    with pytest.raises(MeasureError, match=dead):
        driver_figures.mismatch(gates(0.0, 0.0, 0.4, 0.4, dead=dead))


@pytest.mark.parametrize("column", ["gate_b2", "unit1", "drive"])
def test_missing_column_fails(tmp_path, column):
    wave = gates(0.0, 0.0, 0.4, 0.4, points=20000)
    del wave[f"v({column})"]
    write_wave(tmp_path, wave)
    (tmp_path / "run.log").write_text("Transient analysis time = 14.64\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert column in result.stderr
    assert result.stdout == ""


def test_on_group_of_the_inner_ring_dead_fails():
    with pytest.raises(MeasureError, match="gate_b3"):
        driver_figures.mismatch(gates(0.0, 0.0, 0.4, 0.4, word=6, dead="gate_b3"))


def test_unit_bit_at_mid_rail_fails():
    wave = gates(0.0, 0.0, 0.4, 0.4)
    wave["v(unit2)"] = np.full_like(wave["time"], 0.6)
    with pytest.raises(MeasureError):
        driver_figures.mismatch(wave)


@pytest.mark.parametrize("word, stated", [(6, "15"), (15, "6.0"), (6, "six")])
def test_word_other_than_the_run_fails(tmp_path, word, stated):
    write_wave(tmp_path, gates(0.0, 0.0, 0.4, 0.4, points=20000, word=word))
    (tmp_path / "run.log").write_text("Transient analysis time = 14.64\n")
    result = run_script(tmp_path, stated)
    assert result.returncode != 0
    assert "word" in result.stderr
    assert result.stdout == ""


def test_word_of_the_run_passes(tmp_path):
    write_wave(tmp_path, gates(0.0, 0.0, 0.4, 0.4, points=20000, word=6))
    (tmp_path / "run.log").write_text("Transient analysis time = 14.64\n")
    result = run_script(tmp_path, "6.0")
    assert result.returncode == 0, result.stderr
    assert "units_on = 7" in result.stdout


def test_short_transient_fails():
    with pytest.raises(MeasureError):
        driver_figures.mismatch(gates(0.0, 0.0, 0.4, 0.4, stop=5e-9))


@pytest.mark.parametrize("content", [None, (CASES / "garbled.dat").read_text()])
def test_missing_or_garbled_file_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "driver_mismatch.dat").write_text(content)
    (tmp_path / "run.log").write_text("Transient analysis time = 14.64\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_cpu_time_fails(tmp_path):
    write_wave(tmp_path, gates(0.0, 0.0, 0.4, 0.4, points=20000))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
