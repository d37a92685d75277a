#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability.py  loop phase margins by loop-break .ac
# ----------------------------------------------------------------------------

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CELL        = "driver"
RESISTOR    = "XRFB"
BREAK_NODE  = "loop_break"
OUTPUT_NODE = "buffer_out"
DECK        = "stability.sp"
DATA        = "loop.dat"
LOG         = "stability.log"
GROUP_UNITS = [1, 1, 2, 4, 8]
UNIT_GATE_F = 50e-15

CHAIN_LOADS = Path(__file__).resolve().parent / "chain_loads.spice"
CHAIN_UNITS = (16, 3)


class BenchError(Exception):
    pass


class LoopOpen(BenchError):
    """Loop gain at the lowest frequency is not above one: the amplifier
    is saturated (a regulator in dropout), so there is no crossing."""


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------

def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt_body(netlist, cell):
    lines = joined_lines(netlist)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
            break
    if start is None:
        raise BenchError(f"subckt {cell} not found in the netlist")
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return lines[start], lines[start + 1:end]
    raise BenchError(f"subckt {cell} has no .ends")


def break_loop(netlist, cell=CELL, resistor=RESISTOR):
    """Subckt CELL_loop with the feedback resistor's drain-side terminal
    moved to a new port loop_break, and that drain net made a port too
    where it is not one already."""
    header, body = subckt_body(netlist, cell)
    resistors = [k for k, line in enumerate(body) if line.split()[:1] == [resistor]]
    if len(resistors) != 1:
        raise BenchError(f"{resistor} found {len(resistors)} times in subckt {cell}, expected once")
    words = body[resistors[0]].split()
    if len(words) < 4:
        raise BenchError(f"{resistor} line is too short: {body[resistors[0]]}")

    # output side is the terminal that is also a MOS drain
    drains = set()
    for line in body:
        parts = line.split()
        if len(parts) >= 6 and re.search(r"_[np]mos\b", line):
            drains.add(parts[1])
    sides = [k for k in (1, 2) if words[k] in drains]
    if len(sides) != 1:
        raise BenchError(f"{resistor} terminals {words[1]} {words[2]}: no single drain side")
    output = words[sides[0]]

    words[sides[0]] = BREAK_NODE
    body[resistors[0]] = " ".join(words)
    ports = header.split()[2:]
    extra = [BREAK_NODE] + ([] if output in ports else [output])
    loop_header = " ".join([".subckt", f"{cell}_loop"] + ports + extra)
    return "\n".join([loop_header] + body + [f".ends {cell}_loop"])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def loop_break(output):
    """Break at the instance's output, the .ac and its data file."""
    return f"""\
lbreak   {output} {BREAK_NODE} 1e6
cbreak   {BREAK_NODE} inject 1
vinject  inject   0         dc 0 ac 1

.control
set num_threads=1
ac dec 50 1e3 1e12
set wr_singlescale
set wr_vecnames
wrdata {DATA} v({output}) v({BREAK_NODE})
.endc
.end
"""


def buffer_deck(header_path, loop_cell, load, output):
    """Driver with every group on, each gate fed through its own resistor
    from vbias as the top cell does and loaded by its units' gates."""
    gates = "\n".join(f"cgate{g}   gate{g}    0         {units * UNIT_GATE_F:g}"
                       for g, units in enumerate(GROUP_UNITS))
    return f"""\
* ----------------------------------------------------------------------------
* stability.sp  loop gain of the driver input buffer
* ----------------------------------------------------------------------------

.include {header_path}

{loop_cell}

* supplies and drive
vsup     vdd      0         {{vdd}}
ven      en       0         {{vdd}}
vsrc     source   0         0
rsrc     source   rf        50
cpad     rf       0         100f
vswing   vswing   0         {{vdd}}

* group enables low, so every group is on
vunits   units_n  0         0

* group gate feeds, each on vbias as the bias replica's closed switches
* leave them, and the gates of the units
vbias    vbias    0         0.45
{gates}

* loop break, closed for DC and open for AC
xdut     rf en units_n units_n units_n units_n gate0 gate1 gate2 gate3 gate4
+        vbias vbias vbias vbias vbias vdd 0 vswing {BREAK_NODE} {output} driver_loop
{loop_break(output)}"""


def swing_deck(header_path, loop_cell, load, output):
    """Swing regulator with the chains as their mean current at k units
    (a resistor to ground, or none with the chains held low), det_en at
    0 or vdd, and the unit word that gives k (all 16 when held low)."""
    units, test_mode = load
    if units is None:
        chains, word = "* chains held low", 15
    else:
        if units not in CHAIN_UNITS:
            raise BenchError(f"no chain load is measured at {units} units")
        chains, word = f"rchains  {output} 0 {{rchains_k{units}}}", units - 1
    bits = "\n".join(f"vunit{i}   unit{i}    0         {{{(word >> i) & 1}*vdd}}" for i in range(4))
    return f"""\
* ----------------------------------------------------------------------------
* stability.sp  loop gain of the swing regulator
* ----------------------------------------------------------------------------

.include {header_path}

{loop_cell}

* supplies, reference, test mode and unit word
vsup     vdd      0         {{vdd}}
vdrain   vdrain   0         {{vdrain}}
iiref    0        iref      10u
riref    iref     0         1meg
ciref    iref     0         100f
vdet_en  det_en   0         {{{test_mode}*vdd}}
{bits}

* chains
.include {CHAIN_LOADS}
{chains}

* loop break, closed for DC and open for AC
xdut     iref vbias vcas vdd vdrain 0 det_en {output} unit0 unit1 unit2 unit3
+        gbias1 gbias2 gbias3 gbias4 unit0_n unit1_n unit2_n unit3_n
+        {BREAK_NODE} bias_replica_loop
{loop_break(output)}"""


# loop: cell, feedback resistor, node the deck names its output, deck,
# and its loads, each with the name that its own margin is printed under
LOOPS = {
    "buffer": ("driver", "XRFB", "buffer_out", buffer_deck, [(None, None)]),
    "swing":  ("bias_replica", "XRTOP", "swing_out", swing_deck,
               [("k16", (16, 0)), ("k16", (16, 1)), ("k3", (3, 0)), ("k3", (3, 1)),
                ("idle", (None, 0))]),
}


# ----------------------------------------------------------------------------
# Loop gain and margin
# ----------------------------------------------------------------------------

def read_loop(path, output=OUTPUT_NODE):
    """Loop gain T = -v(out)/v(break), so a stable inverting loop reads positive at DC."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    expected = ["frequency", f"v({output})", f"v({output})", f"v({BREAK_NODE})", f"v({BREAK_NODE})"]
    if not lines or [word.lower() for word in lines[0]] != expected:
        raise BenchError(f"{path}: header is not {' '.join(expected)}")

    freq, loop = [], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != 5:
            raise BenchError(f"{path}:{number}: expected 5 columns")
        try:
            f, out_re, out_im, brk_re, brk_im = (float(word) for word in words)
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
        brk = complex(brk_re, brk_im)
        if not all(math.isfinite(x) for x in (f, out_re, out_im, brk_re, brk_im)) or brk == 0:
            raise BenchError(f"{path}:{number}: value not finite")
        if freq and f <= freq[-1]:
            raise BenchError(f"{path}:{number}: frequency not increasing")
        freq.append(f)
        loop.append(-complex(out_re, out_im) / brk)
    if len(freq) < 10:
        raise BenchError(f"{path}: only {len(freq)} points")
    return freq, loop


def unwrapped_phase(loop):
    phases = []
    for value in loop:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def phase_margin(freq, loop):
    """Return the unity-gain frequency and margin (180 deg plus the loop phase) of the worst crossing."""
    magnitude = [abs(value) for value in loop]
    phase = unwrapped_phase(loop)
    if magnitude[0] <= 1:
        raise LoopOpen(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz is not above 1")
    if abs(phase[0]) > 90:
        raise BenchError(f"loop phase {phase[0]:.1f} deg at {freq[0]:.3g} Hz: feedback is not negative")

    crossings = []
    for k in range(len(freq) - 1):
        if (magnitude[k] >= 1) != (magnitude[k + 1] >= 1):
            x0, x1 = math.log(freq[k]), math.log(freq[k + 1])
            y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
            share = y0 / (y0 - y1)
            crossing = math.exp(x0 + share * (x1 - x0))
            crossings.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), crossing))
    if not crossings or magnitude[-1] >= 1:
        raise BenchError("loop gain does not end below 1")
    margin, crossing = min(crossings)
    return crossing, margin


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(work, header_path, netlist_path, loop="buffer"):
    """Crossing and margin of one loop at each of its loads, with the
    load's name; None where the loop is open."""
    cell, resistor, output, make_deck, loads = LOOPS[loop]
    work = Path(work)
    loop_cell = break_loop(Path(netlist_path).read_text(), cell, resistor)
    results = []
    for name, load in loads:
        (work / DECK).write_text(make_deck(header_path, loop_cell, load, output))
        data = work / DATA
        if data.exists():
            data.unlink()

        result = subprocess.run(["ngspice", "-b", DECK], cwd=work, capture_output=True, text=True)
        (work / LOG).write_text(result.stdout + result.stderr)
        errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
        if result.returncode != 0 or errors:
            raise BenchError(f"ngspice failed (exit {result.returncode}): {errors[:3]}")
        try:
            results.append((name, phase_margin(*read_loop(data, output))))
        except LoopOpen:
            results.append((name, None))
    return results


def worst(results):
    """Smallest margin over the loads whose loop is closed, and the count
    of loads left open. A loop open at every load is no measurement."""
    closed = [pair for pair in results if pair is not None]
    if not closed:
        raise BenchError("the loop is open at every load")
    crossing, margin = min(closed, key=lambda pair: pair[1])
    return crossing, margin, len(results) - len(closed)


def margins_by_load(named):
    """Smallest closed-loop margin under each load name. An unnamed load
    counts only in the worst; a name whose every load is open is left out."""
    margins = {}
    for name, pair in named:
        if name is None or pair is None:
            continue
        margins[name] = min(margins.get(name, pair[1]), pair[1])
    return margins


def main():
    loop = sys.argv[1] if len(sys.argv) > 1 else "buffer"
    if loop not in LOOPS:
        sys.exit(f"stability: no loop {loop}, only {', '.join(LOOPS)}")
    try:
        work = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"stability: {missing.args[0]} is not set")
    try:
        named = run(work, header_path, netlist_path, loop)
        crossing, margin, open_loads = worst([pair for _, pair in named])
    except BenchError as error:
        sys.exit(f"stability: {error}")
    print(f"unity_gain_ghz = {crossing / 1e9:.4g}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"open_loads = {open_loads}")
    for name, value in margins_by_load(named).items():
        print(f"phase_margin_{name}_deg = {value:.2f}")


if __name__ == "__main__":
    main()
