#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# encoding.py  angle, bank step and unit count of each code
# ----------------------------------------------------------------------------
"""Encoding of the 8-bit amplitude code into the outphasing angle phi, the
compensation step d and the number of units on k, and the generator of the
files that carry them.

With a branch source resistance R_S and a compensating susceptance B across
each source, the load voltage follows the modified outphasing relation (The
Outphasing RF Power Amplifier, Section III-B, eq. (10)):

    A(phi) = 2 sqrt(1 + B^2 R_S^2) / (2 R_S / R + B^2 R_S^2 + 1) * sin(phi + alpha)
    alpha  = arctan(B R_S),   B = sin(2 phi) / R

With k units on, a branch is the full array's source behind R_S 16 / k.
The code asks for A(phi) at that R_S over A(90 deg) at the full array's
R_S to be code / 255, aimed lower by the residual the function bench
measured. The bank step is d = round(g sin(2 phi) / (omega0 R C_lsb)), with
C_lsb = 1 / (STEPS omega0 R) and the compensation gain g, saturating at
STEPS.

Each branch turns on k of its 16 units, enough to carry the load's share
2 a^2 / R and the drain's loss conductance G_loss at a = code / 255:

    k = ceil(16 (2 a^2 / R + G_loss) / (2 / R + G_loss)),   k >= max(K_MIN, 1)

The bank words are m + d + c(k) and m - d + c(k) in normal mode and m + c(k)
in the test modes, where c(k) is the common-mode word of both banks at k.
"""

import argparse
import math
import pathlib

import numpy as np
from scipy.optimize import brentq

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

F0          = 2.44e9
OMEGA0      = 2 * math.pi * F0
R_LOAD      = 200.0            # R of the relation, each drain sees R/2 at peak
STEPS       = 15               # d at sin(2 phi) = 1, an integer
C_LSB       = 1 / (STEPS * OMEGA0 * R_LOAD)
CODES       = 256
FULL_SCALE  = 255
UNITS       = 16
WORD_MAX    = 31
STEP_MAX    = 31               # the decoder's step field is 5 bits wide

# R_S of the full array. With k units on, a branch is the same source
# behind R_S 16 / k. 9 ohm is the function bench's fit at tt (19 ohm at
# ss_cold, 7 at ss_hot, 2 at ff_cold), extracted core, units following the
# code. The 16-unit stage's table was built for 46 ohm.
R_SOURCE    = 9.0

# Output error in dB that the table of R_S alone left, summed over passes:
# the table aims each code that much lower, interpolated in code. Two passes
# took the mean of the four corners at the function codes (function bench,
# extracted core). After the unit floor rose to 7, three more took the
# middle of the four corners' range at codes 64 and 96 (function bench) and
# 85 (the model bench's inner ring). At low codes one step of d moves the
# output by about 0.7 dB, more than the corners' spread, so these entries
# keep d at 7, 9 and 10 at codes 64, 85 and 96 (d = 6 at code 64 took it
# 1.1 dB low, d = 10 at code 85 0.43 dB high). From code 102 to 233 the bank step is
# saturated and the output hardly rises with the angle: at the middle ring
# (code 190), aiming 0.5 dB higher lowered the output at three corners, and
# aiming 0.5 dB lower raised it at ss_hot and lowered it at tt, which
# narrowed the corners' range from -0.21..-0.63 dB to -0.29..-0.46 dB.
RESIDUAL_DB = {0: 3.57, 64: 3.57, 85: 2.9, 96: 3.02, 128: -0.41, 160: -0.08,
               190: -0.3, 224: -0.27, 255: 0.0}

# Both drives lead by this common angle in degrees, interpolated in code,
# against the drains' AM-PM: one table for every corner. Each entry is the
# middle of the four corners' range of the output's phase against code 255
# with no correction (function bench at codes 64 to 224, model bench at the
# rings' codes 85 and 190, extracted core, units following the code with a
# floor of 7). The stage with 16 units on turned by 51 to 70 deg.
AM_PM_TABLE_DEG = {0: 44.0, 64: 44.0, 85: 38.7, 96: 35.5, 128: 14.0, 160: 13.2,
                   190: 9.6, 224: 2.3, 255: 0.0}

# ----------------------------------------------------------------------------
# Unit count and bank words
# ----------------------------------------------------------------------------

# Shunt loss conductance of one drain: 2.33 mS measured (chokes, combiner
# and banks), raised so that code 96 gets 6 units. The floor of 7 units
# holds the inner ring's phase over the corners: with 5 units on, code 85
# turned by 14.7 deg against code 255 at ff_cold and by -2.7 deg at
# ss_cold; with 7, by -6.9 and -10.7 deg.
G_LOSS      = 2.5e-3           # S
K_MIN       = 7

# The drains stand further apart than the drives' encoded angle, so the
# compensation is raised by this factor and saturates at d = 15. At code 128
# (7 and 8 units) the peak bench on the extracted core at tt gave its best
# back-off efficiency with forced words at d = 15 and c = 0, where sin(2 phi)
# gave 10 with the 16-unit stage's table and gives 13 with this one.
COMPENSATION_GAIN = 1.45

MID_WORD    = 16

# Common-mode word c(k) of both banks with k units on. Entries may be
# negative, as long as every bank word used stays within 0 to 31.
COMMON_MODE = {
     1: 0,   2: 0,   3: 0,   4: 0,
     5: 0,   6: 0,   7: 0,   8: 0,
     9: 0,  10: 0,  11: 0,  12: 0,
    13: 0,  14: 0,  15: 0,  16: 0,
}


class WordRangeError(ValueError):
    """A bank word, step or table entry that the decoder cannot carry."""


def amplitude(phi, r_source, r_load=R_LOAD):
    """Load voltage of the compensated relation, up to a constant."""
    susceptance = np.sin(2 * phi) / r_load
    product = susceptance * r_source
    alpha = np.arctan(product)
    scale = 2 * np.sqrt(1 + product**2) / (2 * r_source / r_load + product**2 + 1)
    return scale * np.sin(phi + alpha)


def check_code(code):
    if not 0 <= code <= FULL_SCALE:
        raise ValueError(f"code {code} is outside 0 to {FULL_SCALE}")


def residual(code, residual_db=None):
    """Measured output error in dB at a code, interpolated in code. None
    stands for RESIDUAL_DB and an empty table for no correction."""
    residual_db = RESIDUAL_DB if residual_db is None else residual_db
    if not residual_db:
        return 0.0
    codes = sorted(residual_db)
    return float(np.interp(code, codes, [residual_db[point] for point in codes]))


def relative_amplitude(phi, code, r_source=R_SOURCE, g_loss=G_LOSS, k_min=K_MIN):
    """Load voltage at angle phi over that at full scale, for the units on
    at a code: the full array's source behind R_S 16 / k."""
    scaled = r_source * UNITS / unit_count(code, g_loss, k_min)
    return amplitude(phi, scaled) / amplitude(math.pi / 2, r_source)


def angle(code, r_source=R_SOURCE, g_loss=G_LOSS, k_min=K_MIN, residual_db=None):
    """Outphasing angle phi in radians that gives code / 255 of full scale,
    aimed lower by the measured residual."""
    check_code(code)
    if code == 0:
        return 0.0
    target = code / FULL_SCALE * 10 ** (-residual(code, residual_db) / 20)
    return brentq(lambda phi: relative_amplitude(phi, code, r_source, g_loss, k_min) - target,
                  0.0, math.pi / 2, xtol=1e-12)


def am_pm_correction(code, table=None):
    """Common lead of both drives at a code, in radians, interpolated in
    code. None stands for AM_PM_TABLE_DEG."""
    check_code(code)
    table = AM_PM_TABLE_DEG if table is None else table
    codes = sorted(table)
    if not codes or codes[0] != 0 or codes[-1] != FULL_SCALE:
        raise ValueError("the AM-PM table needs entries at code 0 and at full scale")
    return math.radians(float(np.interp(code, codes, [table[point] for point in codes])))


def step(phi, steps=STEPS, gain=COMPENSATION_GAIN):
    """Bank step d from 0 to `steps` for an outphasing angle phi."""
    c_lsb = 1 / (steps * OMEGA0 * R_LOAD)
    d = round(gain * math.sin(2 * phi) / (OMEGA0 * R_LOAD * c_lsb))
    return min(max(d, 0), steps)


def unit_count(code, g_loss=G_LOSS, k_min=K_MIN):
    """Units k on in each branch at a code, from 1 to 16."""
    check_code(code)
    if not (math.isfinite(g_loss) and g_loss >= 0):
        raise ValueError(f"loss conductance {g_loss} S is not a finite conductance")
    if isinstance(k_min, bool) or not isinstance(k_min, int) or not 1 <= k_min <= UNITS:
        raise ValueError(f"unit floor {k_min} is not an integer from 1 to {UNITS}")
    a = code / FULL_SCALE
    share = UNITS * (2 * a**2 / R_LOAD + g_loss) / (2 / R_LOAD + g_loss)

    # rounding noise must not add a unit where the share is a whole number
    k = math.ceil(share - 1e-9)
    return min(max(k, k_min), UNITS)


def bank_words(d, k, mid_word=MID_WORD, common_mode=COMMON_MODE):
    """Normal-mode words (word_a, word_b) at step d and k units on."""
    base = mid_word + common_mode[k]
    return base + d, base - d


def code_words(code, test=0):
    """(word_a, word_b, k) that the decoder registers for a code and test
    word: the table's words in normal mode, m + c(k) on both banks in the
    test modes, k from the code in every mode."""
    if test not in (0, 1, 2, 3):
        raise ValueError(f"test word {test} is outside 0 to 3")
    k = unit_count(code)
    if test:
        base = MID_WORD + COMMON_MODE[k]
        return base, base, k
    return (*bank_words(step(angle(code)), k), k)


def table(r_source=R_SOURCE, steps=STEPS, g_loss=G_LOSS, k_min=K_MIN, residual_db=None,
          gain=COMPENSATION_GAIN):
    """Rows of (code, phi in degrees, d) for every code."""
    rows = []
    for code in range(CODES):
        phi = angle(code, r_source, g_loss, k_min, residual_db)
        rows.append((code, math.degrees(phi), step(phi, steps, gain)))
    return rows


def unit_table(g_loss=G_LOSS, k_min=K_MIN):
    """k of every code, code 0 first."""
    return [unit_count(code, g_loss, k_min) for code in range(CODES)]

# ----------------------------------------------------------------------------
# Decoder tables
# ----------------------------------------------------------------------------

class DecoderTables:
    """Step, unit and common-mode tables and the mid-scale word, checked so
    that every bank word a code can select lies within 0 to 31."""

    def __init__(self, steps, units, mid_word, common_mode, settings):
        self.steps       = list(steps)
        self.units       = list(units)
        self.mid_word    = mid_word
        self.common_mode = dict(common_mode)
        self.settings    = dict(settings)
        self.check()

    def check(self):
        if len(self.steps) != CODES or len(self.units) != CODES:
            raise WordRangeError(f"the step and unit tables need {CODES} entries each")
        if sorted(self.common_mode) != list(range(1, UNITS + 1)):
            raise WordRangeError(f"the common-mode table needs k = 1 to {UNITS} exactly")
        for k, c in self.common_mode.items():
            if isinstance(c, bool) or not isinstance(c, int) or abs(c) > WORD_MAX:
                raise WordRangeError(f"c({k}) = {c} is not an integer within +-{WORD_MAX}")
        if isinstance(self.mid_word, bool) or not isinstance(self.mid_word, int):
            raise WordRangeError(f"mid-scale word {self.mid_word} is not an integer")

        for code, (d, k) in enumerate(zip(self.steps, self.units)):
            if isinstance(d, bool) or not isinstance(d, int) or not 0 <= d <= STEP_MAX:
                raise WordRangeError(f"code {code}: step {d} is outside 0 to {STEP_MAX}")
            if not 1 <= k <= UNITS:
                raise WordRangeError(f"code {code}: {k} units is outside 1 to {UNITS}")
            word_a, word_b = bank_words(d, k, self.mid_word, self.common_mode)
            test_word = self.mid_word + self.common_mode[k]
            for name, word in (("word_a", word_a), ("word_b", word_b), ("test-mode word", test_word)):
                if not 0 <= word <= WORD_MAX:
                    raise WordRangeError(
                        f"code {code} (m {self.mid_word}, d {d}, c({k}) {self.common_mode[k]}):"
                        f" {name} {word} is outside 0 to {WORD_MAX}")


def decoder_tables(r_source=R_SOURCE, g_loss=G_LOSS, k_min=K_MIN, mid_word=MID_WORD,
                   steps=STEPS, common_mode=COMMON_MODE, residual_db=None,
                   gain=COMPENSATION_GAIN):
    """The decoder's tables, refused with WordRangeError if a word leaves 0 to 31."""
    if isinstance(steps, bool) or not isinstance(steps, int) or not 1 <= steps <= STEP_MAX:
        raise WordRangeError(f"step scale {steps} is not an integer from 1 to {STEP_MAX}")
    settings = {"r_source": r_source, "g_loss": g_loss, "k_min": k_min, "steps": steps}
    rows = table(r_source, steps, g_loss, k_min, residual_db, gain)
    return DecoderTables([d for _, _, d in rows], unit_table(g_loss, k_min), mid_word,
                         common_mode, settings)

# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

def case_function(name, result, argument, entries, default):
    """Lines of a case-table function; entries are (index, value text)."""
    lines = [f"function automatic logic [{result - 1}:0] {name}"
             f"(input logic [{argument - 1}:0] index);",
             "  case (index)"]
    digits = len(str(max(index for index, _ in entries)))
    for index, value in entries:
        lines.append(f"    {argument}'d{index:<{digits}d}: {name} = {value};")
    lines += [f"    default: {name} = {default};", "  endcase", "endfunction", ""]
    return lines


def signed_word(value, bits=5):
    return f"-{bits}'d{-value}" if value < 0 else f"{bits}'d{value}"


def write_verilog(tables, path):
    tables.check()
    settings = tables.settings
    lines = [
        "// ----------------------------------------------------------------------------",
        "// decoder_table.svh  step, unit and common-mode tables",
        "// ----------------------------------------------------------------------------",
        f"// Generated by model/encoding.py with R_S = {settings['r_source']:g} ohm,"
        f" G_loss = {settings['g_loss'] * 1e3:g} mS,",
        f"// k_min = {settings['k_min']}, {settings['steps']} steps at sin(2 phi) = 1"
        f" and m = {tables.mid_word}; do not edit.",
        "",
        f"localparam logic [4:0] MID_WORD = 5'd{tables.mid_word};",
        "",
        "// compensation step d of each code",
    ]
    lines += case_function("compensation_step", 5, 8,
                           [(code, f"5'd{d}") for code, d in enumerate(tables.steps)], "5'd0")
    lines.append("// unit word k - 1 of each code")
    lines += case_function("unit_word", 4, 8,
                           [(code, f"4'd{k - 1}") for code, k in enumerate(tables.units)], "4'd15")
    lines += [
        "// Common-mode word c(k) of each unit word k - 1. A negative entry wraps",
        "// at 32, which the 5-bit sums of the decoder undo.",
    ]
    lines += case_function("common_mode", 5, 4,
                           [(k - 1, signed_word(tables.common_mode[k]))
                            for k in range(1, UNITS + 1)], "5'd0")
    pathlib.Path(path).write_text("\n".join(lines))


def write_hex(values, path, bits=5):
    """One hex value a line, for $readmemh; negative values wrap at 2^bits."""
    digits = (bits + 3) // 4
    pathlib.Path(path).write_text("".join(f"{value % 2**bits:0{digits}x}\n" for value in values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--r-source", type=float, default=R_SOURCE)
    parser.add_argument("--verilog", help="default rtl/decoder_table.svh unless a bench file is given")
    parser.add_argument("--steps", help="step d of each code, for a testbench's $readmemh")
    parser.add_argument("--units", help="unit word k - 1 of each code")
    parser.add_argument("--common", help="common-mode word c(k) of k = 1 to 16")
    parser.add_argument("--mid", help="mid-scale word m")
    args = parser.parse_args(argv)

    # every file comes from one checked set of tables, so none is written
    # when a word is out of range
    tables = decoder_tables(args.r_source, G_LOSS, K_MIN, MID_WORD, STEPS, COMMON_MODE)
    bench_files = {
        "steps":  (tables.steps, 5),
        "units":  ([k - 1 for k in tables.units], 4),
        "common": ([tables.common_mode[k] for k in range(1, UNITS + 1)], 5),
        "mid":    ([tables.mid_word], 5),
    }
    for name, (values, bits) in bench_files.items():
        if getattr(args, name):
            write_hex(values, getattr(args, name), bits)
    if args.verilog or not any(getattr(args, name) for name in bench_files):
        write_verilog(tables, args.verilog or "rtl/decoder_table.svh")


if __name__ == "__main__":
    main()
