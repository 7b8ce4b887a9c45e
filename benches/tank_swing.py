"""The loaded VCO's tank swing a side at the follower bases, from a run of the vco bench's own deck at the
corner, with the die at the corner's temperature or at another one. Shared by the prescaler, model and loop
benches, which drive their copies of the follower with it."""

import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import oscillator  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402

# band that serves 12.2 GHz at VMID in the vco bench's curves at each corner. The VCO drifts by about
# -30 ppm/C, so the same band serves over -40 to 125 C and is kept at the hold temperatures too.
BANDS = {"tt": 9, "slow": 12, "fast": 5}
# a crossing takes the band of its process corner and is run at its own conditions
PROCESS_CORNER = {"tt": "tt", "ss": "slow", "ff": "fast"}
# the long run reads from 1.0 to 1.6 ns, after the kick has brought the tank to its full swing
RUN = oscillator.LONG
CELLS = ("vco", "bias", "prescaler", "drv")
LEAST_CYCLES = 3


class SwingError(spice.SimulationError):
    pass


def band():
    """Band of the swing run at this corner, and the corner whose band a crossing borrows."""
    c = spice.corner()
    if c["corner"] in BANDS:
        return BANDS[c["corner"]], None
    near = PROCESS_CORNER.get(c["process"])
    if near is None:
        raise SwingError(f"no band for the tank swing at corner {c['corner']} (process {c['process']})")
    return BANDS[near], near


def peak_a_side(time, differential, least=LEAST_CYCLES):
    """Mean peak a side of a differential tank voltage over its whole cycles: a quarter of each cycle's
    peak to peak. The prescaler loads every other tank cycle, so both of a pair of cycles are averaged."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.size != differential.size or time.size < 3 or not np.all(np.isfinite(differential)):
        raise SwingError("tank waveform is empty, ragged or not finite")
    if np.any(np.diff(time) <= 0):
        raise SwingError("tank waveform's time does not rise")
    rising = np.flatnonzero((differential[:-1] < 0) & (differential[1:] >= 0))
    if rising.size < least + 1:
        raise SwingError(f"tank waveform has {max(rising.size - 1, 0)} whole cycles, at least {least} are needed")
    swings = [np.ptp(differential[start:end + 1]) for start, end in zip(rising, rising[1:])]
    return float(np.mean(swings) / 4)


def read(path):
    """Peak a side from one point file of the vco deck (time and v(tankp)-v(tankn))."""
    data = spice.table(path)
    names = list(data)
    if len(names) < 2 or names[1].replace(" ", "").lower() != "v(tankp)-v(tankn)":
        raise SwingError(f"{path}: no v(tankp)-v(tankn) column after time")
    return peak_a_side(data[names[0]], data[names[1]])


def missing_cells(text):
    """Blocks of the vco deck that a netlist lacks."""
    found = {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}
    return [cell for cell in CELLS if cell not in found]


def measure(temp=None):
    """Tank swing at VMID in the corner's band, with the die at temp or at the corner's own temperature."""
    number, _ = band()
    # a bench whose netlist lacks the vco's blocks would otherwise fail every attempt of the sweep
    missing = missing_cells(spice.cells(CELLS))
    if missing:
        raise SwingError(f"the netlist has no {', '.join(missing)}: the bench must list them among its cells")
    name = "tank_swing" if temp is None else f"tank_swing_{temp:g}c"
    oscillator.sweep(number, [tuning.MID], name, run=RUN, temp=temp)
    return read(spice.folder(name) / "point0.txt")


_found = {}
_locks = {}
_guard = threading.Lock()


def peak(temp=None):
    """measure(temp), run once in this process. A temperature equal to the corner's is the corner's own run."""
    corner = spice.corner()
    if temp is not None and float(temp) == corner["temp"]:
        temp = None
    temp = None if temp is None else float(temp)
    key = (tuple(sorted(corner.items())), temp)
    with _guard:
        lock = _locks.setdefault(key, threading.Lock())
    with lock:
        if key not in _found:
            _found[key] = measure(temp)
    return _found[key]
