"""Tuning-curve arithmetic for the VCO bench: frequency, coverage, overlap, span and gain."""

import csv
import math
from pathlib import Path

import numpy as np

LOW, MID, HIGH = 0.30, 0.575, 0.85
OUTPUT = (11.90, 12.50)


def crossings(time, signal, falling=False):
    """Zero crossings of a differential signal, interpolated between samples: the rising ones, or
    where asked those of either sign, in time order."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be 1-d arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    found = (signal[:-1] < 0) & (signal[1:] >= 0)
    if falling:
        found |= (signal[:-1] >= 0) & (signal[1:] < 0)
    index = np.where(found)[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 - y0 * (t1 - t0) / (y1 - y0)


def frequency(time, signal, cycles=5):
    """Mean frequency in Hz from the rising zero crossings of a differential signal."""
    rising = crossings(time, signal)
    if rising.size < cycles + 1:
        raise ValueError(f"only {rising.size} rising crossings, the oscillator did not run")
    return (rising.size - 1) / (rising[-1] - rising[0])


def pair_frequency(time, signal, pairs=1):
    """Mean frequency in Hz over whole pairs of cycles from the first zero crossing of either sign,
    which cancels a load that alternates from one cycle to the next."""
    every = crossings(time, signal, falling=True)
    halves = (every.size - 1) // 4 * 4
    if halves < 4 * pairs:
        raise ValueError(f"only {every.size} zero crossings, fewer than {pairs} pairs of cycles")
    return halves / 2 / (every[halves] - every[0])


def average(time, values):
    """Time average of a sampled waveform with uneven steps."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2 or time[-1] <= time[0]:
        raise ValueError("time and values must be matching 1-d arrays over a positive span")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def check(curves):
    """Raise unless every band has a finite curve over the tuning window, with VMID sampled."""
    if not curves:
        raise ValueError("no bands")
    for band, (vtune, freq) in enumerate(curves):
        vtune = np.asarray(vtune, dtype=float)
        freq = np.asarray(freq, dtype=float)
        if vtune.ndim != 1 or vtune.shape != freq.shape or vtune.size < 3:
            raise ValueError(f"band {band}: need at least three matching points")
        if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
            raise ValueError(f"band {band}: missing or non-positive value")
        if np.any(np.diff(vtune) <= 0):
            raise ValueError(f"band {band}: vtune must rise strictly")
        if vtune[0] > LOW + 1e-9 or vtune[-1] < HIGH - 1e-9:
            raise ValueError(f"band {band}: points do not cover {LOW} to {HIGH} V")
        if not np.any(np.isclose(vtune, MID)):
            raise ValueError(f"band {band}: no point at {MID} V")


def at(curve, v):
    vtune, freq = (np.asarray(x, dtype=float) for x in curve)
    return float(np.interp(v, vtune, freq))


def vtune_for(curve, target):
    """VTUNE at which one band reaches the target, by linear interpolation."""
    vtune, freq = (np.asarray(x, dtype=float) for x in curve)
    if vtune.size < 2 or vtune.shape != freq.shape or np.any(np.diff(freq) <= 0):
        raise ValueError("the band must rise with VTUNE at every point")
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target} lies outside the band, {freq[0]:.4f} to {freq[-1]:.4f}")
    return float(np.interp(target, freq, vtune))


def edges(curve):
    """Lowest and highest frequency of one band over the window."""
    vtune, freq = (np.asarray(x, dtype=float) for x in curve)
    inside = (vtune >= LOW - 1e-9) & (vtune <= HIGH + 1e-9)
    return float(freq[inside].min()), float(freq[inside].max())


def kvco(curve):
    """Slope at VMID in frequency units per volt, from the neighbouring points."""
    vtune, freq = (np.asarray(x, dtype=float) for x in curve)
    i = int(np.argmin(np.abs(vtune - MID)))
    return float((freq[i + 1] - freq[i - 1]) / (vtune[i + 1] - vtune[i - 1]))


def slopes(curve):
    """Local gain at every point inside the window, from the parabola through each point and its neighbours."""
    vtune, freq = (np.asarray(x, dtype=float) for x in curve)
    if vtune.size < 3 or vtune.shape != freq.shape or np.any(np.diff(vtune) <= 0):
        raise ValueError("need at least three points with rising vtune")
    inside = (vtune >= LOW - 1e-9) & (vtune <= HIGH + 1e-9)
    return vtune[inside], np.gradient(freq, vtune, edge_order=2)[inside]


def local_kvco(curve, points=(LOW, MID, HIGH)):
    """Local gain at the given VTUNE values, each of which must be a sampled point."""
    vtune, slope = slopes(curve)
    result = []
    for v in points:
        match = np.isclose(vtune, v)
        if not np.any(match):
            raise ValueError(f"no point at {v} V")
        result.append(float(slope[match][0]))
    return result


def kvco_ratio(curve):
    """Largest over smallest local gain across the window; the band must rise everywhere."""
    _, slope = slopes(curve)
    if np.any(slope <= 0):
        raise ValueError("the band does not rise with VTUNE over the whole window")
    return float(slope.max() / slope.min())


def serving(curves, output=OUTPUT):
    """Bands whose reach over the window meets the output range."""
    return [band for band, curve in enumerate(curves)
            if edges(curve)[0] <= output[1] and edges(curve)[1] >= output[0]]


def nearest(curves, target):
    """Band nearest the target at VMID, as the band search picks it."""
    check(curves)
    return min(range(len(curves)), key=lambda band: abs(at(curves[band], MID) - target))


def steps(curves):
    """Frequency step at VMID from each band to the next."""
    check(curves)
    result = [at(curves[k + 1], MID) - at(curves[k], MID) for k in range(len(curves) - 1)]
    if any(step <= 0 for step in result):
        raise ValueError("bands do not rise with the code at VMID")
    return result


def overlaps(curves):
    """Overlap of each band with the next, as a share of their step."""
    return [(at(curves[k], HIGH) - at(curves[k + 1], LOW)) / step
            for k, step in enumerate(steps(curves))]


def spans(curves):
    """Span of each band over the window, in units of the larger of its adjacent steps."""
    step = steps(curves)
    result = []
    for k, curve in enumerate(curves):
        near = [step[j] for j in (k - 1, k) if 0 <= j < len(step)]
        low, high = edges(curve)
        result.append((high - low) / max(near))
    return result


def coverage(curves):
    """Ends of the longest continuous range covered by the union of the bands."""
    check(curves)
    pieces = sorted(edges(curve) for curve in curves)
    merged = [list(pieces[0])]
    for low, high in pieces[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    low, high = max(merged, key=lambda piece: piece[1] - piece[0])
    return low, high


def write(path, curves):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "vtune_v", "freq_ghz"])
        for band, (vtune, freq) in enumerate(curves):
            for v, f in zip(vtune, freq):
                out.writerow([band, f"{v:.4f}", f"{f:.6f}"])


def read(path):
    """Curves from a bench CSV, in band order."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise ValueError(f"{path}: missing or empty")
    points = {}
    with open(path, newline="") as handle:
        rows = csv.reader(handle)
        if next(rows, None) != ["band", "vtune_v", "freq_ghz"]:
            raise ValueError(f"{path}: unexpected header")
        for line, row in enumerate(rows, start=2):
            try:
                band, v, f = int(row[0]), float(row[1]), float(row[2])
            except (ValueError, IndexError):
                raise ValueError(f"{path}:{line}: garbled row {row}") from None
            if len(row) != 3 or not (math.isfinite(v) and math.isfinite(f)):
                raise ValueError(f"{path}:{line}: garbled row {row}")
            points.setdefault(band, []).append((v, f))
    if sorted(points) != list(range(len(points))):
        raise ValueError(f"{path}: bands are not numbered 0 to {len(points) - 1}")
    curves = []
    for band in range(len(points)):
        ordered = sorted(points[band])
        curves.append(([v for v, _ in ordered], [f for _, f in ordered]))
    check(curves)
    return curves
