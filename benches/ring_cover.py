#!/usr/bin/env python3
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "tools"))

import lockcheck  # noqa: E402
import spice  # noqa: E402
import tank_swing  # noqa: E402
from ring import CODES, STATIC_NS, deck, free_running, search_code, simulate, unit_tail_vbn  # noqa: E402

POINTS = (11.7, 11.95, 12.2, 12.45, 12.7)
DIVIDES = (2, 3)


def point_name(fin_ghz):
    """11.95 as 11p95: two decimals, since the points are a quarter of 0.1 GHz apart."""
    return f"{fin_ghz:.2f}".replace(".", "p")


def covered_pct(points, locked):
    """Share in percent of the points at which every ratio locks.

    locked maps each ratio to its verdicts, one for each point in order. A ratio with a verdict missing, one too
    many or one that is not a plain True or False fails, because a point that was not judged is not covered.
    """
    points = [float(f) for f in points]
    if not points:
        raise ValueError("no points")
    if len(set(points)) != len(points):
        raise ValueError(f"points repeat: {points}")
    if sorted(locked) != sorted(DIVIDES):
        raise ValueError(f"verdicts for ratios {sorted(locked)}, not {list(DIVIDES)}")
    for divide, verdicts in locked.items():
        verdicts = list(verdicts)
        if len(verdicts) != len(points):
            raise ValueError(f"divide-by-{divide} has {len(verdicts)} verdicts for {len(points)} points")
        if not all(isinstance(v, bool) for v in verdicts):
            raise ValueError(f"divide-by-{divide} verdicts are not all True or False: {verdicts}")
    both = [all(locked[divide][i] for divide in DIVIDES) for i in range(len(points))]
    return 100.0 * sum(both) / len(points)


def least_end_distance(picks, codes=CODES):
    """Least number of codes between any picked code and the nearer end of the code range."""
    codes = list(codes)
    picks = list(picks)
    if not picks:
        raise ValueError("no picked codes")
    for code in picks:
        if isinstance(code, bool) or not isinstance(code, int) or code not in codes:
            raise ValueError(f"picked code {code!r} is outside {codes[0]} to {codes[-1]}")
    return min(min(code - codes[0], codes[-1] - code) for code in picks)


def static_point(vbn, code, divide, fin_ghz, peak):
    """Lock of one static run at the corner, judged as the prescaler bench judges its grid points."""
    text = deck(vbn, code, divide, fin_ghz * 1e9, STATIC_NS * 1e-9, peak=peak)
    data = simulate(f"cover_div{divide}_p{code}_{point_name(fin_ghz)}", text)
    time_axis = data[next(iter(data))]
    return bool(lockcheck.judge(time_axis, data["input"], data["output"], divide)["locked"])


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    spice.give_way()
    # the tank swing's deck takes the vco, bias and drv schematics beside the extracted prescaler
    spice.FIXTURES.update({"vco", "bias", "drv"})
    start = time.process_time()

    # at most spice.jobs() ngspice runs at once; what is still queued when a run fails is dropped
    pool = ThreadPoolExecutor(max_workers=spice.jobs())
    try:
        swing = pool.submit(tank_swing.peak)
        vbn = unit_tail_vbn(spice.folder("prescaler_bench/vbn"))

        # the sequencer's rule, by its own bisection
        free = {}

        def free_ghz(code):
            free[code] = free_running(vbn, code, 2)
            return free[code][0]

        code, _ = search_code(free_ghz)
        peak = swing.result()

        verdicts = {divide: [pool.submit(static_point, vbn, code, divide, f, peak) for f in POINTS]
                    for divide in DIVIDES}
        locked = {divide: [future.result() for future in futures] for divide, futures in verdicts.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    print(f"tank_peak_v = {peak:.4f}")
    print(f"vbn_v = {vbn:.4f}")
    for run, (ghz, _) in sorted(free.items()):
        print(f"free_ghz_code{run} = {ghz:.4f}")
    print(f"ptrim = {code}")
    print(f"ptrim_end_distance = {least_end_distance([code])}")
    print(f"power_mw = {free[code][1] * spice.corner()['vdd33'] * 1e3:.3f}")
    for divide in DIVIDES:
        for f, ok in zip(POINTS, locked[divide]):
            print(f"lock_div{divide}_{point_name(f)} = {int(ok)}")
    print(f"covered_pct = {covered_pct(POINTS, locked):.0f}")
    print(f"bench_cpu_s = {time.process_time() - start + children_cpu():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lockcheck.WaveformError, ValueError) as error:
        print(f"ring cover bench: {error}", file=sys.stderr)
        sys.exit(1)
