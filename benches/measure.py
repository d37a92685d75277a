# ----------------------------------------------------------------------------
# measure.py  figures from the whole-IP transients
# ----------------------------------------------------------------------------
"""Measurements on the waveforms that the whole-IP decks write with wrdata.

Every window holds a whole number of RF periods, so the fundamental of a
signal x(t) over a window [t0, t1] is the phasor

    X = 2 / (t1 - t0) * integral x(t) exp(-j omega0 t) dt

with peak amplitude |X|.
"""

import math
import re

import numpy as np

F0     = 2.44e9
PERIOD = 1 / F0
R_OUT  = 50.0

# levels of a settled logic net, as fractions of its supply
LOGIC_LOW  = 0.2
LOGIC_HIGH = 0.8

# smallest fundamental, in V, that has a phase
MIN_FUNDAMENTAL = 1e-3


class MeasureError(Exception):
    """A waveform file or a window that can't give a figure."""


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as a dict of arrays keyed by the requested names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error

    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no wrdata header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasureError(f"{path} has ragged or too few rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in ["time", *names] if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return {name: columns[name.lower()] for name in ["time", *names]}


def transient_cpu_seconds(log):
    """CPU seconds of the transient, from the log of `rusage trantime`."""
    match = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise MeasureError("the log has no transient analysis time")
    return float(match.group(1))


def window(time, t_stop, periods):
    """Start and stop of the last `periods` RF periods before t_stop."""
    t_start = t_stop - periods * PERIOD
    if t_start < time[0] or t_stop > time[-1] * (1 + 1e-9):
        raise MeasureError("the window lies outside the transient")
    return t_start, t_stop


def _clip(time, values, t_start, t_stop):
    grid = np.linspace(t_start, t_stop, max(64, int(round((t_stop - t_start) / PERIOD)) * 256) + 1)
    return grid, np.interp(grid, time, values)

def print_figures(figures):
    """Figures as the `name = value` lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def mean(time, values, t_start, t_stop):
    grid, samples = _clip(time, values, t_start, t_stop)
    return np.trapezoid(samples, grid) / (t_stop - t_start)


def phasor(time, values, t_start, t_stop, harmonic=1):
    """Peak phasor of one harmonic of F0 over the window."""
    grid, samples = _clip(time, values, t_start, t_stop)
    kernel = np.exp(-1j * 2 * math.pi * harmonic * F0 * grid)
    return 2 * np.trapezoid(samples * kernel, grid) / (t_stop - t_start)


def phase_against(time, values, reference, t_start, t_stop):
    """Phase in degrees of the fundamental of `values` against that of
    `reference` over the window, wrapped to (-180, 180]."""
    signal = phasor(time, values, t_start, t_stop)
    base = phasor(time, reference, t_start, t_stop)
    if abs(signal) < MIN_FUNDAMENTAL or abs(base) < MIN_FUNDAMENTAL:
        raise MeasureError("a phase needs a fundamental on both signals")
    return wrap_degrees(math.degrees(np.angle(signal / base)))


def wrap_degrees(angle):
    """An angle in degrees brought into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def logic_bit(time, values, supply, t_start, t_stop):
    """0 or 1 from the mean of a logic net over the window. A mean between
    LOGIC_LOW and LOGIC_HIGH of the supply is neither, because the net
    moved or sat at mid-rail in the window."""
    if not supply > 0:
        raise MeasureError("a logic level needs a positive supply")
    level = mean(time, values, t_start, t_stop) / supply
    if level >= LOGIC_HIGH:
        return 1
    if level <= LOGIC_LOW:
        return 0
    raise MeasureError(f"a logic net sits at {level:.2f} of the supply over the window")


def power_dbm(amplitude, resistance=R_OUT):
    """Power in dBm of a sine of peak amplitude across a resistance."""
    if amplitude <= 0:
        raise MeasureError("a power of zero has no level in dBm")
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def ratio_db(amplitude, reference):
    if amplitude <= 0 or reference <= 0:
        raise MeasureError("a level of zero has no ratio in dB")
    return 20 * math.log10(amplitude / reference)


def tracking_error_db(amplitudes, full_scale=255):
    """Worst deviation, in dB, of amplitude(code) / amplitude(255) from
    code / 255. `amplitudes` maps code to output amplitude."""
    if full_scale not in amplitudes:
        raise MeasureError(f"no amplitude at code {full_scale}")
    reference = amplitudes[full_scale]
    errors = [abs(ratio_db(amplitude / reference, code / full_scale))
              for code, amplitude in amplitudes.items() if code != full_scale]
    if not errors:
        raise MeasureError("no code besides full scale")
    return max(errors)
