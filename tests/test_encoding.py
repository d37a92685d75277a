# ----------------------------------------------------------------------------
# test_encoding.py  encoding table and its generated files
# ----------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import encoding                                           # noqa: E402


def test_full_scale_and_zero():
    assert encoding.angle(255) == pytest.approx(math.pi / 2)
    assert encoding.angle(0) == 0.0
    assert encoding.step(math.pi / 2) == 0


@pytest.mark.parametrize("code", [32, 128, 250])
def test_uncompensated_relation_is_plain_sine(code):
    phi = encoding.angle(code, r_source=0.0, residual_db={})
    assert math.sin(phi) == pytest.approx(code / 255, rel=1e-9)


RESIDUAL = {0: 1.25, 64: 1.25, 96: 0.25, 128: -0.29, 160: -0.09, 192: -0.48, 224: -0.12, 255: 0.0}


def test_residual_reads_its_table():
    for code, db in encoding.RESIDUAL_DB.items():
        assert encoding.residual(code) == pytest.approx(db, abs=1e-12)
    assert encoding.residual(128, {}) == 0.0
    assert encoding.residual(80, RESIDUAL) == pytest.approx(0.75, rel=1e-12)


@pytest.mark.parametrize("code, db", [(64, 1.25), (80, 0.75), (96, 0.25), (128, -0.29),
                                      (192, -0.48), (255, 0.0)])
def test_residual_aims_each_code_lower(code, db):
    # 80 lies halfway between the points at 64 and 96
    phi = encoding.angle(code, r_source=0.0, residual_db=RESIDUAL)
    assert math.sin(phi) == pytest.approx(code / 255 * 10 ** (-db / 20), rel=1e-9)


def test_source_resistance_follows_the_units_on():
    # 7 units at code 128 put the branch behind 9 ohm 16 / 7
    phi = encoding.angle(128, 9.0, g_loss=2.33e-3, k_min=1, residual_db={})
    full = encoding.amplitude(math.pi / 2, 9.0)
    assert encoding.amplitude(phi, 9.0 * 16 / 7) / full == pytest.approx(128 / 255, rel=1e-9)
    assert encoding.amplitude(phi, 9.0) / full > 1.01 * 128 / 255

    phi = encoding.angle(128, 9.0, k_min=16, residual_db={})
    assert encoding.amplitude(phi, 9.0) / full == pytest.approx(128 / 255, rel=1e-9)


def test_rotation_lowers_the_angle():
    # with R_S the output leads sin(phi) by alpha, so the same code needs less phi
    assert encoding.angle(128, 32.0) < encoding.angle(128, 0.0)


def test_step_is_fifteen_at_45_degrees():
    assert encoding.step(math.pi / 4, steps=15) == 15
    assert encoding.step(math.pi / 4, steps=15, gain=1.0) == 15
    assert encoding.step(math.pi / 4) == encoding.STEPS


@pytest.mark.parametrize("degrees, plain, raised", [(10, 5, 7), (20, 10, 14), (30, 13, 15),
                                                    (80, 5, 7), (90, 0, 0)])
def test_step_is_raised_by_the_gain_and_saturates(degrees, plain, raised):
    # round(15 sin(2 phi)) alone, and 1.45 times that before rounding, at most 15
    phi = math.radians(degrees)
    assert encoding.step(phi, steps=15, gain=1.0) == plain
    assert encoding.step(phi, steps=15) == raised


def test_angle_rejects_codes_out_of_range():
    with pytest.raises(ValueError):
        encoding.angle(256)
    with pytest.raises(ValueError):
        encoding.angle(-1)


def test_committed_table_matches_its_generator(tmp_path):
    target = tmp_path / "decoder_table.svh"
    subprocess.run([sys.executable, str(ROOT / "model" / "encoding.py"), "--verilog", str(target)],
                   check=True, cwd=ROOT)
    assert target.read_text() == (ROOT / "rtl" / "decoder_table.svh").read_text()


def test_steps_file_holds_the_table(tmp_path):
    target = tmp_path / "steps.hex"
    subprocess.run([sys.executable, str(ROOT / "model" / "encoding.py"), "--steps", str(target)],
                   check=True, cwd=tmp_path)
    steps = [int(line, 16) for line in target.read_text().splitlines()]
    assert steps == [d for _, _, d in encoding.table()]
    assert not (tmp_path / "rtl").exists()

# ----------------------------------------------------------------------------
# Unit table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, k", [(255, 16), (128, 7), (85, 5), (64, 4), (0, 4)])
def test_unit_count_at_the_measured_loss(code, k):
    assert encoding.unit_count(code, g_loss=2.33e-3, k_min=1) == k


def test_unit_count_without_loss_follows_the_squared_amplitude():
    # ceil(16 a^2): 5 units at code 128, where a linear share would give 9
    assert encoding.unit_count(128, g_loss=0.0, k_min=1) == 5
    assert encoding.unit_count(0, g_loss=0.0, k_min=1) == 1
    assert encoding.unit_count(255, g_loss=0.0, k_min=1) == 16


def test_unit_table_is_monotonic_in_code():
    units = encoding.unit_table(g_loss=2.33e-3, k_min=1)
    assert len(units) == encoding.CODES
    assert all(later >= earlier for earlier, later in zip(units, units[1:]))
    assert units[-1] == 16


@pytest.mark.parametrize("k_min", [1, 6, 16])
def test_unit_count_never_below_its_floor(k_min):
    free = encoding.unit_table(g_loss=2.33e-3, k_min=1)
    floored = encoding.unit_table(g_loss=2.33e-3, k_min=k_min)
    assert min(floored) == max(k_min, min(free))
    assert floored == [max(k, k_min) for k in free]


@pytest.mark.parametrize("g_loss, k_min", [(-1e-3, 1), (float("nan"), 1), (2.33e-3, 0),
                                           (2.33e-3, 17), (2.33e-3, 2.5)],
                         ids=["negative_loss", "nan_loss", "floor_zero", "floor_above_16",
                              "floor_not_integer"])
def test_unit_count_rejects_bad_parameters(g_loss, k_min):
    with pytest.raises(ValueError):
        encoding.unit_count(128, g_loss, k_min)

# ----------------------------------------------------------------------------
# AM-PM correction and registered words
# ----------------------------------------------------------------------------

AM_PM = {0: 30.0, 63: 30.0, 95: 20.0, 255: 0.0}


@pytest.mark.parametrize("code, degrees", [(0, 30.0), (32, 30.0), (79, 25.0), (95, 20.0),
                                           (175, 10.0), (255, 0.0)])
def test_am_pm_correction_is_interpolated_in_code(code, degrees):
    # 79 lies halfway between 63 and 95, 175 halfway between 95 and 255
    assert encoding.am_pm_correction(code, AM_PM) == pytest.approx(math.radians(degrees), rel=1e-12)


def test_am_pm_correction_reads_the_table_in_degrees(monkeypatch):
    assert encoding.am_pm_correction(255) == 0.0
    for code, degrees in encoding.AM_PM_TABLE_DEG.items():
        assert encoding.am_pm_correction(code) == pytest.approx(math.radians(degrees), rel=1e-12)
    monkeypatch.setattr(encoding, "AM_PM_TABLE_DEG", AM_PM)
    assert encoding.am_pm_correction(79) == pytest.approx(math.radians(25.0), rel=1e-12)


@pytest.mark.parametrize("table", [{}, {64: 30.0, 255: 0.0}, {0: 30.0, 192: 5.0}],
                         ids=["empty", "no_code_0", "no_full_scale"])
def test_am_pm_table_without_its_ends_is_refused(table):
    with pytest.raises(ValueError):
        encoding.am_pm_correction(128, table)


@pytest.mark.parametrize("code", [-1, 256])
def test_am_pm_correction_rejects_codes_out_of_range(code):
    with pytest.raises(ValueError):
        encoding.am_pm_correction(code)


def test_code_words_follow_the_decoder_tables():
    tables = encoding.decoder_tables()
    for code in range(encoding.CODES):
        k = tables.units[code]
        assert encoding.code_words(code) == (*encoding.bank_words(tables.steps[code], k), k)
    assert encoding.code_words(255) == (16, 16, 16)
    assert encoding.code_words(0) == (16, 16, encoding.K_MIN)
    assert min(tables.units) == encoding.K_MIN


@pytest.mark.parametrize("test", [1, 2, 3])
def test_test_modes_put_the_common_word_on_both_banks(monkeypatch, test):
    word_a, word_b, k = encoding.code_words(85)
    d = encoding.step(encoding.angle(85))
    assert k == encoding.unit_count(85) and d > 0 and (word_a, word_b) == (16 + d, 16 - d)
    assert encoding.code_words(85, test) == (16, 16, k)
    assert encoding.code_words(255, test) == (16, 16, 16)
    monkeypatch.setitem(encoding.COMMON_MODE, k, 2)
    assert encoding.code_words(85, test) == (18, 18, k)
    assert encoding.code_words(85) == (word_a + 2, word_b + 2, k)
    assert encoding.code_words(255, test) == (16, 16, 16)


@pytest.mark.parametrize("code, test", [(128, 4), (128, -1), (256, 0), (-1, 1)])
def test_code_words_reject_a_code_or_test_word_out_of_range(code, test):
    with pytest.raises(ValueError):
        encoding.code_words(code, test)

# ----------------------------------------------------------------------------
# Bank word range
# ----------------------------------------------------------------------------

# the settings of the first scaled-stage table, so that these answers stay
# fixed when the model's parameters move
FIRST = {"r_source": 46.0, "g_loss": 2.33e-3, "k_min": 1, "steps": 15, "residual_db": {},
         "gain": 1.0}


def flat(c):
    return {k: c for k in range(1, 17)}


def word_extremes(tables):
    words = [word for d, k in zip(tables.steps, tables.units)
             for word in encoding.bank_words(d, k, tables.mid_word, tables.common_mode)]
    return min(words), max(words)


def test_first_tables_span_one_to_31():
    assert word_extremes(encoding.decoder_tables(**FIRST, mid_word=16, common_mode=flat(0))) == (1, 31)


def test_step_table_uses_the_given_loss_and_floor():
    # R_S 16 / k follows the unit table that the decoder carries
    tables = encoding.decoder_tables(**FIRST)
    assert tables.steps == [encoding.step(encoding.angle(code, 46.0, 2.33e-3, 1, {}), 15, 1.0)
                            for code in range(256)]
    default_floor = encoding.decoder_tables(**(FIRST | {"k_min": 5, "g_loss": 2.5e-3}))
    assert default_floor.steps != tables.steps


@pytest.mark.parametrize("code, plain, raised", [(64, 7, 11), (128, 13, 15)])
def test_tables_carry_the_gain(code, plain, raised):
    # with R_S = 0 and no residual sin(phi) = code / 255, so 15 sin(2 phi)
    # is 7.29 at code 64 and 13.02 at 128, and 1.45 times that saturates at 128
    plain_settings = {"r_source": 0.0, "residual_db": {}, "gain": 1.0}
    assert encoding.decoder_tables(**plain_settings).steps[code] == plain
    assert encoding.decoder_tables(**(plain_settings | {"gain": 1.45})).steps[code] == raised


def test_default_tables_carry_the_default_gain():
    tables = encoding.decoder_tables()
    assert tables.steps == [encoding.step(encoding.angle(code), gain=encoding.COMPENSATION_GAIN)
                            for code in range(encoding.CODES)]
    assert tables.units == encoding.unit_table()


def test_bank_words_add_the_common_mode_of_k():
    common = flat(0) | {7: 3}
    assert encoding.bank_words(10, 7, 16, common) == (29, 9)
    assert encoding.bank_words(10, 8, 16, common) == (26, 6)


def test_lower_mid_word_with_common_mode_passes():
    tables = encoding.decoder_tables(**FIRST, mid_word=14, common_mode=flat(2))
    assert word_extremes(tables) == (1, 31)


@pytest.mark.parametrize("mid_word, common_mode", [(16, flat(1)), (14, flat(0)), (16, flat(0) | {16: 16})],
                         ids=["word_a_32", "word_b_negative", "test_word_32"])
def test_word_out_of_range_is_refused(mid_word, common_mode):
    with pytest.raises(encoding.WordRangeError):
        encoding.decoder_tables(**FIRST, mid_word=mid_word, common_mode=common_mode)


@pytest.mark.parametrize("settings", [{"steps": 0}, {"steps": 32}, {"common_mode": flat(0) | {17: 0}},
                                      {"common_mode": {k: 0 for k in range(1, 16)}},
                                      {"common_mode": flat(0) | {3: 1.5}}],
                         ids=["no_steps", "steps_beyond_the_field", "k_17", "k_16_missing",
                              "fractional_word"])
def test_malformed_tables_are_refused(settings):
    with pytest.raises(encoding.WordRangeError):
        encoding.decoder_tables(**settings)


def test_generator_writes_nothing_when_a_word_is_out_of_range(tmp_path, monkeypatch):
    # every test-mode word lands on 32
    monkeypatch.setattr(encoding, "COMMON_MODE", flat(32 - encoding.MID_WORD))
    files = {name: tmp_path / name for name in ("table.svh", "steps.hex", "units.hex")}
    with pytest.raises(encoding.WordRangeError):
        encoding.main(["--verilog", str(files["table.svh"]), "--steps", str(files["steps.hex"]),
                       "--units", str(files["units.hex"])])
    assert not any(path.exists() for path in files.values())

# ----------------------------------------------------------------------------
# Bench tables and the generated RTL table
# ----------------------------------------------------------------------------

def test_bench_files_hold_units_common_mode_and_mid_word(tmp_path):
    names = ("units", "common", "mid")
    options = [item for name in names for item in (f"--{name}", str(tmp_path / f"{name}.hex"))]
    subprocess.run([sys.executable, str(ROOT / "model" / "encoding.py"), *options],
                   check=True, cwd=tmp_path)
    units = [int(line, 16) for line in (tmp_path / "units.hex").read_text().splitlines()]
    assert units == [k - 1 for k in encoding.unit_table()]
    common = [int(line, 16) for line in (tmp_path / "common.hex").read_text().splitlines()]
    assert common == [encoding.COMMON_MODE[k] % 32 for k in range(1, 17)]
    assert int((tmp_path / "mid.hex").read_text(), 16) == encoding.MID_WORD
    assert not (tmp_path / "rtl").exists()


def test_negative_common_mode_wraps_at_32(tmp_path):
    encoding.write_hex([-4, 3], tmp_path / "common.hex")
    assert (tmp_path / "common.hex").read_text() == "1c\n03\n"


def test_rtl_table_carries_every_table(tmp_path):
    tables = encoding.decoder_tables(**FIRST, mid_word=16, common_mode=flat(0) | {4: -4, 16: 4})
    encoding.write_verilog(tables, tmp_path / "table.svh")
    text = (tmp_path / "table.svh").read_text()
    assert "localparam logic [4:0] MID_WORD = 5'd16;" in text
    assert "8'd128: compensation_step = 5'd11;" in text
    assert "8'd128: unit_word = 4'd6;" in text
    assert "4'd3 : common_mode = -5'd4;" in text
    assert "4'd15: common_mode = 5'd4;" in text
    assert "Generated by model/encoding.py" in text
