# ----------------------------------------------------------------------------
# test_figures.py  known answers of the bench figures
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import figures                                            # noqa: E402
from measure import F0, PERIOD, MeasureError              # noqa: E402


def gate_wave(offset_a, offset_b, replica=0.40):
    time = np.linspace(0, 20 * PERIOD, 4001)
    swing = 0.45 * np.sin(2 * math.pi * F0 * time)
    return {"time": time,
            "v(xip.gate_a)": replica + offset_a + swing,
            "v(xip.gate_b)": replica + offset_b - swing,
            "v(xip.xbias.vbias)": np.full_like(time, replica)}


def test_gate_offset_picks_the_larger_in_either_order():
    first = figures.gate_offset(gate_wave(0.002, -0.005), 0, 20 * PERIOD)
    second = figures.gate_offset(gate_wave(-0.005, 0.002), 0, 20 * PERIOD)
    assert first == pytest.approx(-0.005, abs=1e-5)
    assert second == pytest.approx(-0.005, abs=1e-5)


def stress_wave(hot_unit):
    time = np.linspace(0, 10 * PERIOD, 2001)
    drain = 1.5 + 1.3 * np.sin(2 * math.pi * F0 * time)
    wave = {"time": time, "v(drain_a)": drain, "v(drain_b)": 3.0 - drain,
            "v(xip.vcas)": np.full_like(time, 1.5),
            "v(xip.gate_a)": np.full_like(time, 0.4), "v(xip.gate_b)": np.full_like(time, 0.4)}
    for branch in "ab":
        for unit in range(16):
            wave[f"v(xip.xcore.mid_{branch}{unit})"] = np.full_like(time, 1.0)
    wave[f"v(xip.xcore.mid_a{hot_unit})"] = np.full_like(time, 0.2)
    for branch in "ab":
        for bit in range(5):
            wave[f"v(xip.xbank_{branch}.plate{bit})"] = 1.2 + 0.5 * (drain - 1.5)
            wave[f"v(xip.xbank_{branch}.gate{bit})"] = np.full_like(time, 0.0)
    hot_bit = 0 if hot_unit == 0 else 4
    wave[f"v(xip.xbank_b.gate{hot_bit})"] = np.full_like(time, -0.3)
    return wave


@pytest.mark.parametrize("hot_unit", [0, 15])
def test_stress_finds_the_worst_unit(hot_unit):
    result = figures.stress(stress_wave(hot_unit))
    assert result["hv_vds_max_v"] == pytest.approx(2.8 - 0.2, abs=1e-3)
    assert result["hv_vgd_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert result["hv_vdb_max_v"] == pytest.approx(2.8, abs=1e-3)
    assert result["lv_max_v"] == pytest.approx(1.0, abs=1e-9)
    assert result["bank_vds_max_v"] == pytest.approx(1.85, abs=1e-3)
    assert result["bank_vgd_max_v"] == pytest.approx(2.15, abs=1e-3)


def test_cpu_per_period(tmp_path):
    (tmp_path / "run.log").write_text("Transient analysis time = 12.3\n")
    assert figures.cpu_per_period(tmp_path, 30e-9) == pytest.approx(12.3 / (30e-9 / PERIOD))
    with pytest.raises(MeasureError):
        figures.cpu_per_period(tmp_path / "none", 30e-9)


def test_admittance_of_a_known_parallel_rc():
    conductance, capacitance = 5e-3, 1.2e-12
    omega = 2 * math.pi * F0
    time = np.linspace(0, 12 * PERIOD, 6001)
    voltage = 1.5 + 1.27 * np.sin(omega * time)
    current = conductance * (voltage - 1.5) + capacitance * 1.27 * omega * np.cos(omega * time)
    wave = {"time": time, "v(drain_a)": voltage, "i(vprobe_a)": -current}
    value = figures.admittance(wave, "a", 12 * PERIOD)
    assert value.real == pytest.approx(conductance, rel=1e-3)
    assert value.imag / omega == pytest.approx(capacitance, rel=1e-3)


def loss_wave(choke_resistance=0.5, combiner_resistance=100.0):
    """Both branches: 20 mA DC and 10 mA at f0 in each choke, 1.2 V at f0
    on each drain into a resistive combiner branch, 1.5 V at the load."""
    time = np.linspace(0, 20 * PERIOD, 8001)
    phase = 2 * math.pi * F0 * time
    choke_current = 0.020 + 0.010 * np.sin(phase)
    drain = 1.5 + 1.2 * np.sin(phase)
    wave = {"time": time, "v(out)": 1.5 * np.sin(phase),
            "v(vdrain)": np.full_like(time, 1.5), "i(vsupply_vdrain)": np.full_like(time, -0.040)}
    for branch in "ab":
        wave[f"v(drain_{branch})"] = drain
        wave[f"i(lchoke_{branch})"] = choke_current
        wave[f"v(choke_{branch})"] = drain + choke_resistance * choke_current
        wave[f"i(lcomb_{branch})"] = (drain - 1.5) / combiner_resistance
    return wave


def test_loss_split_of_known_powers():
    losses = figures.loss_split(loss_wave(), 0, 20 * PERIOD)
    chokes = 2 * 0.5 * (0.020**2 + 0.010**2 / 2)
    combiner_in = 2 * 1.2**2 / 2 / 100
    load = 1.5**2 / 2 / 50
    assert losses["supply"] == pytest.approx(0.060, rel=1e-6)
    assert losses["chokes"] == pytest.approx(chokes, rel=1e-3)
    assert losses["combiner_in"] == pytest.approx(combiner_in, rel=1e-3)
    assert losses["combiner"] == pytest.approx(combiner_in - load, rel=1e-3)
    assert losses["stage_and_banks"] == pytest.approx(0.060 - chokes - combiner_in, rel=1e-3)
    assert losses["stage_efficiency"] == pytest.approx(combiner_in / (0.060 - chokes), rel=1e-3)


def test_loss_split_sign_of_the_choke_loss():
    doubled = figures.loss_split(loss_wave(choke_resistance=1.0), 0, 20 * PERIOD)
    single = figures.loss_split(loss_wave(choke_resistance=0.5), 0, 20 * PERIOD)
    assert doubled["chokes"] == pytest.approx(2 * single["chokes"], rel=1e-6)
    assert single["chokes"] > 0


def test_loss_split_needs_its_columns():
    wave = loss_wave()
    del wave["v(choke_b)"]
    with pytest.raises(KeyError):
        figures.loss_split(wave, 0, 20 * PERIOD)


def model_amplitudes(resistance, r_table):
    codes = [64, 96, 128, 160, 192, 224, 255]
    full = figures.encoding.amplitude(math.pi / 2, resistance)
    return {code: 1.3 * figures.encoding.amplitude(figures.encoding.angle(code, r_table),
                                                   resistance) / full
            for code in codes}


@pytest.mark.parametrize("resistance", [12.0, 36.0, 60.0])
def test_fitted_source_resistance_of_the_model(resistance):
    amplitudes = model_amplitudes(resistance, r_table=46.0)
    assert figures.fitted_source_resistance(amplitudes, r_table=46.0) == pytest.approx(resistance, abs=0.2)


def test_fitted_source_resistance_needs_full_scale():
    amplitudes = model_amplitudes(30.0, r_table=46.0)
    del amplitudes[255]
    with pytest.raises(MeasureError):
        figures.fitted_source_resistance(amplitudes, r_table=46.0)
    with pytest.raises(MeasureError):
        figures.fitted_source_resistance({255: 1.0, 128: -0.5, 64: 0.2}, r_table=46.0)
