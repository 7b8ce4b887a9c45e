"""DC sweep of the charge pump over the tuning window with both switches on."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

WINDOW = (0.30, 0.85)
# a railed op-amp leaves its inputs hundreds of millivolts apart, far beyond its own offset
INPUT_LIMIT = 0.025
OUTPUT_RANGE = (0.15, 1.0)

COLD = {"vdd": 1.14, "vdd33": 3.135, "temp": -40.0}


def cold_header():
    models = spice.MODELS
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_ss",
        f".lib {models}/cornerMOShv.lib mos_ss",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".temp {COLD['temp']}",
        f".param vdd={COLD['vdd']}",
        f".param vdd33={COLD['vdd33']}",
        "",
    ])


def deck(header, netlist, level, code, data):
    vdd = level["vdd"]
    bits = [(code >> k) & 1 for k in range(4)]
    codes = "\n".join(f"vi{k} i{k} 0 {b * vdd}" for k, b in enumerate(bits))
    return f"""* pump dc sweep
{header}
{netlist}
vdd vdd 0 {vdd}
vdd33 vdd33 0 {level["vdd33"]}
{codes}
vpre preset 0 0
vmid vmid 0 0.575

* bias current through a mirror, as the bias block gives it
ibias vdd ib 50u
xm1 ib ib 0 0 sg13_lv_nmos w=20u l=4u ad=5.8p as=5.8p pd=40.6u ps=40.6u
xm2 pm ib 0 0 sg13_lv_nmos w=20u l=4u ad=5.8p as=5.8p pd=40.6u ps=40.6u
xm3 pm pm vdd vdd sg13_lv_pmos w=40u l=4u ad=11.6p as=11.6p pd=80.6u ps=80.6u
xm4 ibcp pm vdd vdd sg13_lv_pmos w=40u l=4u ad=11.6p as=11.6p pd=80.6u ps=80.6u

vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vout out 0 0.575
xcp up upb dn dnb i0 i1 i2 i3 preset vmid ibcp out vdd33 vdd 0 cp

* The up sources sit outside the replica loop, so the up current alone is exact. The down
* current is taken from the difference, because with the up switch alone the dumped down
* current loads the replica node and the loop moves the down sources.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vout {WINDOW[0]} {WINDOW[1]} 0.025
let net = i(vout)
let rep = v(xcp.rep)
let vbn = v(xcp.vbn)
alter vdn dc=0
alter vdnb dc={vdd}
dc vout {WINDOW[0]} {WINDOW[1]} 0.025
let up = i(vout)
wrdata {data} dc1.net dc1.rep dc1.vbn dc2.up
.endc
.end
"""


def sweep_table(path):
    """Columns out, net, rep, vbn, up and down of the sweep file, in amperes and volts."""
    raw = spice.table(path)
    names = list(raw)
    if len(names) != 5:
        raise spice.SimulationError(f"{path}: expected five columns, found {names}")
    table = dict(zip(["out", "net", "rep", "vbn", "up"], (raw[n] for n in names)))
    table["down"] = table["up"] - table["net"]
    return table


def mismatch(table):
    """Up/down mismatch in percent of the mean current at each point, and its worst magnitude."""
    up = np.asarray(table["up"], float)
    down = np.asarray(table["down"], float)
    if up.shape != down.shape or up.size == 0 or not np.all(np.isfinite(up + down)):
        raise ValueError("up and down currents are missing or garbled")
    mean = 0.5 * (up + down)
    if np.any(mean <= 0):
        raise ValueError("pump current is not positive")
    percent = 100 * (up - down) / mean
    worst = percent[np.argmax(np.abs(percent))]
    return percent, float(worst)


def linear(table):
    """True where the op-amp's inputs agree and its output is off both limits."""
    error = np.abs(np.asarray(table["rep"]) - np.asarray(table["out"]))
    vbn = np.asarray(table["vbn"])
    return (error < INPUT_LIMIT) & (vbn > OUTPUT_RANGE[0]) & (vbn < OUTPUT_RANGE[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cold", action="store_true", help="ss, 1.14 V, -40 C instead of the run's corner")
    parser.add_argument("--code", type=int, default=8)
    args = parser.parse_args()

    name = "pump_sweep_cold" if args.cold else "pump_sweep"
    path = spice.folder(name)
    header = cold_header() if args.cold else spice.header()
    level = COLD if args.cold else spice.corner()
    data = path / "sweep.txt"
    if data.exists():
        data.unlink()
    spice.run(deck(header, spice.cells(["cp"]), level, args.code, data.name), path)
    table = sweep_table(data)
    percent, worst = mismatch(table)
    ok = linear(table)

    print(f"{'out':>6} {'up_ua':>8} {'down_ua':>8} {'mismatch_pct':>12} {'rep_mv':>8} {'vbn':>6} linear")
    for k in range(len(percent)):
        print(f"{table['out'][k]:6.3f} {1e6 * table['up'][k]:8.2f} {1e6 * table['down'][k]:8.2f} "
              f"{percent[k]:12.3f} {1e3 * (table['rep'][k] - table['out'][k]):8.2f} "
              f"{table['vbn'][k]:6.3f} {'yes' if ok[k] else 'no'}")
    print(f"mismatch_worst_pct = {worst:.4g}")
    print(f"opamp_linear = {int(ok.all())}")


if __name__ == "__main__":
    main()
