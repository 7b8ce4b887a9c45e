#!/usr/bin/env python3
"""VCO testbench: tuning curves of the 16 bands with the prescaler and driver as loads, and block power."""

import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import tuning  # noqa: E402
from oscillator import BANDS, COARSE, FINE, LONG, SHORT, TARGETS, held_nodes, sweep  # noqa: E402


class Start:
    """How each point finds its operating point at this corner: held at the nodes of one operating point
    found at the start, and where that fails, the attempt that last served, because a failed operating
    point costs several times a whole run."""

    def __init__(self):
        self.held, self.attempt = held_nodes(BANDS // 2, tuning.MID, spice.folder("vco_op"))
        self.lock = threading.Lock()

    def measure(self, band, vtunes, name, run=SHORT):
        freqs, powers, attempt = sweep(band, vtunes, name, run, self.attempt, self.held)
        if attempt is not None:
            with self.lock:
                self.attempt = attempt
        return freqs, powers


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    spice.give_way()
    start = Start()
    with ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        # the supply current settles more slowly than the frequency at the slow corner, so the power
        # comes from one point of the long run
        power = pool.submit(start.measure, BANDS // 2, [tuning.MID], "vco_power", LONG)
        runs = list(pool.map(lambda band: start.measure(band, COARSE, f"vco_band{band}"), range(BANDS)))
        curves = [(list(COARSE), freqs) for freqs, _ in runs]

        # finer points where the loop may sit
        serving = tuning.serving(curves)
        fine = pool.map(lambda band: start.measure(band, FINE, f"vco_fine{band}")[0], serving)
        for band, freqs in zip(serving, fine):
            points = sorted(zip(COARSE + FINE, curves[band][1] + list(freqs)))
            curves[band] = ([v for v, _ in points], [f for _, f in points])

    path = spice.folder("vco")
    tuning.write(path / "tuning.csv", curves)

    low, high = tuning.coverage(curves)
    print(f"cover_low_ghz = {low:.4f}")
    print(f"cover_high_ghz = {high:.4f}")
    print(f"overlap_pct = {100 * min(tuning.overlaps(curves)):.2f}")
    spans = tuning.spans(curves)
    print(f"span_steps = {min(spans):.3f}")
    for band, curve in enumerate(curves):
        low, high = tuning.edges(curve)
        print(f"band{band}_low_ghz = {low:.4f}")
        print(f"band{band}_high_ghz = {high:.4f}")
        print(f"band{band}_kvco_mhz_per_v = {1e3 * tuning.kvco(curve):.1f}")
        print(f"band{band}_span_steps = {spans[band]:.3f}")

    # the band nearest the target at VMID can leave the loop anywhere in the window, and drift moves it,
    # so the ratio of local gains is taken over the whole window
    ratios = []
    for band in serving:
        for v, slope in zip((tuning.LOW, tuning.MID, tuning.HIGH), tuning.local_kvco(curves[band])):
            print(f"band{band}_kvco_{1000 * v:.0f}mv_mhz_per_v = {1e3 * slope:.1f}")
        ratios.append(tuning.kvco_ratio(curves[band]))
        print(f"band{band}_kvco_ratio = {ratios[-1]:.3f}")
    print(f"kvco_ratio = {max(ratios):.3f}")

    for target in TARGETS:
        band = tuning.nearest(curves, target)
        label = f"{1000 * target:.0f}mhz"
        print(f"band_{label} = {band}")
        print(f"vtune_{label}_v = {tuning.vtune_for(curves[band], target):.4f}")
    print(f"power_mw = {power.result()[1][0]:.2f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
