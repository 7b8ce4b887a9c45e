"""Static phase error from the charge per cycle that benches/pump.sp prints at each offset."""

import os
import re
import sys
from pathlib import Path

from charge import OFFSETS, zero_lag

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"^pump_charge\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")
# ngspice's "rusage cputime" prints the elapsed time since its previous call under this label
ELAPSED = re.compile(rf"^elapsed time since last call \(seconds\)\s*=\s*({NUMBER})", re.M)
LEVELS = (0.30, 0.575, 0.85)


def points(log):
    """Offsets and charges per tuning voltage, in the order printed."""
    if re.search(r"(?im)^\s*error\b|simulation interrupted|timestep too small", log):
        raise ValueError("the deck reported an ngspice error")
    found = {}
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if match:
            level, lag, charge = (float(text) for text in match.groups())
            found.setdefault(round(level, 4), []).append((lag, charge))
    if sorted(found) != sorted(round(level, 4) for level in LEVELS):
        raise ValueError(f"expected charges at VTUNE {LEVELS}, found {sorted(found)}")
    for level, runs in found.items():
        if len(runs) != OFFSETS:
            raise ValueError(f"VTUNE {level}: {len(runs)} offsets, expected {OFFSETS}")
    return found


def worst(values):
    """The value of largest magnitude."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def elapsed_seconds(log):
    times = [float(text) for text in ELAPSED.findall(log)]
    if len(times) != len(LEVELS) + 1:
        raise ValueError("expected one elapsed time for each VTUNE in the log")
    return sum(times)


def report(log):
    found = points(log)
    errors = []
    lines = []
    for level in LEVELS:
        error = zero_lag(found[round(level, 4)])
        errors.append(error)
        lines.append(f"static_error_ps_{int(round(level * 1000))}mv = {error * 1e12:.2f}")
    lines.append(f"static_error_ps = {abs(worst(errors)) * 1e12:.2f}")
    lines.append(f"pump_elapsed_s = {elapsed_seconds(log):.1f}")
    return lines


def main():
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    else:
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print("\n".join(report(path.read_text())))


if __name__ == "__main__":
    main()
