"""Closed loop with every block as transistors for 300 ns at one corner, outside CI."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import phase  # noqa: E402
import spice  # noqa: E402
import wholedeck  # noqa: E402

STOP = 300e-9
WINDOW = 20


def main():
    corner = spice.corner()
    cells = spice.cells(wholedeck.BLOCKS)
    blocks = wholedeck.block_runs(corner)
    band, vtune = blocks["band"], blocks["vtune"]
    codes = {"band": band, "icp": blocks["icp"], "ptrim": blocks["ptrim"]}
    core = wholedeck.core_point(corner, cells, codes, vtune, "loop_full_core")

    # the whole run from the first valid edge, about 115 reference cycles
    cycles = int(STOP * wholedeck.F_REF) - 5
    waves, placed, cpu = wholedeck.run(corner, cells, codes, core, cycles, "loop_full_transistor", minutes=240)
    times, errors, counts, _ = wholedeck.start_error(waves, corner, wholedeck.counted_from(placed))
    locked = phase.locked(errors, counts, wholedeck.N, WINDOW, 5e-12)
    tail = errors[-WINDOW:]
    power = wholedeck.block_power(waves, corner, waves["time"][-1] - WINDOW * wholedeck.PERIOD)

    path = spice.folder("loop_full")
    np.savetxt(path / "transistor.csv", np.column_stack([times, errors]), delimiter=",",
               header="time_s,error_s", comments="")
    print("run loop_full: every block as transistors, 300 ns, figures from the schematic")
    print(f"corner = {corner['corner']}")
    print(f"band = {band}")
    print(f"icp_code = {codes['icp']}")
    print(f"ptrim = {codes['ptrim']}")
    print(f"release_ns = {placed['release'] * 1e9:.3f}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {tail.mean() * 1e12:.2f}")
    print(f"error_spread_ps = {np.ptp(tail) * 1e12:.2f}")
    print(f"cycles = {counts.size}")
    print(f"counts_all_n = {int(np.all(counts == wholedeck.N))}")
    print(f"locked = {locked}")
    print(f"power_mw = {sum(power.values()):.2f}")
    print(f"transistor_run_cpu_s = {cpu:.0f}")
    print(f"cpu_minutes = {wholedeck.cpu_seconds() / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"loop_full failed: {error}", file=sys.stderr)
        sys.exit(1)
