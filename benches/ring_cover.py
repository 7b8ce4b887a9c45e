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
from ring import (CODES, HOLD_TEMPS, STATIC_NS, bias_vbn, deck, free_running, neighbours, search_code,  # noqa: E402
                  simulate)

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


def die_label(temp):
    return "" if temp is None else f"_{temp:g}c"


def static_point(vbn, code, divide, fin_ghz, peak, temp=None):
    """Lock of one static run, judged as the prescaler bench judges its grid points, with the die at the
    corner's temperature or at temp."""
    text = deck(vbn, code, divide, fin_ghz * 1e9, STATIC_NS * 1e-9, temp=temp, peak=peak)
    data = simulate(f"cover_div{divide}_p{code}_{point_name(fin_ghz)}{die_label(temp)}", text)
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
        vbn = bias_vbn(spice.folder("prescaler_bench/vbn"))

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


def trim_end(temp):
    """Tail bias and the sequencer's code with the die at temp, where None is the corner's own temperature."""
    vbn = bias_vbn(spice.folder(f"prescaler_bench/vbn{die_label(temp)}"), temp)
    free = {}

    def free_ghz(code):
        free[code] = free_running(vbn, code, 2, temp)
        return free[code][0]

    code, _ = search_code(free_ghz)
    return {"temp": temp, "vbn": vbn, "code": code, "free": free}


def held_main():
    """Each code that the sequencer can pick at one end of the temperature range, held at the other end: the
    code on either side of the target, since a small shift of the ring moves the pick between them."""
    spice.give_way()
    spice.FIXTURES.update({"vco", "bias", "drv"})
    start = time.process_time()
    corner_temp = spice.corner()["temp"]
    temps = {name: None if temp == corner_temp else temp for name, temp in zip(("cold", "hot"), HOLD_TEMPS)}

    pool = ThreadPoolExecutor(max_workers=spice.jobs())
    try:
        swings = {name: pool.submit(tank_swing.peak, temp) for name, temp in temps.items()}
        searches = {name: pool.submit(trim_end, temp) for name, temp in temps.items()}
        ends = {name: dict(searches[name].result(), peak=swings[name].result()) for name in temps}
        cases = {}
        for name, pick, hold in (("held_hot", "cold", "hot"), ("held_cold", "hot", "cold")):
            free = {code: ghz for code, (ghz, _) in ends[pick]["free"].items()}
            cases.update({f"{name}_p{code}": (code, ends[hold]) for code in neighbours(free)})
        verdicts = {case: {divide: [pool.submit(static_point, end["vbn"], code, divide, f, end["peak"], end["temp"])
                                    for f in POINTS] for divide in DIVIDES}
                    for case, (code, end) in cases.items()}
        locked = {case: {divide: [future.result() for future in futures] for divide, futures in by_ratio.items()}
                  for case, by_ratio in verdicts.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    for name, end in ends.items():
        print(f"vbn_{name}_v = {end['vbn']:.4f}")
        print(f"tank_peak_{name}_v = {end['peak']:.4f}")
        for run, (ghz, _) in sorted(end["free"].items()):
            print(f"free_{name}_ghz_code{run} = {ghz:.4f}")
        print(f"ptrim_{name} = {end['code']}")
    for case, by_ratio in locked.items():
        for divide, marks in by_ratio.items():
            for f, ok in zip(POINTS, marks):
                print(f"{case}_div{divide}_{point_name(f)} = {int(ok)}")
        print(f"{case}_covered_pct = {covered_pct(POINTS, by_ratio):.0f}")
    print(f"held_pct = {min(covered_pct(POINTS, by_ratio) for by_ratio in locked.values()):.0f}")
    print(f"bench_cpu_s = {time.process_time() - start + children_cpu():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(held_main() if sys.argv[1:] == ["--held"] else main())
    except (spice.SimulationError, lockcheck.WaveformError, ValueError) as error:
        print(f"ring cover bench: {error}", file=sys.stderr)
        sys.exit(1)
