# ----------------------------------------------------------------------------
# test_decoder_sim.py  decoder bench transcripts and the late-word fault
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import decoder_sim                                        # noqa: E402
import encoding                                           # noqa: E402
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


def bench_figure(root, work, bench="bench"):
    result = subprocess.run([sys.executable, "benches/decoder_sim.py", bench], cwd=root,
                            capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SIGNOFF_DIR": str(work)})
    assert result.returncode == 0, result.stderr
    return decoder_sim.read_figure(result.stdout, decoder_sim.BENCHES[bench]["figure"])


def bench_failures(root, work):
    return bench_figure(root, work, "bench")


def edge_tables():
    """m and c(k) that put word_a at 31 on the largest step of each k, with
    m chosen so that the k of large steps get negative entries."""
    tables = encoding.decoder_tables()
    largest = {k: max(d for d, units in zip(tables.steps, tables.units) if units == k)
               for k in set(tables.units)}
    mid_word = 31 - (min(largest.values()) + max(largest.values())) // 2
    common = {k: 0 for k in range(1, 17)}
    for k, d in largest.items():
        common[k] = 31 - mid_word - d
    return mid_word, common


def set_parameters(root, mid_word, common_mode):
    """Sets m and c(k) in the copy's encoding.py and regenerates its RTL table."""
    source = root / "model" / "encoding.py"
    text = source.read_text()
    text, mids = re.subn(r"^MID_WORD\s*=.*$", f"MID_WORD    = {mid_word}", text, flags=re.M)
    entries = ", ".join(f"{k}: {c}" for k, c in common_mode.items())
    text, commons = re.subn(r"^COMMON_MODE\s*=\s*\{.*?^\}", f"COMMON_MODE = {{{entries}}}", text,
                            flags=re.M | re.S)
    assert (mids, commons) == (1, 1), "encoding.py has no single MID_WORD or COMMON_MODE"
    source.write_text(text)
    subprocess.run([sys.executable, "model/encoding.py"], cwd=root, check=True,
                   capture_output=True)
    return root


def mutate(root, old, new):
    source = root / "rtl" / "decoder.sv"
    text = source.read_text()
    assert text.count(old) == 1, f"decoder.sv has no single '{old}'"
    source.write_text(text.replace(old, new))


def test_bench_passes_the_design(tmp_path):
    assert bench_failures(project_copy(tmp_path / "clean"), tmp_path / "clean_run") == 0


def test_bench_catches_the_late_word(tmp_path):
    root = project_copy(tmp_path / "late")
    patch = ROOT / "tests" / "faults" / "word_b_late.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True,
                   capture_output=True)
    assert bench_failures(root, tmp_path / "late_run") > 0


def test_edge_tables_reach_both_ends_and_wrap():
    mid_word, common = edge_tables()
    assert min(common.values()) < 0 < max(common.values())
    tables = encoding.decoder_tables(mid_word=mid_word, common_mode=common)
    words = [word for d, k in zip(tables.steps, tables.units)
             for word in encoding.bank_words(d, k, mid_word, common)]
    assert max(words) == 31


def test_bench_passes_the_design_with_common_mode_words(tmp_path):
    mid_word, common = edge_tables()
    root = set_parameters(project_copy(tmp_path / "edge"), mid_word, common)
    assert f"MID_WORD = 5'd{mid_word};" in (root / "rtl" / "decoder_table.svh").read_text()
    assert bench_failures(root, tmp_path / "edge_run") == 0


@pytest.mark.parametrize("old, new", [
    ("      units  <= next_units;", "      units  <= ALL_UNITS;"),
    ("    base        = MID_WORD + common_mode(next_units);",
     "    base        = MID_WORD + common_mode(ALL_UNITS);"),
    ("    next_word_a = base;\n    next_word_b = base;",
     "    next_word_a = MID_WORD;\n    next_word_b = MID_WORD;"),
], ids=["units_stuck_at_16", "common_mode_of_16", "test_words_without_common_mode"])
def test_bench_catches_wrong_units_and_common_mode(tmp_path, old, new):
    root = set_parameters(project_copy(tmp_path / "wrong"), *edge_tables())
    mutate(root, old, new)
    assert bench_failures(root, tmp_path / "wrong_run") > 0


def test_reset_test_catches_units_without_reset(tmp_path):
    root = project_copy(tmp_path / "no_reset")
    mutate(root, "      units  <= ALL_UNITS;\n", "")
    assert bench_figure(root, tmp_path / "no_reset_run", "reset") > 0


def test_reset_test_of_the_design(tmp_path):
    name, value, _ = decoder_sim.simulate("reset", tmp_path)
    assert (name, value) == ("unknown_outputs", 0)


@pytest.mark.parametrize("table", decoder_sim.TABLES)
def test_bench_refuses_a_short_table(tmp_path, table):
    files = {name: tmp_path / f"{name}.hex" for name in decoder_sim.TABLES}
    options = [item for name, path in files.items() for item in (f"--{name}", str(path))]
    decoder_sim.run([sys.executable, "model/encoding.py", *options], ROOT, "encoding.py")
    lines = files[table].read_text().splitlines()
    files[table].write_text("".join(line + "\n" for line in lines[:len(lines) // 2]))
    program = tmp_path / "bench.vvp"
    decoder_sim.run(["iverilog", "-g2012", "-I", "rtl", "-I", "benches", "-o", str(program),
                     "benches/decoder_tb.sv", *decoder_sim.DESIGN], ROOT, "iverilog")
    with pytest.raises(BenchError, match="holds no"):
        decoder_sim.run(["vvp", "-n", str(program), *(f"+{name}={path}" for name, path in files.items())],
                        tmp_path, "vvp")


def test_broken_source_prints_no_figure(tmp_path):
    root = project_copy(tmp_path / "broken")
    source = root / "rtl" / "decoder.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = subprocess.run([sys.executable, "benches/decoder_sim.py", "bench"], cwd=root,
                            capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "broken_run")})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
