#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# outphasing.py  behavioural model of the outphasing PA
# ----------------------------------------------------------------------------
"""Each branch is the source of The Outphasing RF Power Amplifier, Section
III-B: a voltage E behind a source resistance R_S, with the drain's own
capacitance tuned out by its choke at words 16. The bank adds its measured
admittance step dY(d) across the pin, the two pins are coupled inside the IP
by a transadmittance (the detector's tap chiefly), and the bench's chokes,
pads and lumped quarter-wave combiner close the circuit. The drive leads
follow the code through the encoding of eq. (10) and the drives' AM-PM
correction, so the model carries encoding distortion, bank quantisation and
branch mismatch (Section III-D, eq. (16)) together. Each source turns by its own AM-PM angle in
proportion to 1 - (code / 255)^2, the fall of the compensated load
conductance 2 sin^2(phi) / R from its peak (Section V-A, eq. (19)), because
the drain's large-signal capacitance grows with the swing that a light load
allows (Section VI-A). Drain power is fitted as P_dc = P_0 + P_rf / eta_1, which
with P_0 = 0 is the constant-eta_0 shunt-loss efficiency of Section VI-B,
eq. (25)."""

import cmath
import json
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

import encoding

F0         = encoding.F0
OMEGA0     = encoding.OMEGA0
R_LOAD     = encoding.R_LOAD
FULL_SCALE = encoding.FULL_SCALE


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


def compensation_error(phi):
    """Susceptance left on branch A after the bank's quantised step, in S:
    sin(2 phi) / R less d omega0 C_lsb (Section V-B, eq. (21))."""
    return math.sin(2 * phi) / R_LOAD - encoding.step(phi) * OMEGA0 * encoding.C_LSB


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

# ----------------------------------------------------------------------------
# Bench network
# ----------------------------------------------------------------------------

@dataclass
class Network:
    """Chokes, pads and combiner of the bench at F0. A quality factor of
    math.inf makes its element lossless."""
    cdrain: float = 2.03e-12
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
# Fits to the transistors
# ----------------------------------------------------------------------------

def fit_source(peak, null):
    """|E|, R_S and the source's phase of one branch from two segments, each
    (drain phasor v, load conductance G at the pin, drive lead in rad). The
    drain is tuned, so |v| = |E| / (1 + R_S G) in both."""
    (v1, g1, lead1), (v2, g2, lead2) = peak, null
    denominator = abs(v1) * g1 - abs(v2) * g2
    if denominator <= 0 or abs(v2) <= abs(v1):
        raise ModelError("the null segment must swing wider and load less than the peak")
    resistance = (abs(v2) - abs(v1)) / denominator
    magnitude = abs(v2) * (1 + resistance * g2)
    phases = [cmath.phase(v) - lead for v, lead in ((v1, lead1), (v2, lead2))]
    turn = math.remainder(phases[1] - phases[0], 2 * math.pi)
    return magnitude * cmath.exp(1j * phases[0]), resistance, turn


def fit_supply(peak, null):
    """P_0 and eta_1 of P_dc = P_0 + P_rf / eta_1 from two segments, each
    (drain supply power, RF power out of both pins), in W. eta_1 is an
    incremental efficiency and may exceed 1 where the stage's own loss
    falls with its load current."""
    (dc1, rf1), (dc2, rf2) = peak, null
    if rf1 <= rf2 or dc1 <= dc2:
        raise ModelError("the peak segment must deliver more RF and draw more supply")
    eta = (rf1 - rf2) / (dc1 - dc2)
    return dc1 - rf1 / eta, eta

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclass
class Branch:
    source: complex               # E at zero drive lead and the peak's swing, V
    resistance: float             # R_S, ohm
    steps: dict = field(default_factory=dict)     # word - 16 -> admittance step, S
    turn: float = 0.0             # AM-PM angle at code 0, rad

    def step(self, offset):
        if offset not in self.steps:
            raise ModelError(f"no measured bank step for word 16 {offset:+d}")
        return self.steps[offset]


@dataclass
class Model:
    a: Branch
    b: Branch
    supply_offset: float          # P_0, W
    supply_efficiency: float      # eta_1
    coupling: complex = 0j        # transadmittance between the pins, S
    network: Network = field(default_factory=Network)
    r_table: float = encoding.R_SOURCE

    def drive(self, code):
        """Leads of drives A and B in rad, and the bank step, of a code."""
        phi = encoding.angle(code, self.r_table)
        lead = math.pi / 2 - phi
        common = encoding.am_pm_correction(code)
        return lead + common, -lead + common, encoding.step(phi)

    @staticmethod
    def am_pm(code):
        """Share of each source's AM-PM angle at a code."""
        return 1 - (code / FULL_SCALE) ** 2

    def solve(self, lead_a, lead_b, d, share=0.0):
        """Drain voltages, pin currents and the output phasor, each source
        turned by `share` of its AM-PM angle."""
        admittance, transfer = self.network.matrices()
        own = np.array([[1 / self.a.resistance + self.a.step(d), self.coupling],
                        [self.coupling, 1 / self.b.resistance + self.b.step(-d)]])
        # the choke resonates the drain's own capacitance at words 16
        own += np.diag(-1j * (admittance.diagonal().imag + self.coupling.imag))
        norton = np.array([branch.source * cmath.exp(1j * (lead + share * branch.turn)) / branch.resistance
                           for branch, lead in ((self.a, lead_a), (self.b, lead_b))])
        drains = np.linalg.solve(admittance + own, norton)
        currents = admittance @ drains
        return drains, currents, complex(transfer @ drains)

    def point(self, code):
        """Output phasor, output power, drain supply power and efficiency."""
        lead_a, lead_b, d = self.drive(code)
        drains, currents, output = self.solve(lead_a, lead_b, d, self.am_pm(code))
        p_out = abs(output) ** 2 / (2 * self.network.rload)
        p_rf = float(np.sum(np.real(drains * np.conj(currents)))) / 2
        p_dc = self.supply_offset + p_rf / self.supply_efficiency
        return {"output": output, "p_out": p_out, "p_dc": p_dc,
                "efficiency": p_out / p_dc, "d": d}

    def evm(self, symbols=None):
        symbols = qam16() if symbols is None else symbols
        codes = symbol_codes(symbols)
        outputs = {code: self.point(int(code))["output"] for code in set(codes)}
        measured = [outputs[code] * cmath.exp(1j * cmath.phase(symbol))
                    for code, symbol in zip(codes, symbols)]
        return evm(symbols, measured)

    def average_efficiency(self, symbols=None):
        """eq. (26) over the symbols' amplitudes, each equally likely."""
        symbols = qam16() if symbols is None else symbols
        codes = symbol_codes(symbols)
        levels, counts = np.unique(codes, return_counts=True)
        return average_efficiency(lambda code: self.point(int(code))["efficiency"],
                                  levels, counts)

def refine(model, segments):
    """Sets both sources, R_S and AM-PM angles so that the model's drains
    equal the measured ones in every segment, each (lead A, lead B, AM-PM
    share, [v_a, v_b]) at words 16. The closed forms of fit_source start it."""
    branches = (model.a, model.b)

    def apply(x):
        for index, branch in enumerate(branches):
            magnitude, resistance, phase, turn = x[4 * index:4 * index + 4]
            branch.source = magnitude * cmath.exp(1j * phase)
            branch.resistance = resistance
            branch.turn = turn

    def residuals(x):
        apply(x)
        errors = []
        for lead_a, lead_b, share, measured in segments:
            drains = model.solve(lead_a, lead_b, 0, share)[0]
            errors += list(((drains - measured) / np.abs(measured)).view(float))
        return errors

    start = []
    for branch in branches:
        start += [abs(branch.source), branch.resistance, cmath.phase(branch.source), branch.turn]
    result = least_squares(residuals, start, x_scale=[1.0, 10.0, 0.1, 0.1] * 2, xtol=1e-12, ftol=1e-12)
    if not result.success or max(abs(r) for r in residuals(result.x)) > 1e-4:
        raise ModelError("the model can't reproduce the peak and null drains")
    if min(result.x[1], result.x[5]) <= 0:
        raise ModelError("the refined source resistance is not positive")
    apply(result.x)
    return model

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def _complex(pair, name):
    if not (isinstance(pair, list) and len(pair) == 2
            and all(isinstance(x, (int, float)) and math.isfinite(x) for x in pair)):
        raise ModelError(f"{name} is not a pair of finite numbers")
    return complex(pair[0], pair[1])


def save(model, path):
    def pair(value):
        return [value.real, value.imag]
    data = {
        "r_table_ohm": model.r_table,
        "supply_offset_w": model.supply_offset,
        "supply_efficiency": model.supply_efficiency,
        "coupling_s": pair(model.coupling),
        "branches": {name: {"source_v": pair(branch.source),
                            "resistance_ohm": branch.resistance,
                            "turn_rad": branch.turn,
                            "steps_s": {str(d): pair(y) for d, y in sorted(branch.steps.items())}}
                     for name, branch in (("a", model.a), ("b", model.b))},
    }
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number")
    return float(value)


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
            steps = {int(d): _complex(y, f"step {d} of branch {name}")
                     for d, y in entry["steps_s"].items()}
            branches[name] = Branch(_complex(entry["source_v"], f"source of branch {name}"),
                                    _number(entry["resistance_ohm"], f"R_S of branch {name}"),
                                    steps, _number(entry["turn_rad"], f"AM-PM angle of branch {name}"))
        offset = _number(data["supply_offset_w"], "supply offset")
        efficiency = _number(data["supply_efficiency"], "supply efficiency")
        r_table = _number(data["r_table_ohm"], "table resistance")
        coupling = _complex(data["coupling_s"], "coupling")
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ModelError(f"{path} lacks or garbles a parameter: {error}") from error
    if efficiency <= 0 or r_table < 0 \
            or min(branch.resistance for branch in branches.values()) <= 0:
        raise ModelError(f"{path} holds a parameter out of range")
    return Model(branches["a"], branches["b"], offset, efficiency, coupling,
                 r_table=r_table)
