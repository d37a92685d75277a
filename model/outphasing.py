#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# outphasing.py  behavioural model of the outphasing PA
# ----------------------------------------------------------------------------
"""Each branch is the source of The Outphasing RF Power Amplifier, Section
III-B, taken at the number of units k that the code turns on: a Norton
current I_k, which turns with its drive's lead, in parallel with the
branch's own admittance Y_k at words 16. Y_k is complex: its real part is
the source conductance 1 / R_S, its imaginary part the drain's
large-signal capacitance left over by the choke, which carries the stage's
AM-PM (Section VI-A). Sources are measured at some unit counts and
interpolated linearly in k between them, since the units are alike and
stand in parallel.

Each bank adds across its pin the admittance of the bits that its word
sets, composed from the measured admittance of each bit (Section V-A): a
bank bit is a capacitor and its switch to ground, so the bits add. The two
pins are coupled inside the IP by a measured transadmittance (the
detector's tap chiefly), and the bench's chokes, pads and lumped
quarter-wave combiner close the circuit. The code sets the drives' leads
through the encoding of eq. (10) and the drives' AM-PM correction, and the
bank words and unit count through the decoder's tables, so the model
carries encoding distortion, bank quantisation, the unit steps and branch
mismatch at each k (Section III-D, eq. (16)) together. Drain power is
fitted at each k as P_dc = P_0 + s P_rf, which with P_0 = 0 is the
constant-eta_0 shunt-loss efficiency of Section VI-B, eq. (25)."""

import cmath
import json
import math
from dataclasses import dataclass, field

import numpy as np

import encoding

F0         = encoding.F0
OMEGA0     = encoding.OMEGA0
R_LOAD     = encoding.R_LOAD
FULL_SCALE = encoding.FULL_SCALE
BITS       = 5


class ModelError(Exception):
    """A parameter set that the model can't use."""

# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

def null_residual(gain_error, skew):
    """Output at antiphase drives over the output at peak, for branch A's
    amplitude (1 + gain_error) times B's and its phase ahead by skew (rad)."""
    a = (1 + gain_error) * cmath.exp(1j * skew)
    return abs(a - 1) / abs(a + 1)


def mismatch_output(phi, gain_error, skew):
    """Load phasor of two drives at +(90 deg - phi) and -(90 deg - phi),
    branch A with the mismatch of eq. (16), over the matched peak."""
    lead = math.pi / 2 - phi
    return ((1 + gain_error) * cmath.exp(1j * (lead + skew)) + cmath.exp(-1j * lead)) / 2


def shunt_loss_efficiency(amplitude, eta0, conductance, r_load=R_LOAD):
    """eq. (25): efficiency at normalised amplitude a with a constant shunt
    loss conductance across each half circuit."""
    return eta0 * amplitude**2 / (amplitude**2 + 0.5 * r_load * conductance)


def average_efficiency(efficiency, amplitudes, probabilities):
    """eq. (26) over a discrete amplitude PDF."""
    weights = np.asarray(probabilities, dtype=float)
    if weights.ndim != 1 or len(weights) != len(amplitudes) or np.any(weights < 0) \
            or weights.sum() <= 0:
        raise ModelError("an amplitude PDF needs one non-negative weight per level")
    values = np.array([efficiency(a) for a in amplitudes], dtype=float)
    return float(np.sum(weights * values) / weights.sum())


def qam16():
    """16 equally likely symbols on the odd grid from -3 to 3."""
    levels = (-3, -1, 1, 3)
    return np.array([complex(i, q) for i in levels for q in levels])


def symbol_codes(symbols, full_scale=FULL_SCALE):
    """8-bit amplitude code of each symbol, the outermost at full scale."""
    magnitude = np.abs(symbols)
    return np.rint(full_scale * magnitude / magnitude.max()).astype(int)


def evm(reference, measured):
    """rms error vector over rms reference after the best-fit complex gain."""
    reference = np.asarray(reference, dtype=complex)
    measured = np.asarray(measured, dtype=complex)
    if reference.shape != measured.shape or reference.size == 0:
        raise ModelError("EVM needs one measured point per reference point")
    if not np.all(np.isfinite(measured)) or np.all(measured == 0):
        raise ModelError("a measured point is not a finite, nonzero phasor")
    gain = np.vdot(measured, reference) / np.vdot(measured, measured)
    error = gain * measured - reference
    return float(np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(reference) ** 2)))


def symbol_evm(symbols, outputs):
    """EVM of symbols sent through outputs, a map of code to the output
    phasor at that code: each symbol's own phase is added to its code's."""
    codes = symbol_codes(symbols)
    measured = [outputs[int(code)] * cmath.exp(1j * cmath.phase(symbol))
                for code, symbol in zip(codes, symbols)]
    return evm(symbols, measured)

# ----------------------------------------------------------------------------
# Bench network
# ----------------------------------------------------------------------------

@dataclass
class Network:
    """Chokes, pads and combiner of the bench at F0, as benches/network.sp
    draws them. A quality factor of math.inf makes its element lossless."""
    cdrain: float = 1.73e-12
    qchoke: float = 20.0
    lcomb:  float = 6.52e-9
    ccomb:  float = 0.652e-12
    qcomb:  float = 20.0
    cpad:   float = 100e-15
    cblock: float = 1e-9
    rload:  float = 50.0

    def _series(self, inductance, quality):
        return 1 / (OMEGA0 * inductance / quality + 1j * OMEGA0 * inductance)

    def matrices(self):
        """Admittance that the two drains see, and the output voltage per
        drain voltage, from the nodal matrix of drain_a, drain_b, combined
        and out with vdrain as AC ground."""
        lchoke = 1 / (OMEGA0**2 * self.cdrain)
        choke = self._series(lchoke, self.qchoke)
        arm = self._series(self.lcomb, self.qcomb)
        shunt = 1j * OMEGA0 * (self.cpad + self.ccomb)
        block = 1j * OMEGA0 * self.cblock

        nodal = np.zeros((4, 4), dtype=complex)
        nodal[0, 0] = nodal[1, 1] = choke + shunt + arm
        nodal[0, 2] = nodal[2, 0] = nodal[1, 2] = nodal[2, 1] = -arm
        nodal[2, 2] = 2 * arm + 2j * OMEGA0 * self.ccomb + block
        nodal[2, 3] = nodal[3, 2] = -block
        nodal[3, 3] = block + 1 / self.rload

        drains, inner = slice(0, 2), slice(2, 4)
        inner_inverse = np.linalg.inv(nodal[inner, inner])
        admittance = nodal[drains, drains] - nodal[drains, inner] @ inner_inverse @ nodal[inner, drains]
        transfer = -(inner_inverse @ nodal[inner, drains])[1]
        return admittance, transfer

# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------

def word_bits(word):
    """Bits 0 to 4 of a bank word."""
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)) \
            or not 0 <= word <= encoding.WORD_MAX:
        raise ModelError(f"bank word {word} is outside 0 to {encoding.WORD_MAX}")
    return [(int(word) >> bit) & 1 for bit in range(BITS)]


def bit_changes(word, reference=encoding.MID_WORD):
    """+1, -1 or 0 for each bit that `word` sets, clears or keeps against
    the reference word."""
    return [new - old for new, old in zip(word_bits(word), word_bits(reference))]


@dataclass
class Bank:
    """Admittance that each bit adds across the pin when it is set, in S;
    None for a bit that no measured word resolved."""
    bits: list

    def step(self, word, reference=encoding.MID_WORD):
        """Admittance of `word` less that of the reference word: the bits in
        which the two differ, each with its sign."""
        total = 0j
        for bit, change in enumerate(bit_changes(word, reference)):
            if change:
                if self.bits[bit] is None:
                    raise ModelError(f"bank word {word} needs bit {bit}, which was not measured")
                total += change * self.bits[bit]
        return total


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

@dataclass
class Source:
    """Norton current at zero drive lead, A, and own admittance at words 16, S."""
    norton: complex
    admittance: complex

    @property
    def resistance(self):
        """R_S: the real part of the source impedance 1 / Y_k, ohm."""
        return (1 / self.admittance).real

    @property
    def voltage(self):
        """Thevenin voltage E = I / Y at zero drive lead, V."""
        return self.norton / self.admittance


def shared_sources(loaded, null):
    """Sources of both branches at one k, with one own admittance for the
    two alike arrays, from a loaded and a null segment, each a map of branch
    to (drive lead in rad, drain phasor v, rest), where rest is the current
    that the source gives besides its own admittance's:
    I exp(j lead) - Y v = rest. Y comes from a least-squares fit of both
    segments, and each Norton current from the loaded segment, so the model
    gives back the loaded drains exactly. Returns the sources and the null
    segment's largest misfit over its drain, as a fraction."""
    branches = sorted(loaded)
    rows, values = [], []
    for segment in (loaded, null):
        for index, branch in enumerate(branches):
            lead, v, rest = segment[branch]
            row = [0j] * (len(branches) + 1)
            row[index] = cmath.exp(1j * lead)
            row[-1] = -v
            rows.append(row)
            values.append(rest)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix, tol=1e-6 * np.abs(matrix).max()) < matrix.shape[1]:
        raise ModelError("the loaded and null segments do not separate the sources from their admittance")
    admittance = complex(np.linalg.lstsq(matrix, np.array(values), rcond=None)[0][-1])
    sources = {branch: source_from_one(loaded[branch], admittance) for branch in branches}
    misfit = max(abs(sources[branch].norton * cmath.exp(1j * lead) - admittance * v - rest) / abs(admittance * v)
                 for branch, (lead, v, rest) in null.items())
    return sources, misfit


def source_from_one(segment, admittance):
    """Source at one k from one segment and an admittance given from the
    neighbouring unit counts."""
    lead, v, rest = segment
    return Source(complex((rest + admittance * v) * cmath.exp(-1j * lead)), complex(admittance))


def fit_supply(loaded, null):
    """P_0 and the slope s of P_dc = P_0 + s P_rf from two segments, each
    (drain supply power, RF power out of both pins), in W. 1 / s is the
    stage's incremental efficiency; s may be near zero or negative where
    the stage draws the same current into a light load."""
    (dc1, rf1), (dc2, rf2) = loaded, null
    if abs(rf1 - rf2) < 1e-3 * max(abs(rf1), abs(rf2)):
        raise ModelError("the loaded and null segments deliver the same RF power")
    slope = (dc1 - dc2) / (rf1 - rf2)
    return dc1 - slope * rf1, slope


def interpolate(table, k):
    """Value at unit count k from a map of measured unit counts, linear in k
    between the nearest counts on either side; no extrapolation."""
    if k in table:
        return table[k]
    below = [count for count in table if count < k]
    above = [count for count in table if count > k]
    if not below or not above:
        raise ModelError(f"{k} units lies outside the measured unit counts {sorted(table)}")
    low, high = max(below), min(above)
    share = (k - low) / (high - low)
    return tuple(a + share * (b - a) for a, b in zip(table[low], table[high])) \
        if isinstance(table[low], tuple) else table[low] + share * (table[high] - table[low])

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclass
class Branch:
    sources: dict                 # k -> Source, measured
    bank: Bank

    def source(self, k):
        if k in self.sources:
            return self.sources[k]
        norton, admittance = interpolate({count: (s.norton, s.admittance)
                                          for count, s in self.sources.items()}, k)
        return Source(norton, admittance)


@dataclass
class Model:
    a: Branch
    b: Branch
    supply: dict                  # k -> (P_0 in W, slope dP_dc / dP_rf), measured
    coupling: complex = 0j        # transadmittance between the pins, S
    network: Network = field(default_factory=Network)

    @staticmethod
    def drive(code):
        """Leads of drives A and B in rad, bank words and units of a code in
        normal mode, as the drives and the decoder set them."""
        phi = encoding.angle(code)
        lead = math.pi / 2 - phi
        common = encoding.am_pm_correction(code)
        k = encoding.unit_count(code)
        word_a, word_b = encoding.bank_words(encoding.step(phi), k)
        return lead + common, -lead + common, word_a, word_b, k

    def solve(self, lead_a, lead_b, word_a, word_b, k):
        """Drain voltages, pin currents and the output phasor."""
        admittance, transfer = self.network.matrices()
        source_a, source_b = self.a.source(k), self.b.source(k)
        own = np.array([[source_a.admittance + self.a.bank.step(word_a), self.coupling],
                        [self.coupling, source_b.admittance + self.b.bank.step(word_b)]])
        norton = np.array([source_a.norton * cmath.exp(1j * lead_a),
                           source_b.norton * cmath.exp(1j * lead_b)])
        drains = np.linalg.solve(admittance + own, norton)
        currents = admittance @ drains
        return drains, currents, complex(transfer @ drains)

    def supply_fit(self, k):
        return interpolate(self.supply, k)

    def point(self, code):
        """Output phasor, output power, drain supply power and efficiency."""
        lead_a, lead_b, word_a, word_b, k = self.drive(code)
        drains, currents, output = self.solve(lead_a, lead_b, word_a, word_b, k)
        offset, slope = self.supply_fit(k)
        p_out = abs(output) ** 2 / (2 * self.network.rload)
        p_rf = float(np.sum(np.real(drains * np.conj(currents)))) / 2
        p_dc = offset + slope * p_rf
        if p_dc <= 0:
            raise ModelError(f"code {code} draws no drain power in the supply fit at {k} units")
        return {"output": output, "p_out": p_out, "p_rf": p_rf, "p_dc": p_dc,
                "efficiency": p_out / p_dc, "units": k, "words": (word_a, word_b)}

    def outputs(self, codes):
        return {int(code): self.point(int(code))["output"] for code in set(np.ravel(codes))}

    def evm(self, symbols=None):
        symbols = qam16() if symbols is None else symbols
        return symbol_evm(symbols, self.outputs(symbol_codes(symbols)))

    def average_efficiency(self, symbols=None):
        """eq. (26) over the symbols' amplitudes, each symbol equally likely."""
        symbols = qam16() if symbols is None else symbols
        codes = symbol_codes(symbols)
        levels, counts = np.unique(codes, return_counts=True)
        return average_efficiency(lambda code: self.point(int(code))["efficiency"],
                                  levels, counts)

    def power_efficiency(self, symbols=None):
        """Total output power over total drain power, each symbol equally
        long."""
        symbols = qam16() if symbols is None else symbols
        points = [self.point(int(code)) for code in symbol_codes(symbols)]
        return sum(p["p_out"] for p in points) / sum(p["p_dc"] for p in points)

    def am_pm(self, codes, reference=FULL_SCALE):
        """Output phase at each code against that at the reference code, rad,
        after the drives' fixed correction."""
        base = self.point(reference)["output"]
        return np.array([cmath.phase(self.point(int(code))["output"] / base) for code in codes])

    def am_pm_spread(self, low=85, high=FULL_SCALE):
        """Peak-to-peak output phase over every code from low to high, rad."""
        phases = self.am_pm(range(low, high + 1))
        return float(phases.max() - phases.min())

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def _pair(value):
    return [value.real, value.imag]


def _complex(pair, name):
    if not (isinstance(pair, list) and len(pair) == 2
            and all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                    for x in pair)):
        raise ModelError(f"{name} is not a pair of finite numbers")
    return complex(pair[0], pair[1])


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number")
    return float(value)


def _units(text, name):
    try:
        k = int(text)
    except ValueError as error:
        raise ModelError(f"{name}: unit count {text!r} is not an integer") from error
    if not 1 <= k <= encoding.UNITS:
        raise ModelError(f"{name}: unit count {k} is outside 1 to {encoding.UNITS}")
    return k


def save(model, path):
    data = {
        "coupling_s": _pair(model.coupling),
        "supply": {str(k): {"offset_w": offset, "slope": slope}
                   for k, (offset, slope) in sorted(model.supply.items())},
        "branches": {name: {"sources": {str(k): {"norton_a": _pair(s.norton),
                                                 "admittance_s": _pair(s.admittance)}
                                        for k, s in sorted(branch.sources.items())},
                            "bank_bits_s": [None if y is None else _pair(y) for y in branch.bank.bits]}
                     for name, branch in (("a", model.a), ("b", model.b))},
    }
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from error
    try:
        branches = {}
        for name in ("a", "b"):
            entry = data["branches"][name]
            sources = {_units(k, f"branch {name}"):
                       Source(_complex(s["norton_a"], f"Norton current of branch {name} at {k} units"),
                              _complex(s["admittance_s"], f"admittance of branch {name} at {k} units"))
                       for k, s in entry["sources"].items()}
            bits = entry["bank_bits_s"]
            if not isinstance(bits, list) or len(bits) != BITS:
                raise ModelError(f"branch {name} needs {BITS} bank bits")
            bank = Bank([None if y is None else _complex(y, f"bank bit {i} of branch {name}")
                         for i, y in enumerate(bits)])
            if not sources:
                raise ModelError(f"branch {name} has no source")
            branches[name] = Branch(sources, bank)
        supply = {_units(k, "supply"): (_number(s["offset_w"], f"supply offset at {k} units"),
                                        _number(s["slope"], f"supply slope at {k} units"))
                  for k, s in data["supply"].items()}
        coupling = _complex(data["coupling_s"], "coupling")
    except (KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"{path} lacks or garbles a parameter: {error}") from error
    if not supply:
        raise ModelError(f"{path} holds no supply fit")
    return Model(branches["a"], branches["b"], supply, coupling)
