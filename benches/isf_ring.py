#!/usr/bin/env python3
"""Impulse sensitivity of the prescaler ring at its candidate injection nodes, and the lock range it predicts
(make isf)."""

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "tools"))

import isf  # noqa: E402
import spice  # noqa: E402
import tank_swing  # noqa: E402
from injection import FEMTO, candidates, injection_sites, pick_ptrim, predict_sites  # noqa: E402

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ptrim", type=int, help="trim code, picked by the sequencer's rule when omitted")
    parser.add_argument("--divide", type=int, choices=(2, 3), action="append")
    parser.add_argument("--jobs", type=int, default=spice.jobs())
    parser.add_argument("--all-nodes", action="store_true", help="kick every candidate node, not only injected ones")
    parser.add_argument("--amplitude", type=float,
                        help="tank swing in V peak a side, the loaded VCO's at the corner when omitted")
    options = parser.parse_args()

    header = spice.header()
    cells_text = spice.cells(["prescaler"])
    folder = spice.folder("isf_ring")
    probe_nodes = sorted(set(candidates(2)) | set(injection_sites(cells_text)))
    if options.ptrim is None:
        ptrim, measured = pick_ptrim(header, cells_text, folder, probe_nodes)
        for code, f0 in sorted(measured.items()):
            print(f"free_running_ghz_ptrim{code} = {f0 / 1e9:.4f}")
    else:
        ptrim = options.ptrim
    print(f"ptrim = {ptrim}")
    amplitude = tank_swing.peak() if options.amplitude is None else options.amplitude
    print(f"tank_peak_v = {amplitude:.4f}")

    for divide in options.divide or (2, 3):
        result = predict_sites(header, cells_text, divide, ptrim, folder, jobs=options.jobs,
                               extra=candidates(divide) if options.all_nodes else (), amplitude=amplitude)
        print(f"div{divide}_f0_ghz = {result['f0'] / 1e9:.4f}")
        print(f"div{divide}_kick_charge_fc = {result['charge'] / FEMTO:.4f}")
        for node, (phases, values) in sorted(result["isf"].items()):
            gamma = isf.harmonics(phases, values, 4)
            for n in range(1, 5):
                print(f"div{divide}_{node}_gamma{n}_rad_per_fc = {abs(gamma[n]):.4f}")
            swing = result["q_swing"].get(node)
            if swing:
                print(f"div{divide}_{node}_qswing_fc = {swing / FEMTO:.3f}")
                for n in range(1, 5):
                    print(f"div{divide}_{node}_gamma{n} = {abs(gamma[n]) * swing / FEMTO:.4f}")
            shift = np.max(np.abs(values)) * result["charge"] / FEMTO
            print(f"div{divide}_{node}_max_shift_rad = {shift:.4f}")
        print(f"div{divide}_lock_low_ghz = {result['low'] / 1e9:.4f}")
        print(f"div{divide}_lock_high_ghz = {result['high'] / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (isf.IsfError, spice.SimulationError) as error:
        print(f"isf_ring: {error}", file=sys.stderr)
        sys.exit(1)
