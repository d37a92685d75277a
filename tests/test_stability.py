# ----------------------------------------------------------------------------
# test_stability.py  tests of the buffer phase margin measurement
# ----------------------------------------------------------------------------

import cmath
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stability", ROOT / "benches" / "stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

spec = importlib.util.spec_from_file_location("encoding", ROOT / "model" / "encoding.py")
encoding = importlib.util.module_from_spec(spec)
spec.loader.exec_module(encoding)

HEADER = " frequency v(buffer_out) v(buffer_out) v(loop_break) v(loop_break)"
BREAK  = 0.8 + 0.3j


def frequencies(start=1e3, stop=1e12, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def write_loop(path, loop_gain, sign=-1):
    """Write an ngspice wrdata file whose loop gain -v(out)/v(break) is loop_gain(f)."""
    lines = [HEADER]
    for f in frequencies():
        out = sign * loop_gain(f) * BREAK
        lines.append(f" {f:.10e} {out.real:.10e} {out.imag:.10e} {BREAK.real:.10e} {BREAK.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def poles(gain, *corners):
    def loop_gain(f):
        value = complex(gain)
        for corner in corners:
            value /= 1 + 1j * f / corner
        return value
    return loop_gain


def margin_of(path):
    return stability.phase_margin(*stability.read_loop(path))


# ----------------------------------------------------------------------------
# Known margins
# ----------------------------------------------------------------------------

def test_one_pole(tmp_path):
    crossing, margin = margin_of(write_loop(tmp_path / "loop.dat", poles(10, 1e6)))
    assert crossing == pytest.approx(1e6 * math.sqrt(99), rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.2)


def test_two_poles(tmp_path):
    # |T| = 1 where (1 + y)(1 + y / 1e4) = 1e4, y = (f / 1 MHz)^2
    a, b, c = 1e-4, 1 + 1e-4, 1 - 1e4
    x = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(x) + math.atan(x / 100))

    crossing, margin = margin_of(write_loop(tmp_path / "loop.dat", poles(100, 1e6, 100e6)))
    assert crossing == pytest.approx(x * 1e6, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 55


def test_three_poles_negative_margin(tmp_path):
    _, margin = margin_of(write_loop(tmp_path / "loop.dat", poles(1000, 1e6, 1e7, 1e7)))
    assert margin < 0


# ----------------------------------------------------------------------------
# Worst of several crossings
# ----------------------------------------------------------------------------

# gain crosses 1 down at 7.11, up at 8.13 and down at 9.17 decades
SHAPE = [(3, 1.0), (7.11, 0.0), (7.6, -0.4), (8.13, 0.0), (8.6, 0.3), (9.17, 0.0), (12, -2.0)]


def log_gain(decade):
    for (x0, y0), (x1, y1) in zip(SHAPE, SHAPE[1:]):
        if decade <= x1:
            return y0 + (y1 - y0) * (decade - x0) / (x1 - x0)
    return SHAPE[-1][1]


@pytest.mark.parametrize("first, second, worst", [(-100, -150, 30), (-150, -100, 30), (-120, -130, 50)])
def test_worst_crossing_either_order(tmp_path, first, second, worst):
    def loop_gain(f):
        decade = math.log10(f)
        phase = 0 if decade < 4 else first if decade < 7.6 else second
        return 10 ** log_gain(decade) * cmath.exp(1j * math.radians(phase))

    _, margin = margin_of(write_loop(tmp_path / "loop.dat", loop_gain))
    assert margin == pytest.approx(worst, abs=0.01)


# ----------------------------------------------------------------------------
# Sign convention
# ----------------------------------------------------------------------------

def test_non_inverting_loop_fails(tmp_path):
    path = write_loop(tmp_path / "loop.dat", poles(10, 1e6), sign=+1)
    with pytest.raises(stability.BenchError, match="not negative"):
        margin_of(path)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(stability.BenchError, match="missing"):
        stability.read_loop(tmp_path / "loop.dat")


def test_empty_file(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("")
    with pytest.raises(stability.BenchError):
        stability.read_loop(path)


def test_garbled_number(tmp_path):
    path = write_loop(tmp_path / "loop.dat", poles(10, 1e6))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(stability.BenchError, match="not a number"):
        stability.read_loop(path)


def test_truncated_row(tmp_path):
    path = write_loop(tmp_path / "loop.dat", poles(10, 1e6))
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:3])
    path.write_text("\n".join(lines))
    with pytest.raises(stability.BenchError, match="5 columns"):
        stability.read_loop(path)


def test_wrong_vectors(tmp_path):
    path = write_loop(tmp_path / "loop.dat", poles(10, 1e6))
    path.write_text(path.read_text().replace("v(loop_break)", "v(rf)"))
    with pytest.raises(stability.BenchError, match="header"):
        stability.read_loop(path)


def test_nan_value(tmp_path):
    path = write_loop(tmp_path / "loop.dat", poles(10, 1e6))
    lines = path.read_text().splitlines()
    words = lines[7].split()
    words[1] = "nan"
    lines[7] = " " + " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(stability.BenchError, match="finite"):
        stability.read_loop(path)


def test_gain_below_one(tmp_path):
    with pytest.raises(stability.BenchError, match="not above 1"):
        margin_of(write_loop(tmp_path / "loop.dat", poles(0.5, 1e6)))


def test_gain_never_falls(tmp_path):
    with pytest.raises(stability.BenchError, match="end below 1"):
        margin_of(write_loop(tmp_path / "loop.dat", poles(1e9, 1e6)))


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------

NETLIST = """\
.subckt driver rf en unit0_n unit1_n unit2_n unit3_n gate0 gate1 gate2 gate3 gate4 vbias gbias1 gbias2 gbias3 gbias4
+ vdd vss vswing
XCIN rf bin cap_cmim w=16e-6 l=16e-6 m=1
XRFB bin buf vss rppd w=0.5e-6 l=20e-6 m=1 b=0
XMPB buf bin vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
XMNB buf bin vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
.ends
"""


def test_break_on_drain_side():
    text = stability.break_loop(NETLIST)
    assert (".subckt driver_loop rf en unit0_n unit1_n unit2_n unit3_n gate0 gate1 gate2 gate3 gate4"
            " vbias gbias1 gbias2 gbias3 gbias4 vdd vss vswing loop_break buf") in text
    assert "XRFB bin loop_break vss rppd" in text
    assert "XMNB buf bin vss vss" in text


def test_missing_feedback_resistor():
    with pytest.raises(stability.BenchError, match="XRFB"):
        stability.break_loop(NETLIST.replace("XRFB", "XRX"))


def test_missing_cell():
    with pytest.raises(stability.BenchError, match="not found"):
        stability.break_loop(NETLIST.replace("driver", "bias_replica"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_skips_open_loops_in_either_order(order):
    results = [(2e7, 74.2), None, (6e7, 58.9)][::order]
    assert stability.worst(results) == (6e7, 58.9, 1)


def test_every_loop_open_fails():
    with pytest.raises(stability.BenchError, match="every load"):
        stability.worst([None, None])


def test_gain_below_one_is_an_open_loop(tmp_path):
    path = write_loop(tmp_path / "loop.dat", poles(0.5, 1e6))
    with pytest.raises(stability.LoopOpen):
        margin_of(path)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_by_load_take_each_names_worst_in_either_order(order):
    named = [("k16", (2e7, 72.3)), ("k16", (2e7, 70.1)), ("k3", (1e7, 65.6)),
             ("k3", None), ("idle", (1e7, 60.5))][::order]
    assert stability.margins_by_load(named) == {"k16": 70.1, "k3": 65.6, "idle": 60.5}


def test_name_open_at_every_load_is_left_out():
    named = [("k16", (2e7, 72.3)), ("k3", None), ("k3", None), (None, (1e7, 50.0))]
    assert stability.margins_by_load(named) == {"k16": 72.3}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def instance_nodes(deck, name="xdut"):
    lines = stability.joined_lines(deck)
    words = next(line.split() for line in lines if line.split()[:1] == [name])
    return words[1:-1]


def loop_ports(loop_cell):
    return loop_cell.splitlines()[0].split()[2:]


def test_buffer_deck_feeds_every_group():
    loop_cell = stability.break_loop(NETLIST)
    deck = stability.buffer_deck("header.spice", loop_cell, None, "buffer_out")
    nodes = instance_nodes(deck)
    assert len(nodes) == len(loop_ports(loop_cell))
    ports = dict(zip(loop_ports(loop_cell), nodes))
    assert [ports[f"gbias{g}"] for g in range(1, 5)] == ["vbias"] * 4
    assert ports["loop_break"] == "loop_break" and ports["buf"] == "buffer_out"
    assert "cgate4   gate4    0         4e-13" in deck
    assert "cgate0   gate0    0         5e-14" in deck


SWING_NETLIST = """\
.subckt bias_replica iref vbias vcas vdd vdrain vss det_en vswing unit0 unit1 unit2 unit3 gbias1 gbias2 gbias3 gbias4 unit0_n
+ unit1_n unit2_n unit3_n
XMPASS vswing swing_gate vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80 m=1
XRTOP vswing swing_fb vss rppd w=0.5e-6 l=38e-6 m=1 b=0
XMSR swing_mirror swing_fb vss vss sg13_hv_nmos w=30u l=0.45u ng=5 m=1
.ends
"""


@pytest.mark.parametrize("units, mode, bits", [(3, 1, [0, 1, 0, 0]), (16, 0, [1, 1, 1, 1])])
def test_swing_deck_load_mode_and_word(units, mode, bits):
    loop_cell = stability.break_loop(SWING_NETLIST, "bias_replica", "XRTOP")
    deck = stability.swing_deck("header.spice", loop_cell, (units, mode), "swing_out")
    assert len(instance_nodes(deck)) == len(loop_ports(loop_cell))
    assert f"rchains  swing_out 0 {{rchains_k{units}}}" in deck
    assert f".include {stability.CHAIN_LOADS}" in deck
    assert f".param rchains_k{units}" in stability.CHAIN_LOADS.read_text()
    assert f"{{{mode}*vdd}}" in deck.split("vdet_en")[1].splitlines()[0]
    for i, bit in enumerate(bits):
        assert f"vunit{i}   unit{i}    0         {{{bit}*vdd}}" in deck


def test_swing_deck_refuses_an_unmeasured_load():
    loop_cell = stability.break_loop(SWING_NETLIST, "bias_replica", "XRTOP")
    with pytest.raises(stability.BenchError, match="7 units"):
        stability.swing_deck("header.spice", loop_cell, (7, 0), "swing_out")


def test_swing_deck_idle_has_no_chains():
    loop_cell = stability.break_loop(SWING_NETLIST, "bias_replica", "XRTOP")
    deck = stability.swing_deck("header.spice", loop_cell, (None, 0), "swing_out")
    assert "rchains" not in deck


def test_swing_loads_cover_both_ends_in_both_modes():
    loads = stability.LOOPS["swing"][4]
    assert {load for name, load in loads if name} >= {(16, 0), (16, 1), (3, 0), (3, 1)}


@pytest.mark.parametrize("mode", [0, 1])
def test_swing_loads_span_every_unit_count_in_both_modes(mode):
    # A branch alone at the unit floor loads vswing with about half the
    # chains' current at the floor, so the lightest load sits below that.
    units = [load[0] for name, load in stability.LOOPS["swing"][4]
             if name and load[0] is not None and load[1] == mode]
    assert min(units) <= encoding.K_MIN / 2
    assert max(units) == encoding.UNITS
