# ----------------------------------------------------------------------------
# test_figures.py  known answers of the bench figures
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import figures                                            # noqa: E402
from core_waves import rest_core_nodes                      # noqa: E402
from measure import F0, PERIOD, MeasureError              # noqa: E402


OMEGA = 2 * math.pi * F0
VDD   = 1.2


def unit_columns(time, word, vdd=VDD):
    """Bridged unit word as logic levels, and the supply they swing to."""
    wave = {"v(vdd)": np.full_like(time, vdd)}
    for bit in range(4):
        wave[f"v(unit{bit})"] = np.full_like(time, vdd * (word >> bit & 1))
    return wave


def gate_wave(offsets, word=15, replica=0.40):
    """Group gates at the replica plus their own offset (a dict keyed by
    name such as "a3"), each swinging 0.45 V, and the unit word."""
    time = np.linspace(0, 20 * PERIOD, 4001)
    swing = 0.45 * np.sin(OMEGA * time)
    wave = {"time": time, "v(xip.vbias)": np.full_like(time, replica), **unit_columns(time, word)}
    for branch, sign in (("a", 1), ("b", -1)):
        for group in range(5):
            offset = offsets.get(f"{branch}{group}", 0.0)
            wave[f"v(xip.gate_{branch}{group})"] = replica + offset + sign * swing
    return wave


def test_gate_offset_picks_the_larger_in_either_order():
    first = figures.gate_offset(gate_wave({"a0": 0.002, "b4": -0.005}), 0, 20 * PERIOD)
    second = figures.gate_offset(gate_wave({"a4": -0.005, "b0": 0.002}), 0, 20 * PERIOD)
    assert first == pytest.approx(-0.005, abs=1e-5)
    assert second == pytest.approx(-0.005, abs=1e-5)


def test_gate_offset_skips_the_groups_that_are_off():
    # word 0b0110 enables groups 2 and 3; groups 1 and 4 rest below threshold
    offsets = {"a1": -0.300, "b4": -0.250, "a2": 0.003, "b3": -0.004, "a0": 0.001}
    assert figures.gate_offset(gate_wave(offsets, word=6), 0, 20 * PERIOD) == pytest.approx(-0.004, abs=1e-5)
    assert figures.gate_offset(gate_wave(offsets, word=15), 0, 20 * PERIOD) == pytest.approx(-0.300, abs=1e-5)


def test_gate_offset_always_counts_group_0():
    offsets = {"b0": 0.007, "a4": -0.300}
    assert figures.gate_offset(gate_wave(offsets, word=0), 0, 20 * PERIOD) == pytest.approx(0.007, abs=1e-5)


def test_gate_offset_needs_the_replica():
    wave = gate_wave({})
    del wave["v(xip.vbias)"]
    with pytest.raises(KeyError):
        figures.gate_offset(wave, 0, 20 * PERIOD)


@pytest.mark.parametrize("word", [0, 1, 2, 4, 6, 8, 9, 15])
def test_units_on_from_the_bits(word):
    wave = gate_wave({}, word=word)
    units, groups = figures.units_on(wave, 0, 20 * PERIOD)
    assert units == 1 + word
    assert groups == [0] + [bit + 1 for bit in range(4) if word & (1 << bit)]


def test_units_on_of_a_bit_at_mid_rail_fails():
    wave = gate_wave({}, word=15)
    wave["v(unit2)"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(MeasureError):
        figures.units_on(wave, 0, 20 * PERIOD)


def test_units_on_of_a_bit_that_changes_in_the_window_fails():
    wave = gate_wave({}, word=0)
    wave["v(unit3)"] = np.where(wave["time"] > 10 * PERIOD, VDD, 0.0)
    with pytest.raises(MeasureError):
        figures.units_on(wave, 0, 20 * PERIOD)


def test_units_on_needs_every_bit():
    wave = gate_wave({}, word=15)
    del wave["v(unit0)"]
    with pytest.raises(KeyError):
        figures.units_on(wave, 0, 20 * PERIOD)


def test_group_of_each_unit():
    assert [figures.group_of(unit) for unit in range(16)] == [0, 1, 2, 2, 3, 3, 3, 3] + [4] * 8
    with pytest.raises(ValueError):
        figures.group_of(16)


def stress_wave(hot_unit, hot_gate=None):
    time = np.linspace(0, 10 * PERIOD, 2001)
    drain = 1.5 + 1.3 * np.sin(OMEGA * time)
    wave = {"time": time, "v(drain_a)": drain, "v(drain_b)": 3.0 - drain,
            "v(xip.vcas)": np.full_like(time, 1.5)}
    for branch in "ab":
        for group in range(5):
            wave[f"v(xip.gate_{branch}{group})"] = np.full_like(time, 0.4)
        for unit in range(16):
            wave[f"v(xip.xcore.mid_{branch}{unit})"] = np.full_like(time, 1.0)
    wave[f"v(xip.xcore.mid_a{hot_unit})"] = np.full_like(time, 0.2)
    if hot_gate:
        wave[f"v(xip.gate_{hot_gate})"] = np.full_like(time, -0.5)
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


@pytest.mark.parametrize("hot_gate", ["a1", "a2", "b3", "b4"])
def test_stress_pairs_each_unit_with_its_own_group_gate(hot_gate):
    # the gate at -0.5 V meets mid nodes at 1.0 V only in its own group
    result = figures.stress(stress_wave(0, hot_gate))
    assert result["lv_max_v"] == pytest.approx(1.5, abs=1e-9)
    wave = stress_wave(0, hot_gate)
    branch = hot_gate[0]
    for unit in range(16):
        if figures.group_of(unit) == int(hot_gate[1]):
            wave[f"v(xip.xcore.mid_{branch}{unit})"] = np.full_like(wave["time"], 0.0)
    assert figures.stress(wave)["lv_max_v"] == pytest.approx(1.0, abs=1e-9)


def test_stress_needs_every_group_gate():
    wave = stress_wave(0)
    del wave["v(xip.gate_b4)"]
    with pytest.raises(KeyError):
        figures.stress(wave)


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
    encoding = figures.encoding
    return {code: 1.3 * encoding.relative_amplitude(encoding.angle(code, r_table), code, resistance)
            * 10 ** (encoding.residual(code) / 20) for code in codes}


def test_stage_that_follows_the_table_reads_its_resistance():
    # the table aims each code so that such a stage lands on code / 255
    amplitudes = {code: code / 255 for code in (64, 96, 128, 160, 192, 224, 255)}
    assert figures.fitted_source_resistance(amplitudes, r_table=9.0) == pytest.approx(9.0, abs=0.2)


@pytest.mark.parametrize("resistance", [4.0, 12.0, 36.0])
def test_fitted_source_resistance_of_the_model(resistance):
    amplitudes = model_amplitudes(resistance, r_table=9.0)
    assert figures.fitted_source_resistance(amplitudes, r_table=9.0) == pytest.approx(resistance, abs=0.2)



def test_fitted_source_resistance_needs_full_scale():
    amplitudes = model_amplitudes(30.0, r_table=46.0)
    del amplitudes[255]
    with pytest.raises(MeasureError):
        figures.fitted_source_resistance(amplitudes, r_table=46.0)
    with pytest.raises(MeasureError):
        figures.fitted_source_resistance({255: 1.0, 128: -0.5, 64: 0.2}, r_table=46.0)

# ----------------------------------------------------------------------------
# Drain readings and code figures
# ----------------------------------------------------------------------------

GATE_PHASE = {"a": math.radians(40), "b": math.radians(-110)}


def segment_wave(time, drains, word=15, output=1.0, stage_efficiency=0.6, offsets=None):
    """Whole-IP vectors of one code: each drain swings amplitude V around
    1.5 V, turned by its own degrees from antiphase with its group-0 gate,
    into a 100 ohm combiner branch with lossless chokes, and vdrain
    supplies the combiner input over `stage_efficiency`."""
    offsets = offsets or {}
    wave = {"time": time, "v(out)": output * np.sin(OMEGA * time), "v(xip.vswing)": np.full_like(time, 0.9),
            "v(xip.vbias)": np.full_like(time, 0.40), "v(xip.vcas)": np.full_like(time, 1.5),
            "v(vdrain)": np.full_like(time, 1.5), "i(vsupply_vdd)": np.full_like(time, -0.005),
            **unit_columns(time, word)}
    combiner_in = sum(amplitude**2 / 200 for amplitude, _ in drains.values())
    wave["i(vsupply_vdrain)"] = np.full_like(time, -combiner_in / stage_efficiency / 1.5)
    for branch, (amplitude, turn) in drains.items():
        gate_phase = OMEGA * time + GATE_PHASE[branch]
        drain = 1.5 + amplitude * np.cos(gate_phase + math.pi + math.radians(turn))
        wave[f"v(drain_{branch})"] = drain
        wave[f"v(choke_{branch})"] = drain
        wave[f"i(lchoke_{branch})"] = np.full_like(time, combiner_in / stage_efficiency / 3.0)
        wave[f"i(lcomb_{branch})"] = (drain - 1.5) / 100
        for group in range(5):
            wave[f"v(xip.gate_{branch}{group})"] = (0.40 + offsets.get(f"{branch}{group}", 0.0)
                                                     + 0.45 * np.cos(gate_phase))
        rest_core_nodes(wave, time, branch)
    return wave


def segments_wave(segments, points_per_period=48):
    """Segments of figures.SEGMENT joined into one transient, each given as
    the keyword arguments of segment_wave."""
    stop = len(segments) * figures.SEGMENT
    time = np.linspace(0, stop, int(round(stop / PERIOD * points_per_period)) + 1)
    parts = [segment_wave(time, **segment) for segment in segments]
    index = np.minimum((time / figures.SEGMENT).astype(int), len(segments) - 1)
    wave = {}
    for name in parts[0]:
        wave[name] = np.choose(index, [part[name] for part in parts])
    return wave


def test_drain_readings_of_a_known_turn():
    time = np.linspace(0, 20 * PERIOD, 8001)
    wave = segment_wave(time, {"a": (1.3, 30.0), "b": (0.65, -30.0)})
    readings = figures.drain_readings(wave, 0, 20 * PERIOD)
    assert readings["a"][0] == pytest.approx(1.3, rel=1e-3)
    assert readings["b"][0] == pytest.approx(0.65, rel=1e-3)
    assert readings["a"][1] == pytest.approx(-150.0, abs=0.1)
    assert readings["b"][1] == pytest.approx(150.0, abs=0.1)


def test_drain_readings_need_a_gate_swing():
    time = np.linspace(0, 20 * PERIOD, 8001)
    wave = segment_wave(time, {"a": (1.3, 0.0), "b": (1.3, 0.0)})
    wave["v(xip.gate_b0)"] = np.full_like(time, 0.4)
    with pytest.raises(MeasureError):
        figures.drain_readings(wave, 0, 20 * PERIOD)


def readings_of(turns, amplitudes, units):
    """code_figures input from raw phases and amplitudes keyed by code."""
    return {code: (units[code], {branch: (amplitudes[code][index], turns[code][index])
                                 for index, branch in enumerate("ab")})
            for code in turns}


def test_code_figures_turn_and_amplitude_against_full_scale():
    turns = {255: (170.0, -100.0), 128: (-160.0, -130.0)}
    amplitudes = {255: (1.3, 1.2), 128: (2.6, 1.2)}
    result = figures.code_figures(readings_of(turns, amplitudes, {255: 16, 128: 7}))
    assert result["units_255"] == 16
    assert result["units_128"] == 7
    assert result["drain_a_phase_255_deg"] == 0.0
    assert result["drain_a_phase_128_deg"] == pytest.approx(30.0)
    assert result["drain_b_phase_128_deg"] == pytest.approx(-30.0)
    assert result["drain_a_fundamental_128_v"] == pytest.approx(2.6)
    assert result["fundamental_deviation_pct"] == pytest.approx(100.0)
    assert result["phase_deviation_deg"] == pytest.approx(30.0)


@pytest.mark.parametrize("order", [1, -1])
def test_code_figures_pick_the_worst_in_either_order(order):
    turns = {255: (0.0, 0.0), 128: (4.0, -9.0), 64: (-6.0, 2.0)}
    amplitudes = {255: (1.0, 1.0), 128: (1.03, 0.92), 64: (1.07, 1.01)}
    readings = readings_of(turns, amplitudes, {255: 16, 128: 7, 64: 4})
    readings = dict(list(readings.items())[::order])
    result = figures.code_figures(readings)
    assert result["fundamental_deviation_pct"] == pytest.approx(8.0)
    assert result["phase_deviation_deg"] == pytest.approx(9.0)


def test_code_figures_skip_codes_below_64():
    turns = {255: (0.0, 0.0), 128: (4.0, 1.0), 32: (60.0, 0.0)}
    amplitudes = {255: (1.0, 1.0), 128: (1.02, 1.0), 32: (3.0, 1.0)}
    result = figures.code_figures(readings_of(turns, amplitudes, {255: 16, 128: 7, 32: 2}))
    assert result["phase_deviation_deg"] == pytest.approx(4.0)
    assert result["fundamental_deviation_pct"] == pytest.approx(2.0)
    assert result["drain_a_phase_32_deg"] == pytest.approx(60.0)


def test_code_figures_need_full_scale_and_another_code():
    turns = {128: (0.0, 0.0), 64: (0.0, 0.0)}
    amplitudes = {128: (1.0, 1.0), 64: (1.0, 1.0)}
    with pytest.raises(MeasureError):
        figures.code_figures(readings_of(turns, amplitudes, {128: 7, 64: 4}))
    with pytest.raises(MeasureError):
        figures.code_figures(readings_of({255: (0.0, 0.0)}, {255: (1.0, 1.0)}, {255: 16}))


# ----------------------------------------------------------------------------
# Whole benches on known waveforms
# ----------------------------------------------------------------------------

def write_wrdata(path, wave, names):
    columns = ["time", *names]
    lines = [" " + " ".join(columns)]
    data = np.column_stack([wave[name] for name in columns])
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


PEAK_SEGMENTS = [
    {"drains": {"a": (1.30, 0.0), "b": (1.20, 0.0)}, "word": 15, "output": 1.2,
     "stage_efficiency": 0.60, "offsets": {"a4": 0.002}},
    {"drains": {"a": (1.365, 30.0), "b": (1.08, -20.0)}, "word": 6, "output": 0.6,
     "stage_efficiency": 0.48, "offsets": {"b3": -0.004, "a4": -0.300, "a1": -0.300}},
]


def peak_folder(folder, segments=PEAK_SEGMENTS):
    write_wrdata(folder / "peak.dat", segments_wave(segments), figures.PEAK_VECTORS)
    (folder / "run.log").write_text("Transient analysis time = 12.3\n")
    return folder


def test_peak_bench_of_known_waveforms(tmp_path):
    result = figures.peak(peak_folder(tmp_path))
    assert result["units_255"] == 16
    assert result["units_128"] == 7
    assert result["drain_a_fundamental_255_v"] == pytest.approx(1.30, rel=5e-3)
    assert result["drain_b_fundamental_128_v"] == pytest.approx(1.08, rel=5e-3)
    assert result["drain_a_phase_128_deg"] == pytest.approx(30.0, abs=0.2)
    assert result["drain_b_phase_128_deg"] == pytest.approx(-20.0, abs=0.2)
    assert result["fundamental_deviation_pct"] == pytest.approx(10.0, abs=0.05)
    assert result["phase_deviation_deg"] == pytest.approx(30.0, abs=0.2)
    assert result["stage_efficiency_255_pct"] == pytest.approx(60.0, rel=5e-3)
    assert result["stage_efficiency_128_pct"] == pytest.approx(48.0, rel=5e-3)
    assert result["stage_efficiency_ratio"] == pytest.approx(0.8, rel=1e-3)
    assert result["gate_offset_mv"] == pytest.approx(-4.0, abs=0.01)
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(1.2**2 / 100 / 1e-3), abs=0.05)
    assert result["lv_max_v"] == pytest.approx(0.40 + 0.002 + 0.45, abs=2e-3)


def test_peak_bench_with_a_unit_bit_at_mid_rail_fails(tmp_path):
    wave = segments_wave(PEAK_SEGMENTS)
    wave["v(unit1)"] = np.full_like(wave["time"], VDD / 2)
    write_wrdata(tmp_path / "peak.dat", wave, figures.PEAK_VECTORS)
    (tmp_path / "run.log").write_text("Transient analysis time = 12.3\n")
    with pytest.raises(MeasureError):
        figures.peak(tmp_path)


def test_peak_bench_without_its_file_or_a_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.peak(tmp_path)
    wave = segments_wave(PEAK_SEGMENTS)
    write_wrdata(tmp_path / "peak.dat", wave, [name for name in figures.PEAK_VECTORS if name != "v(unit3)"])
    (tmp_path / "run.log").write_text("Transient analysis time = 12.3\n")
    with pytest.raises(MeasureError):
        figures.peak(tmp_path)


FUNCTION_UNITS = {64: 4, 96: 5, 128: 7, 160: 9, 192: 11, 224: 14, 255: 16}
FUNCTION_TURNS = {64: (-7.0, 3.0), 96: (-5.0, 2.0), 128: (-3.0, 12.0), 160: (1.0, 1.0),
                  192: (2.0, 0.0), 224: (1.0, -1.0), 255: (0.0, 0.0)}


def function_segments(turns=FUNCTION_TURNS):
    segments = []
    for code in figures.FUNCTION_CODES:
        scale = 0.94 if code == 96 else 1.0
        segments.append({"drains": {"a": (1.3, turns[code][0]), "b": (1.3 * scale, turns[code][1])},
                         "word": FUNCTION_UNITS[code] - 1, "output": code / 255,
                         "stage_efficiency": 0.6 - 0.1 * (255 - code) / 191})
    return segments


def test_function_bench_of_known_waveforms(tmp_path, monkeypatch):
    wave = segments_wave(function_segments(), points_per_period=32)

    def read(path, names):
        assert path == tmp_path / "function.dat"
        return {name: wave[name] for name in ["time", *names]}

    monkeypatch.setattr(figures, "read_wrdata", read)
    (tmp_path / "run.log").write_text("Transient analysis time = 40.0\n")
    result = figures.function(tmp_path)
    for code, units in FUNCTION_UNITS.items():
        assert result[f"units_{code}"] == units
    assert result["drain_b_phase_128_deg"] == pytest.approx(12.0, abs=0.2)
    assert result["drain_a_phase_64_deg"] == pytest.approx(-7.0, abs=0.2)
    assert result["phase_deviation_deg"] == pytest.approx(12.0, abs=0.2)
    assert result["fundamental_deviation_pct"] == pytest.approx(6.0, abs=0.05)
    assert result["stage_efficiency_64_pct"] == pytest.approx(50.0, rel=5e-3)
    assert result["stage_efficiency_255_pct"] == pytest.approx(60.0, rel=5e-3)
    assert result["tracking_error_db"] == pytest.approx(0.0, abs=0.01)
    assert result["hv_vgd_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert result["gate_offset_mv"] == pytest.approx(0.0, abs=0.01)


def test_function_bench_needs_its_unit_bits(tmp_path, monkeypatch):
    wave = segments_wave(function_segments(), points_per_period=32)
    del wave["v(unit2)"]
    monkeypatch.setattr(figures, "read_wrdata",
                        lambda path, names: {name: wave[name] for name in ["time", *names]})
    (tmp_path / "run.log").write_text("Transient analysis time = 40.0\n")
    with pytest.raises(KeyError):
        figures.function(tmp_path)


# ----------------------------------------------------------------------------
# Drain capacitance
# ----------------------------------------------------------------------------

def probe_wave(capacitances, conductance=2e-3, stop=10e-9, points=40001, settle=None):
    """Both drains driven at 1.27 V around 1.5 V into a conductance and a
    capacitance each; `settle` adds a capacitance step on drain A at that
    time."""
    time = np.linspace(0, stop, points)
    wave = {"time": time}
    for branch, capacitance in zip("ab", capacitances):
        voltage = 1.5 + 1.27 * np.sin(OMEGA * time)
        value = np.full_like(time, capacitance)
        if settle is not None and branch == "a":
            value = np.where(time < settle, 0.8 * capacitance, capacitance)
        current = conductance * (voltage - 1.5) + value * 1.27 * OMEGA * np.cos(OMEGA * time)
        wave[f"v(drain_{branch})"] = voltage
        wave[f"i(vprobe_{branch})"] = -current
    return wave


@pytest.mark.parametrize("capacitances", [(1.45e-12, 1.38e-12), (1.38e-12, 1.45e-12)])
def test_tuning_bench_prints_the_larger_drain_capacitance(tmp_path, capacitances):
    names = ["v(drain_a)", "i(vprobe_a)", "v(drain_b)", "i(vprobe_b)"]
    write_wrdata(tmp_path / "tuning_network.dat", probe_wave((0.0, 0.0), conductance=10e-3), names)
    write_wrdata(tmp_path / "tuning_chip.dat", probe_wave(capacitances), names)
    result = figures.tuning(tmp_path)
    assert result["c_chip_a_pf"] == pytest.approx(1e12 * capacitances[0], rel=2e-3)
    assert result["c_chip_b_pf"] == pytest.approx(1e12 * capacitances[1], rel=2e-3)
    assert result["c_drain_pf"] == pytest.approx(1.45, rel=2e-3)
    assert result["tuning"] == pytest.approx(0.0, abs=1e-3)


def test_drain_capacitance_still_moving_fails():
    wave = probe_wave((1.4e-12, 1.4e-12), settle=7e-9)
    with pytest.raises(MeasureError):
        figures.drain_capacitance(wave, "a")
    assert figures.drain_capacitance(wave, "b") == pytest.approx(1.4e-12, rel=2e-3)


def test_tuning_bench_without_the_chip_run_fails(tmp_path):
    names = ["v(drain_a)", "i(vprobe_a)", "v(drain_b)", "i(vprobe_b)"]
    write_wrdata(tmp_path / "tuning_network.dat", probe_wave((0.0, 0.0), conductance=10e-3), names)
    with pytest.raises(MeasureError):
        figures.tuning(tmp_path)
