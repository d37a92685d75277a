# ----------------------------------------------------------------------------
# test_merge_fingers.py  known answers of the finger merge
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

LAYOUT = pathlib.Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))

import merge_fingers                                     # noqa: E402
from merge_fingers import MergeError                     # noqa: E402

# Unit one has three fingers, the middle one drawn with drain and source
# exchanged; unit two has two. X9 shares unit one's terminals but not its
# length, so it has no partner.
NETLIST = """\
* tiny, extracted by Magic
.subckt tiny out in mid vss
X0 mid in vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u
X1 vss in mid vss sg13_lv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=0.13u
X2 out in mid vss sg13_hv_nmos ad=2p pd=6u as=2p ps=6u w=6u l=0.45u
X3 mid in vss vss sg13_lv_nmos ad=100p pd=200u as=300p ps=400u
+ w=5u l=0.13u
X4 out in mid vss sg13_hv_nmos ad=2p pd=6u as=2p ps=6u w=6u l=0.45u
X9 mid in vss vss sg13_lv_nmos ad=7p pd=8u as=9p ps=10u w=5u l=0.5u
C0 out vss 1.5e-15
C1 mid in 2.5f
.ends tiny
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            tokens = line.split()
            found[tokens[0]] = (tokens[1:6], dict(token.split("=") for token in tokens[6:]))
    return found


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_counts_and_capacitance():
    _, before, after, capacitance = merge_fingers.merge(NETLIST)
    assert (before, after) == (6, 3)
    assert capacitance == pytest.approx(4.0e-15)


def test_fingers_sum_with_exchanged_terminals():
    merged = devices(merge_fingers.merge(NETLIST)[0])
    nodes, values = merged["X0"]
    assert nodes == ["mid", "in", "vss", "vss", "sg13_lv_nmos"]
    assert (values["w"], values["ng"], values["l"]) == ("15u", "3", "0.13u")
    assert (values["ad"], values["as"]) == ("131p", "313p")
    assert (values["pd"], values["ps"]) == ("242u", "424u")


def test_cascode_unit():
    merged = devices(merge_fingers.merge(NETLIST)[0])
    nodes, values = merged["X2"]
    assert nodes == ["out", "in", "mid", "vss", "sg13_hv_nmos"]
    assert (values["w"], values["ng"], values["ad"], values["ps"]) == ("12u", "2", "4p", "12u")


def test_lone_device_left_alone():
    text = merge_fingers.merge(NETLIST)[0]
    assert "X9 mid in vss vss sg13_lv_nmos ad=7p pd=8u as=9p ps=10u w=5u l=0.5u" in text.splitlines()


def test_every_other_line_kept():
    lines = merge_fingers.merge(NETLIST)[0].splitlines()
    for line in ("C0 out vss 1.5e-15", "C1 mid in 2.5f", ".subckt tiny out in mid vss", ".ends tiny"):
        assert line in lines
    assert not any(line.split()[0] in ("X1", "X3", "X4") for line in lines if line)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "X5 mid in vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5x l=0.13u",
    "X5 mid in vss vss sg13_lv_nmos ad= pd=2u as=3p ps=4u w=5u l=0.13u",
    "C5 out vss",
])
def test_garbled_line_fails(line):
    with pytest.raises(MergeError):
        merge_fingers.merge(NETLIST.replace(".ends tiny", line + "\n.ends tiny"))


def test_netlist_without_devices_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge(".subckt empty a b\nC0 a b 1f\n.ends empty\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(LAYOUT / "merge_fingers.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "merged.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "merged.spice").exists()
