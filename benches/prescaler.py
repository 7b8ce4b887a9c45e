#!/usr/bin/env python3
"""Prescaler bench: the sequencer's trim code, the static divide-by-2 and divide-by-3 lock ranges, the swallow
pattern with its select margin, the code held over temperature, and at tt the ISF prediction against the
bisected static edges."""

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
from ring import (CODES, EDGE_RUNS, GRID, HOLD_PICK_TEMP, SWALLOW_GRID, TANK_PEAK, TARGET,  # noqa: E402
                  find_edge, free_running, pick_code, point_name, search, static_check, static_lock,
                  swallow_run, unit_tail_vbn)

def isf_error(vbn, code, ranges):
    """Worst edge error of the ISF prediction against static edges bisected outward from the grid's locked ends."""
    import isf

    # the grid locks out to its ends at tt, so the simulated edges are bisected beyond them before any comparison
    simulated = {}
    with ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        searches = {}
        for divide in (2, 3):
            if ranges[f"div{divide}"] is None:
                raise ValueError(f"divide-by-{divide} has no simulated range to compare")
            check = static_check(vbn, code, divide, "prescaler_bench/edges")
            for side, direction, inside in zip(("low", "high"), (-1, 1), ranges[f"div{divide}"]):
                searches[divide, side] = pool.submit(find_edge, check, inside, direction,
                                                     max_runs=EDGE_RUNS)
        for (divide, side), pending in sorted(searches.items()):
            locked, unlocked, _ = pending.result()
            if unlocked is None:
                raise ValueError(f"divide-by-{divide} still locks at the search bound {locked} GHz")
            print(f"edge_div{divide}_{side}_ghz = {locked:.3f}")
            simulated.setdefault(divide, {})[side] = locked
    simulated = {divide: (edges["low"], edges["high"]) for divide, edges in simulated.items()}

    predicted = {}
    for divide in (2, 3):
        predicted[divide] = isf.predict_prescaler(code, divide, spice.header(), spice.cells(["prescaler"]),
                                                  spice.folder(f"prescaler_bench/isf{divide}"), jobs=spice.jobs(),
                                                  amplitude=TANK_PEAK)
        print(f"isf_div{divide}_low_ghz = {predicted[divide][0]:.2f}")
        print(f"isf_div{divide}_high_ghz = {predicted[divide][1]:.2f}")
    return isf.worst_error_pct(predicted, simulated)



def held_code(pool, temp):
    """Code that the sequencer's rule picks with the die at temp."""
    vbn = unit_tail_vbn(spice.folder(f"prescaler_bench/vbn_{temp:g}c"), temp)
    free = dict(zip(CODES, pool.map(lambda code: free_running(vbn, code, 2, temp)[0], CODES)))
    for code in CODES:
        print(f"held_free_ghz_code{code} = {free[code]:.4f}")
    return pick_code(free)


def main():
    spice.give_way()
    start = time.process_time()
    vbn = unit_tail_vbn(spice.folder("prescaler_bench/vbn"))
    print(f"vbn_v = {vbn:.4f}")
    pick_temp = HOLD_PICK_TEMP.get(spice.corner()["corner"])

    with ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        # trim code by the sequencer's rule
        runs = dict(zip(CODES, pool.map(lambda code: free_running(vbn, code, 2), CODES)))
        free = {code: runs[code][0] for code in CODES}
        for code in CODES:
            print(f"free_ghz_code{code} = {free[code]:.4f}")
        code = pick_code(free)
        print(f"ptrim = {code}")
        free3, _ = free_running(vbn, code, 3)
        print(f"free_ghz_div3 = {free3:.4f}")
        print(f"power_mw = {runs[code][1] * spice.corner()['vdd33'] * 1e3:.3f}")

        # code picked at the other end of the temperature range
        held = None
        if pick_temp is not None:
            held = held_code(pool, pick_temp)
            print(f"ptrim_held = {held}")
            print(f"ptrim_held_pick_temp_c = {pick_temp:g}")

        # static cases searched outward from the target, every swallow point run
        static = {
            "div2": pool.submit(search, lambda f: static_lock(vbn, code, 2, f), GRID),
            "div3": pool.submit(search, lambda f: static_lock(vbn, code, 3, f), GRID),
        }
        if held is not None:
            static["div2_held"] = pool.submit(search, lambda f: static_lock(vbn, held, 2, f, "_held"), GRID)
            static["div3_held"] = pool.submit(search, lambda f: static_lock(vbn, held, 3, f, "_held"), GRID)
        points = [pool.submit(swallow_run, vbn, code, f) for f in SWALLOW_GRID]
        locks = {case: future.result() for case, future in static.items()}
        swallow = [future.result() for future in points]

    grids = {case: GRID for case in locks}
    grids["swallow"] = SWALLOW_GRID
    locks["swallow"] = [locked for locked, _ in swallow]
    for fin, (_, margin) in zip(SWALLOW_GRID, swallow):
        print(f"swallow_margin_ps_{point_name(fin)} = {margin * 1e12:.1f}")
    print(f"swallow_margin_ps = {min(margin for _, margin in swallow) * 1e12:.1f}")

    ranges = {}
    for case, locked in locks.items():
        ranges[case] = lockcheck.locked_run(grids[case], locked, TARGET)
        marks = " ".join(f"{f}:{'locked' if ok else 'not'}" for f, ok in zip(grids[case], locked))
        print(f"{case} {marks}", file=sys.stderr)
        if ranges[case]:
            print(f"lock{case}_low_ghz = {ranges[case][0]:.2f}")
            print(f"lock{case}_high_ghz = {ranges[case][1]:.2f}")
        else:
            print(f"{case}: not locked at {TARGET} GHz", file=sys.stderr)

    worst = lockcheck.worst_edges(ranges.values())
    if worst:
        print(f"lock_low_ghz = {worst[0]:.2f}")
        print(f"lock_high_ghz = {worst[1]:.2f}")

    # the ISF comparison runs at tt only, because signoff judges its stretch row at every corner where it is printed
    status = 0
    if spice.corner()["corner"] == "tt":
        print("isf_error_pct: ISF prediction against the static edges bisected to 50 MHz at tt", file=sys.stderr)
        before = time.process_time() + children_cpu()
        try:
            print(f"isf_error_pct = {isf_error(vbn, code, ranges):.1f}")
        except (ValueError, RuntimeError) as error:
            print(f"prescaler bench: isf_error_pct not measured: {error}", file=sys.stderr)
            status = 1
        print(f"isf_cpu_s = {time.process_time() + children_cpu() - before:.0f}")

    print(f"bench_cpu_s = {time.process_time() - start + children_cpu():.0f}")
    return status


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime



if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lockcheck.WaveformError) as error:
        print(f"prescaler bench: {error}", file=sys.stderr)
        sys.exit(1)
