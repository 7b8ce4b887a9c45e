#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

PEAK = 0.4
LOW_PEAK = 0.3
PAD = "250f"
CYCLES = 30


def deck(ghz, peak=PEAK):
    c = spice.corner()
    period = 1.0 / ghz
    step = period / 50
    stop = CYCLES * period
    start = stop - 10 * period
    return f".title driver swing at {ghz} GHz\n" + spice.header() + spice.cells(["bias", "drv"]) + f"""
.options method=trap

* supplies, the driver on its own source
vsup33 vdd33 0 {c['vdd33']}
vsup vdd 0 {c['vdd']}
vdrv vdrv 0 {c['vdd33']}
xb vbn ibcp vmid vbvar vdd33 vdd 0 bias
vpump ibcp pg 0
xpump pg pg 0 0 sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.7u ps=10.7u

* tank swing into the vco's driver followers
vtp tp 0 sin({c['vdd33']} {peak} {ghz}g 0 0 0)
vtn tn 0 sin({c['vdd33']} {peak} {ghz}g 0 0 180)
rtp tp bp 100
rtn tn bn 100
xfp vdd33 bp drp 0 npn13G2 Nx=1
xfn vdd33 bn drn 0 npn13G2 Nx=1
xfpt drp vbn fpe 0 npn13G2 Nx=2
xfpr fpe 0 0 rppd w=2u l=1.7u
xfnt drn vbn fne 0 npn13G2 Nx=2
xfnr fne 0 0 rppd w=2u l=1.7u
cwdp drp 0 20f $ wire
cwdn drn 0 20f $ wire

xd drp drn outp outn vbn vdrv 0 drv

* pads and the 100 ohm differential load
cpadp outp 0 {PAD}
cpadn outn 0 {PAD}
rload outp outn 100

.tran {step:.4g}n {stop:.4g}n 0 {step:.4g}n
.control
run
let diff = v(outp) - v(outn)
meas tran diff_max max diff from={start:.4g}n to={stop:.4g}n
meas tran diff_min min diff from={start:.4g}n to={stop:.4g}n
meas tran drv_avg avg i(vdrv) from={start:.4g}n to={stop:.4g}n
meas tran in_max max v(drp) from={start:.4g}n to={stop:.4g}n
meas tran in_min min v(drp) from={start:.4g}n to={stop:.4g}n
let swing_mv = 1e3 * (diff_max - diff_min)
let current_ma = -1e3 * drv_avg
let power_mw = {c['vdd33']} * current_ma
let input_peak_mv = 500 * (in_max - in_min)
print swing_mv current_ma power_mw input_peak_mv
.endc
.end
"""


def measure(ghz, peak=PEAK):
    log = spice.run(deck(ghz, peak), spice.folder(f"drv/{ghz:g}ghz_{peak * 1e3:.0f}mv"))
    found = spice.figures(log)
    keys = ["swing_mv", "current_ma", "power_mw", "input_peak_mv"]
    missing = [key for key in keys if key not in found]
    if missing:
        raise spice.SimulationError(f"{ghz} GHz: no figure for {', '.join(missing)}")
    return found


def main():
    for ghz in (12.5, 11.9):
        found = measure(ghz)
        tag = f"{ghz:g}".replace(".", "p")
        print(f"swing_{tag}ghz_mv = {found['swing_mv']:.4g}")
        print(f"input_peak_{tag}ghz_mv = {found['input_peak_mv']:.4g}")
        if ghz == 12.5:
            print(f"current_ma = {found['current_ma']:.4g}")
            print(f"power_mw = {found['power_mw']:.4g}")
    low = measure(12.5, LOW_PEAK)
    print(f"swing_12p5ghz_low_input_mv = {low['swing_mv']:.4g}")
    print(f"input_peak_low_mv = {low['input_peak_mv']:.4g}")


if __name__ == "__main__":
    main()
