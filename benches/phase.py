"""Edge times, phase error, cycle counts and lock of a loop run."""

import numpy as np


def _series(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: need a 1-D series of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def _increasing(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: times must increase")
    return array


def edges(t, v, level, rising=True):
    """Times at which v crosses level, interpolated linearly between samples."""
    t = _increasing("t", t, 2)
    v = _series("v", v, 2)
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    if not np.isfinite(level):
        raise ValueError("level must be a finite number")
    before, after = v[:-1] - level, v[1:] - level
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return t[index] + share * (t[index + 1] - t[index])


def phase_error(ref_edges, fb_edges):
    """FB minus REF for every FB edge, paired with its nearest REF edge.

    Returns the REF edge times and the errors, both in seconds.
    """
    ref = _increasing("ref_edges", ref_edges)
    fb = _increasing("fb_edges", fb_edges)
    right = np.clip(np.searchsorted(ref, fb), 1, max(ref.size - 1, 1))
    left = right - 1
    if ref.size == 1:
        nearest = np.zeros(fb.size, dtype=int)
    else:
        nearest = np.where(np.abs(fb - ref[left]) <= np.abs(fb - ref[right]), left, right)
    return ref[nearest], fb - ref[nearest]


def cycle_counts(fb_edges, vco_edges):
    """VCO edges in each interval between consecutive FB edges."""
    fb = _increasing("fb_edges", fb_edges, 2)
    vco = _increasing("vco_edges", vco_edges)
    if vco[0] > fb[0] or vco[-1] < fb[-1]:
        raise ValueError("VCO edges do not cover the FB edges")
    return np.diff(np.searchsorted(vco, fb, side="right"))


def locked(errors, counts, n, window=20, tol=5e-12):
    """1 when every count is n and the last window errors stay within tol of their mean."""
    errors = _series("errors", errors, window)
    counts = _series("counts", counts)
    if window < 2 or tol <= 0:
        raise ValueError("window must be 2 or more and tol positive")
    if np.any(counts != n):
        return 0
    last = errors[-window:]
    return int(np.max(np.abs(last - last.mean())) <= tol)


def agreement_pct(t_a, e_a, t_b, e_b, start_error):
    """Largest difference of two phase-error responses, in percent of the start error.

    Each response begins at its own first valid edge, and both time axes share one origin.
    The difference is taken where the two overlap, on the union of their sample times.
    """
    t_a, t_b = _increasing("t_a", t_a, 2), _increasing("t_b", t_b, 2)
    e_a, e_b = _series("e_a", e_a, 2), _series("e_b", e_b, 2)
    if t_a.size != e_a.size or t_b.size != e_b.size:
        raise ValueError("times and errors differ in length")
    if not np.isfinite(start_error) or start_error == 0:
        raise ValueError("start_error must be finite and not zero")
    start, stop = max(t_a[0], t_b[0]), min(t_a[-1], t_b[-1])
    if stop <= start:
        raise ValueError("the two responses do not overlap in time")
    grid = np.union1d(t_a, t_b)
    grid = grid[(grid >= start) & (grid <= stop)]
    difference = np.interp(grid, t_a, e_a) - np.interp(grid, t_b, e_b)
    return float(100 * np.max(np.abs(difference)) / abs(start_error))
