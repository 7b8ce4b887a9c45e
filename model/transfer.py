"""Loop transfer functions on a frequency grid, from a measured filter transimpedance."""

import math

import numpy as np


class TransferError(ValueError):
    pass


def _grid(f, z=None):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 3 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise TransferError("frequencies must be a 1-d array of at least 3 positive values")
    if np.any(np.diff(f) <= 0):
        raise TransferError("frequencies must rise strictly")
    if z is None:
        return f
    z = np.asarray(z, dtype=complex)
    if z.shape != f.shape or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise TransferError("transimpedance must be finite, nonzero and on the frequency grid")
    return f, z


def open_loop(f, z, icp, kvco, n, delay):
    """Loop gain of pump (A), filter transimpedance (ohm), VCO (Hz/V), divider and a pure delay."""
    f, z = _grid(f, z)
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n)):
        if not (math.isfinite(value) and value > 0):
            raise TransferError(f"{name} must be a positive number, got {value!r}")
    if not (math.isfinite(delay) and delay >= 0):
        raise TransferError(f"delay must be zero or positive, got {delay!r}")
    s = 2j * np.pi * f
    return icp * kvco * z / (n * s) * np.exp(-s * delay)


def _log_crossing(f, magnitude, level):
    """Frequency where a magnitude falls through level, interpolated in log-log, from the first crossing."""
    above = magnitude >= level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        return None, None
    i = int(falls[0])
    y0, y1 = math.log(magnitude[i] / level), math.log(magnitude[i + 1] / level)
    x0, x1 = math.log(f[i]), math.log(f[i + 1])
    x = x0 + y0 * (x1 - x0) / (y0 - y1)
    return math.exp(x), i


def margin(f, g):
    """Crossover frequency and phase margin in degrees of a type-2 loop gain on a grid."""
    f, g = _grid(f, g)
    magnitude = np.abs(g)
    if magnitude[0] < 1 or magnitude[-1] > 1:
        raise TransferError("loop gain does not cross unity inside the frequency grid")
    f_c, i = _log_crossing(f, magnitude, 1.0)
    if np.any(magnitude[i + 2:] > 1):
        raise TransferError("loop gain crosses unity more than once")

    # unwrapped so that the low end sits at -180 degrees, as a type-2 loop does
    phase = np.unwrap(np.angle(g))
    phase -= np.round((phase[0] + math.pi) / (2 * math.pi)) * 2 * math.pi
    share = math.log(f_c / f[i]) / math.log(f[i + 1] / f[i])
    at_crossing = phase[i] + share * (phase[i + 1] - phase[i])
    return f_c, 180.0 + math.degrees(at_crossing)


def closed_loop(g):
    """Output phase over reference phase, divided by N."""
    g = np.asarray(g, dtype=complex)
    return g / (1 + g)


def error_transfer(g):
    """Output phase over the VCO's own phase noise."""
    g = np.asarray(g, dtype=complex)
    return 1 / (1 + g)


def tuning_transfer(f, g, kvco):
    """Output phase in rad over a noise voltage on VTUNE."""
    f = _grid(f)
    return kvco / (1j * f) * error_transfer(g)


def bandwidth_3db(f, g):
    """Closed-loop -3 dB frequency and peaking in dB."""
    f, g = _grid(f, g)
    h = np.abs(closed_loop(g))
    f_3db, _ = _log_crossing(f, h, 1 / math.sqrt(2))
    if f_3db is None:
        raise TransferError("closed loop has no -3 dB point inside the frequency grid")
    return f_3db, 20 * math.log10(h.max())


def judged_crossover(crossovers, low, high):
    """The lowest or the highest crossover, whichever has less room to its own end of low to high."""
    values = np.asarray(crossovers, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TransferError("crossovers must be positive numbers")
    if not 0 < low < high:
        raise TransferError("limits must satisfy 0 < low < high")
    lowest, highest = float(values.min()), float(values.max())
    return lowest if lowest - low <= high - highest else highest
