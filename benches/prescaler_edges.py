#!/usr/bin/env python3
"""Static divide-by-2 and divide-by-3 lock edges of the prescaler, found by bisection on the bench's own deck."""

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import lockcheck
import ring
import spice
import tank_swing
from ring import MAX_RUNS, EdgeError, find_edge, static_check


def static_edges(vbn, code, pool, peak, folder="prescaler_edges", inside=ring.TARGET, max_runs=MAX_RUNS,
                 divides=(2, 3)):
    """Edges of each ratio as {(divide, side): (locked, unlocked, runs)}, the searches side by side."""
    searches = {}
    for divide in divides:
        check = static_check(vbn, code, divide, folder, peak)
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
    parser.add_argument("--ptrim", type=int, choices=ring.CODES, help="trim code, by the sequencer's rule when omitted")
    parser.add_argument("--divide", type=int, choices=(2, 3), action="append")
    parser.add_argument("--peak", type=float, help="tank swing in V peak a side, the loaded VCO's when omitted")
    parser.add_argument("--jobs", type=int, default=spice.jobs())
    options = parser.parse_args(arguments)
    start = time.process_time()

    folder = "prescaler_edges"
    peak = options.peak
    if peak is None:
        peak = tank_swing.peak()
    else:
        folder = f"prescaler_edges/peak{peak:g}"
    print(f"tank_peak_v = {peak:.4f}")

    vbn = ring.bias_vbn(spice.folder("prescaler_edges/vbn"))
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        if options.ptrim is None:
            code, _ = ring.search_code(lambda code: ring.free_running(vbn, code, 2)[0])
        else:
            code = options.ptrim
        print(f"ptrim = {code}")
        report(static_edges(vbn, code, pool, peak, folder, divides=options.divide or (2, 3)))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lockcheck.WaveformError, EdgeError) as error:
        print(f"prescaler_edges: {error}", file=sys.stderr)
        sys.exit(1)
