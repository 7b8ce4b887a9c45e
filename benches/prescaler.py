#!/usr/bin/env python3
"""Prescaler bench: trim codes, lock ranges with the code held over temperature, drive margin and, at tt, the
ISF comparison, every driven deck at the loaded VCO's own swing."""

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
from ring import (CODES, EDGE_RUNS, GRID, HOLD_TEMPS, SWALLOW_GRID, TARGET, bias_vbn, find_edge,  # noqa: E402
                  free_running, point_name, search, search_code, static_check, static_lock, swallow_run)

COLD, HOT = HOLD_TEMPS
# the drive margin: the swallow pattern and each held divide-by-3 at these inputs with the drive cut to
# this share of the swing at their temperature
MARGIN_GRID = (11.7, 12.0, 12.4, 12.7)
DRIVE_SHARE = 0.8


def isf_error(vbn, code, ranges, peak):
    """Worst edge error of the ISF prediction against static edges bisected outward from the grid's locked ends."""
    import isf

    # the grid locks out to its ends at tt, so the simulated edges are bisected beyond them before any comparison
    simulated = {}
    with ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        searches = {}
        for divide in (2, 3):
            if ranges[f"div{divide}"] is None:
                raise ValueError(f"divide-by-{divide} has no simulated range to compare")
            check = static_check(vbn, code, divide, "prescaler_bench/edges", peak)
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
                                                  amplitude=peak)
        print(f"isf_div{divide}_low_ghz = {predicted[divide][0]:.2f}")
        print(f"isf_div{divide}_high_ghz = {predicted[divide][1]:.2f}")
    return isf.worst_error_pct(predicted, simulated)


def die_temp(temp):
    """None where temp is the corner's own, so that those runs keep the corner's model lines as they are and
    are run once for both names."""
    return None if float(temp) == spice.corner()["temp"] else float(temp)


def label(temp):
    return "" if temp is None else f"_{temp:g}c"


def trim(temp):
    """Tail bias, the sequencer's code and the free-running runs that found it, with the die at temp."""
    vbn = bias_vbn(spice.folder(f"prescaler_bench/vbn{label(temp)}"), temp)
    supply = {}

    def free_ghz(code):
        ghz, supply[code] = free_running(vbn, code, 2, temp)
        return ghz

    code, free = search_code(free_ghz)
    return {"temp": temp, "vbn": vbn, "code": code, "free": free, "supply": supply}


def drift_end(state, code):
    """Free-running frequency at a code at one end. The search's own run is taken where it ran that code,
    because the deck is the same."""
    if code in state["free"]:
        return state["free"][code]
    return free_running(state["vbn"], code, 2, state["temp"])[0]


def end_distance(code, codes=CODES):
    """Codes between a trim code and the nearer end of the code range."""
    codes = list(codes)
    if code not in codes:
        raise ValueError(f"code {code} is outside {codes[0]} to {codes[-1]}")
    return min(code - codes[0], codes[-1] - code)


def ring_drift(cold_ghz, hot_ghz):
    """Drift of the free-running frequency in ppm/C from COLD to HOT, relative to the cold frequency."""
    if not (cold_ghz > 0 and hot_ghz > 0):
        raise ValueError(f"free-running frequencies {cold_ghz} and {hot_ghz} GHz")
    return (hot_ghz / cold_ghz - 1) / (HOT - COLD) * 1e6


def drive_margin(verdicts):
    """1 where every reduced-drive case locks, else 0; each case's verdict goes to stderr."""
    if not verdicts:
        raise ValueError("no drive margin cases")
    for case, locked in verdicts.items():
        print(f"drive margin {case}: {'locked' if locked else 'not locked'}", file=sys.stderr)
    return int(all(verdicts.values()))


class Runs:
    """Pool tasks keyed by what their deck depends on, so that a deck that two cases share runs once."""

    def __init__(self, pool):
        self.pool = pool
        self.tasks = {}

    def submit(self, key, function, *arguments, **options):
        if key not in self.tasks:
            self.tasks[key] = self.pool.submit(function, *arguments, **options)
        return self.tasks[key]


def grid_lock(runs, state, code, divide):
    """Static lock outward over the grid at a code, with the die, tail bias and swing of one state."""
    temp, vbn, peak = state["temp"], state["vbn"], state["peak"]
    tag = f"_p{code}{label(temp)}"
    return runs.submit(("grid", divide, code, temp), search,
                       lambda f: static_lock(vbn, code, divide, f, peak, tag, temp), GRID)


def main():
    spice.give_way()
    start = time.process_time()
    temps = {"corner": None, "cold": die_temp(COLD), "hot": die_temp(HOT)}
    distinct = list(dict.fromkeys(temps.values()))

    with ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        runs = Runs(pool)

        # bias, swing and code at the corner and at each end; an end at the corner's own temperature takes
        # the corner's runs, since its decks are the same
        swings = {temp: pool.submit(tank_swing.peak, temp) for temp in distinct}
        trims = {temp: pool.submit(trim, temp) for temp in distinct}
        states = {name: dict(trims[temp].result(), peak=swings[temp].result()) for name, temp in temps.items()}
        own, cold, hot = states["corner"], states["cold"], states["hot"]
        code, vbn, peak = own["code"], own["vbn"], own["peak"]

        ends = {name: pool.submit(drift_end, states[name], code) for name in ("cold", "hot")}
        free3 = pool.submit(free_running, vbn, code, 3)

        # the grids, each held code at the other end, the swallow pattern
        cases = {
            "div2": grid_lock(runs, own, code, 2),
            "div3": grid_lock(runs, own, code, 3),
            "div2_held_hot": grid_lock(runs, hot, cold["code"], 2),
            "div3_held_hot": grid_lock(runs, hot, cold["code"], 3),
            "div2_held_cold": grid_lock(runs, cold, hot["code"], 2),
            "div3_held_cold": grid_lock(runs, cold, hot["code"], 3),
        }
        points = [pool.submit(swallow_run, vbn, code, f, peak) for f in SWALLOW_GRID]

        # reduced drive
        share = f"_d{100 * DRIVE_SHARE:.0f}"
        reduced_swallow = {f"swallow_{point_name(f)}": pool.submit(swallow_run, vbn, code, f, DRIVE_SHARE * peak, share)
                           for f in MARGIN_GRID}
        reduced_held = {}
        for name, state, held in (("held_hot", hot, cold["code"]), ("held_cold", cold, hot["code"])):
            temp, tag = state["temp"], f"_p{held}{label(state['temp'])}{share}"
            for f in MARGIN_GRID:
                reduced_held[f"div3_{name}_{point_name(f)}"] = pool.submit(
                    static_lock, state["vbn"], held, 3, f, DRIVE_SHARE * state["peak"], tag, temp)

        locks = {case: future.result() for case, future in cases.items()}
        swallow = [future.result() for future in points]
        ends = {name: future.result() for name, future in ends.items()}
        free3 = free3.result()[0]
        verdicts = {case: future.result()[0] for case, future in reduced_swallow.items()}
        verdicts.update({case: future.result() for case, future in reduced_held.items()})

    suffixes = {"corner": "", "cold": "_cold", "hot": "_hot"}
    for name, suffix in suffixes.items():
        print(f"vbn{suffix}_v = {states[name]['vbn']:.4f}")
    for name, suffix in suffixes.items():
        print(f"tank_peak{suffix}_v = {states[name]['peak']:.4f}")
    for name, suffix in suffixes.items():
        for run, ghz in sorted(states[name]["free"].items()):
            print(f"free{suffix}_ghz_code{run} = {ghz:.4f}")
    for name, suffix in suffixes.items():
        print(f"ptrim{suffix} = {states[name]['code']}")
    distances = {name: end_distance(states[name]["code"]) for name in suffixes}
    print(f"ptrim_end_distance = {min(distances.values())}")
    for name, distance in distances.items():
        print(f"ptrim_end_distance_{name} = {distance}")
    print(f"ring_drift_ppm_per_c = {ring_drift(ends['cold'], ends['hot']):.1f}")
    print(f"free_ghz_div3 = {free3:.4f}")
    print(f"power_mw = {own['supply'][code] * spice.corner()['vdd33'] * 1e3:.3f}")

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
    print(f"drive_margin_ok = {drive_margin(verdicts)}")

    # the ISF comparison runs at tt only, because signoff judges its stretch row at every corner where it is printed
    status = 0
    if spice.corner()["corner"] == "tt":
        print("isf_error_pct: ISF prediction against the static edges bisected to 50 MHz at tt", file=sys.stderr)
        before = time.process_time() + children_cpu()
        try:
            print(f"isf_error_pct = {isf_error(vbn, code, ranges, peak):.1f}")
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
    except (spice.SimulationError, lockcheck.WaveformError, ValueError) as error:
        print(f"prescaler bench: {error}", file=sys.stderr)
        sys.exit(1)
