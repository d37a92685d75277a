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


def test_uncompensated_relation_is_plain_sine():
    phi = encoding.angle(128, r_source=0.0)
    assert math.sin(phi) == pytest.approx(128 / 255, rel=1e-9)


def test_rotation_lowers_the_angle():
    # with R_S the output leads sin(phi) by alpha, so the same code needs less phi
    assert encoding.angle(128, 32.0) < encoding.angle(128, 0.0)


def test_step_is_fifteen_at_45_degrees():
    assert encoding.step(math.pi / 4) == 15
    assert encoding.step(math.radians(15)) == round(15 * math.sin(math.radians(30)))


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
