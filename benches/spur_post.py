"""Reference spur from the VTUNE ripple and the local VCO gain that benches/spur.sp prints."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
F_REF = 400e6
CYCLES = 8
ELAPSED = re.compile(rf"^elapsed time since last call \(seconds\)\s*=\s*({NUMBER})", re.M)
FREQUENCY = re.compile(rf"^spur_frequency\s+({NUMBER})\s+({NUMBER})\s*$", re.M)
OFFSET = re.compile(rf"^spur_lock_offset\s+({NUMBER})\s*$", re.M)


def gain(points):
    """Kvco in Hz/V from two (VTUNE, frequency) points."""
    if len(points) != 2:
        raise ValueError(f"need two VCO runs, found {len(points)}")
    (v0, f0), (v1, f1) = points
    if v0 == v1 or not all(math.isfinite(x) and x > 0 for x in (f0, f1)):
        raise ValueError("the VCO runs give no usable frequency")
    kvco = (f1 - f0) / (v1 - v0)
    if kvco <= 0:
        raise ValueError("the VCO frequency does not rise with VTUNE")
    return kvco


def amplitude(t, v, frequency=F_REF, cycles=CYCLES):
    """Amplitude of the component at frequency over the last whole cycles, fitted together with a straight line."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4 or not np.all(np.isfinite(t + v)):
        raise ValueError("need a finite waveform of four or more samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("times must increase")
    span = cycles / frequency
    if t[-1] - t[0] < span:
        raise ValueError("the waveform is shorter than the measured cycles")
    grid = np.linspace(t[-1] - span, t[-1], 200 * cycles, endpoint=False)
    samples = np.interp(grid, t, v)
    # the ramp of a small residual charge would leak into the tone, so both are fitted at once
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), grid - grid[0], np.cos(angle), np.sin(angle)])
    (_, _, a, b), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(a, b))


def spur_dbc(kvco, ripple, f_ref=F_REF):
    """Small-angle FM sideband of a tone of amplitude ripple (V) on a tuning gain kvco (Hz/V)."""
    if kvco <= 0 or ripple <= 0 or f_ref <= 0:
        raise ValueError("kvco, ripple and f_ref must be positive")
    return 20 * math.log10(kvco * ripple / (2 * f_ref))


def read_ripple(path):
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise ValueError(f"{path}: missing or empty")
    lines = path.read_text().splitlines()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 4:
        raise ValueError(f"{path}: expected time and v(vtune)")
    return data[:, 0], data[:, 1]


def report(log, ripple_file):
    if re.search(r"(?im)^\s*error\b|simulation interrupted|timestep too small", log):
        raise ValueError("the deck reported an ngspice error")
    points = [(float(v), float(f)) for v, f in FREQUENCY.findall(log)]
    kvco = gain(points)
    offsets = OFFSET.findall(log)
    if len(offsets) != 1 or abs(float(offsets[0])) > 60e-12:
        raise ValueError("no lock offset within 60 ps")
    times = [float(x) for x in ELAPSED.findall(log)]
    if len(times) != 5:
        raise ValueError("expected the elapsed time of five runs in the log")
    ripple = amplitude(*read_ripple(ripple_file))
    return [
        f"kvco_mhz_per_v = {kvco / 1e6:.1f}",
        f"fb_shift_ps = {float(offsets[0]) * 1e12:.2f}",
        f"ripple_400_uv = {ripple * 1e6:.2f}",
        f"ref_spur_dbc = {spur_dbc(kvco, ripple):.2f}",
        f"spur_elapsed_s = {sum(times):.1f}",
    ]


def main():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
        log = folder / "run.log"
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        log = folder / "run.log"
    print("\n".join(report(log.read_text(), folder / "ripple.txt")))


if __name__ == "__main__":
    main()
