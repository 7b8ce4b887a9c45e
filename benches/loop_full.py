"""Closed loop with every block as transistors for 300 ns at one corner, outside CI."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
import phase  # noqa: E402
import spice  # noqa: E402


def main():
    corner = spice.corner()
    cells = spice.cells(loop.BLOCKS)
    blocks = loop.block_runs(corner)
    band, vtune = blocks["band"], blocks["vtune"]
    codes = {"band": band, "icp": blocks["icp"], "ptrim": blocks["ptrim"]}

    # the whole run from the first valid edge, about 115 reference cycles
    cycles = int(loop.STOP * loop.F_REF) - 5
    waves, times, errors, counts, _ = loop.transistor_loop(corner, cells, codes, vtune, cycles=cycles)
    locked = phase.locked(errors, counts, loop.N, loop.WINDOW, 5e-12)
    tail = errors[-loop.WINDOW:]
    power = loop.block_power(waves, corner, waves["time"][-1] - loop.WINDOW / loop.F_REF)

    path = spice.folder("loop_full")
    np.savetxt(path / "transistor.csv", np.column_stack([times, errors]), delimiter=",",
               header="time_s,error_s", comments="")
    print("run loop_full: every block as transistors, 300 ns, figures from the schematic")
    print(f"corner = {corner['corner']}")
    print(f"band = {band}")
    print(f"icp_code = {codes['icp']}")
    print(f"ptrim = {codes['ptrim']}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {tail.mean() * 1e12:.2f}")
    print(f"error_spread_ps = {np.ptp(tail) * 1e12:.2f}")
    print(f"cycles = {counts.size}")
    print(f"counts_all_n = {int(np.all(counts == loop.N))}")
    print(f"locked = {locked}")
    print(f"power_mw = {sum(power.values()):.2f}")
    print(f"cpu_minutes = {os.times().children_user / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"loop_full failed: {error}", file=sys.stderr)
        sys.exit(1)
