#!/usr/bin/env python3
"""Static divide-by-2 and divide-by-3 lock edges of the prescaler, found by bisection on the bench's own deck."""

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import lockcheck
import prescaler
import spice

RESOLUTION = 0.05
FIRST_STEP = 1.0
BOUNDS = (2.0, 30.0)
MAX_RUNS = 16
JOBS = 3


class EdgeError(RuntimeError):
    pass


def find_edge(check, inside, direction, step=FIRST_STEP, resolution=RESOLUTION, bound=None, max_runs=MAX_RUNS):
    """Last locked and first unlocked input frequency (GHz) going from inside in the given direction.

    inside must be a locked frequency. The search steps out with doubling steps until a run does not lock,
    then halves the gap until it is at most resolution. None in place of the unlocked end means that every
    run out to the bound locked. Where the lock is not contiguous near its edge, the result is one boundary
    of it, set by where the search starts.
    """
    if direction not in (-1, 1):
        raise ValueError("direction must be -1 or +1")
    if step <= 0 or resolution <= 0 or max_runs < 1:
        raise ValueError("bad search settings")
    if bound is None:
        bound = BOUNDS[0] if direction < 0 else BOUNDS[1]
    if (bound - inside) * direction <= 0:
        raise ValueError(f"bound {bound} does not lie outside {inside} in direction {direction}")

    runs = 0
    locked, unlocked = inside, None

    # bracket
    while unlocked is None:
        trial = inside + direction * step
        if (trial - bound) * direction >= 0:
            trial = bound
        if runs == max_runs:
            raise EdgeError(f"no unlocked point within {max_runs} runs from {inside} GHz")
        runs += 1
        if check(round(trial, 4)):
            locked = trial
            if trial == bound:
                return round(locked, 4), None, runs
            step *= 2
        else:
            unlocked = trial

    # bisection
    while abs(unlocked - locked) > resolution * (1 + 1e-9):
        if runs == max_runs:
            raise EdgeError(f"edge between {locked:.4f} and {unlocked:.4f} GHz after {max_runs} runs")
        runs += 1
        middle = round(0.5 * (locked + unlocked), 4)
        if check(middle):
            locked = middle
        else:
            unlocked = middle
    return round(locked, 4), round(unlocked, 4), runs


def static_check(vbn, code, divide, folder):
    """Lock of one static run at fin GHz, judged as the prescaler bench judges its grid points."""
    def check(fin_ghz):
        text = prescaler.deck(vbn, code, divide, fin_ghz * 1e9, prescaler.STATIC_NS * 1e-9)
        path = spice.folder(f"{folder}/div{divide}_{fin_ghz:.4f}".replace(".", "p"))
        spice.run(text, path)
        data = prescaler.drop_repeats(spice.table(path / "wave.txt"))
        time_axis = data[next(iter(data))]
        locked = lockcheck.judge(time_axis, data["input"], data["output"], divide)["locked"]
        print(f"div{divide} {fin_ghz:.4f} GHz {'locked' if locked else 'not locked'}", file=sys.stderr)
        return locked
    return check


def static_edges(vbn, code, pool, folder="prescaler_edges", inside=prescaler.TARGET, max_runs=MAX_RUNS,
                 divides=(2, 3)):
    """Edges of each ratio as {(divide, side): (locked, unlocked, runs)}, the searches side by side."""
    searches = {}
    for divide in divides:
        check = static_check(vbn, code, divide, folder)
        if not check(inside):
            raise EdgeError(f"divide-by-{divide} does not lock at {inside} GHz")
        for side, direction in (("low", -1), ("high", 1)):
            searches[divide, side] = pool.submit(find_edge, check, inside, direction, max_runs=max_runs)
    return {key: future.result() for key, future in searches.items()}


def report(edges):
    for (divide, side), (locked, unlocked, runs) in sorted(edges.items()):
        print(f"div{divide}_{side}_ghz = {locked:.3f}")
        if unlocked is None:
            print(f"div{divide}_{side}: locked out to the search bound", file=sys.stderr)
        else:
            print(f"div{divide}_{side}_unlocked_ghz = {unlocked:.3f}")
        print(f"div{divide}_{side}_runs = {runs}")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ptrim", type=int, choices=range(8), help="trim code, by the sequencer's rule when omitted")
    parser.add_argument("--divide", type=int, choices=(2, 3), action="append")
    parser.add_argument("--peak", type=float, help="tank swing in V peak a side, the bench's own when omitted")
    parser.add_argument("--jobs", type=int, default=JOBS)
    options = parser.parse_args(arguments)
    start = time.process_time()

    # the bench's deck reads its drive from the module
    folder = "prescaler_edges"
    if options.peak is not None:
        prescaler.TANK_PEAK = options.peak
        folder = f"prescaler_edges/peak{options.peak:g}"
    print(f"tank_peak_v = {prescaler.TANK_PEAK:g}")

    vbn = prescaler.unit_tail_vbn(spice.folder("prescaler_edges/vbn"))
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        if options.ptrim is None:
            free = dict(zip(prescaler.CODES,
                            pool.map(lambda code: prescaler.free_running(vbn, code, 2)[0], prescaler.CODES)))
            code = prescaler.pick_code(free)
        else:
            code = options.ptrim
        print(f"ptrim = {code}")
        report(static_edges(vbn, code, pool, folder, divides=options.divide or (2, 3)))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lockcheck.WaveformError, EdgeError) as error:
        print(f"prescaler_edges: {error}", file=sys.stderr)
        sys.exit(1)
