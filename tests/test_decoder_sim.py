# ----------------------------------------------------------------------------
# test_decoder_sim.py  decoder bench transcripts and the late-word fault
# ----------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import decoder_sim                                        # noqa: E402
from decoder_sim import BenchError                        # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

TRANSCRIPT = """mismatch at 106.0 ns: after the edge word_b 16, expected 15
6059 checks ran
failures = 2
benches/decoder_tb.sv:182: $finish called at 30276100 (1ps)
"""

# ----------------------------------------------------------------------------
# Transcripts
# ----------------------------------------------------------------------------

def test_figure_of_a_known_transcript():
    assert decoder_sim.read_figure(TRANSCRIPT, "failures") == 2


def test_messages_leave_the_figure_out():
    lines = decoder_sim.messages(TRANSCRIPT, "failures")
    assert len(lines) == 3
    assert not any(line.startswith("failures") for line in lines)


@pytest.mark.parametrize("text", [
    TRANSCRIPT.replace("failures = 2", "failures = x"),
    TRANSCRIPT.replace("failures = 2", "failures = -1"),
    TRANSCRIPT.replace("failures = 2\n", ""),
    TRANSCRIPT + "failures = 0\n",
    (CASES / "garbled.dat").read_text(),
], ids=["unknown", "negative", "missing", "twice", "garbled"])
def test_unreadable_figure_fails(text):
    with pytest.raises(BenchError):
        decoder_sim.read_figure(text, "failures")

# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def project_copy(target):
    for folder in ("rtl", "model"):
        shutil.copytree(ROOT / folder, target / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    (target / "benches").mkdir()
    for name in ("decoder_sim.py", "decoder_harness.svh", "decoder_tb.sv", "decoder_reset.sv"):
        shutil.copy(ROOT / "benches" / name, target / "benches" / name)
    return target


def bench_failures(root, work):
    result = subprocess.run([sys.executable, "benches/decoder_sim.py", "bench"], cwd=root,
                            capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SIGNOFF_DIR": str(work)})
    assert result.returncode == 0, result.stderr
    return decoder_sim.read_figure(result.stdout, "failures")


def test_bench_passes_the_design(tmp_path):
    assert bench_failures(project_copy(tmp_path / "clean"), tmp_path / "clean_run") == 0


def test_bench_catches_the_late_word(tmp_path):
    root = project_copy(tmp_path / "late")
    patch = ROOT / "tests" / "faults" / "word_b_late.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True,
                   capture_output=True)
    assert bench_failures(root, tmp_path / "late_run") > 0


def test_reset_test_of_the_design(tmp_path):
    name, value, _ = decoder_sim.simulate("reset", tmp_path)
    assert (name, value) == ("unknown_outputs", 0)


def test_broken_source_prints_no_figure(tmp_path):
    root = project_copy(tmp_path / "broken")
    source = root / "rtl" / "decoder.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = subprocess.run([sys.executable, "benches/decoder_sim.py", "bench"], cwd=root,
                            capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "broken_run")})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
