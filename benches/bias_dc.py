#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np
import spice

CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=27, vdd=1.2, vdd33=3.3),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=125, vdd=1.14, vdd33=3.135),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=-40, vdd=1.26, vdd33=3.465),
    "tt_cold": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=-40, vdd=1.2, vdd33=3.3),
    "tt_hot": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=125, vdd=1.2, vdd33=3.3),
    "tt_low": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=27, vdd=1.14, vdd33=3.135),
    "tt_high": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=27, vdd=1.26, vdd33=3.465),
}

OUTPUTS = ["vbn_v", "tail_ua", "ibcp_ua", "ibcp_gate_v", "vmid_v", "vmid_ohm", "vbvar_v", "power_mw"]


def header(c):
    m = spice.MODELS
    return "\n".join([
        f".lib {m}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {m}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {m}/cornerRES.lib res_{c['res']}",
        f".lib {m}/cornerCAP.lib cap_{c['cap']}",
        f".lib {m}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {m}/cornerDIO.lib dio_{c['dio']}",
        f".temp {c['temp']}",
        "",
    ])


def level(volts, ramp_ns):
    return f"pwl(0 0 {ramp_ns}n {volts})" if ramp_ns else f"{volts}"


def loads(c, ramp_ns=0):
    # the bias lines see 60 more unit tails and one measured unit, collectors where a cml pair holds them
    collector = c["vdd33"] - 1.75
    bank = "".join(f"xbank{k} bc vbn bke{k} 0 npn13G2 Nx=10\nxrbank{k} bke{k} 0 0 rppd w=10u l=1.7u\n"
                   for k in range(6))
    return f"""
xb vbn ibcp vmid vbvar vdd33 vdd 0 bias
vsup33 vdd33 0 {level(c['vdd33'], ramp_ns)}
vsup vdd 0 {level(c['vdd'], ramp_ns)}
vtail tc 0 {level(collector, ramp_ns)}
xunit tc vbn tue 0 npn13G2 Nx=1
xrunit tue 0 0 rppd w=1u l=1.7u
vbank bc 0 {level(collector, ramp_ns)}
{bank}cwvbn vbn 0 3p $ wire
vpump ibcp pg 0
xpump pg pg 0 0 sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.7u ps=10.7u
imid 0 vmid 0
"""


def dc_deck(c):
    return ".title bias operating point\n" + header(c) + spice.cells(["bias"]) + f"""
{loads(c)}
.control
alter imid dc = 10u
op
let vmid_pushed = v(vmid)
alter imid dc = 0
op
let vbn_v = v(vbn)
let tail_ua = -1e6 * i(vtail)
let ibcp_ua = 1e6 * i(vpump)
let ibcp_gate_v = v(pg)
let vmid_v = v(vmid)
let vbvar_v = v(vbvar)
let power_mw = -1e3 * ({c['vdd33']} * i(vsup33) + {c['vdd']} * i(vsup))
let vmid_ohm = (op1.vmid_pushed - vmid_v) / 10u
print vbn_v tail_ua ibcp_ua ibcp_gate_v
print vmid_v vmid_ohm vbvar_v power_mw
.endc
.end
"""


def startup_deck(c, ramp_ns, stop_ns):
    step = stop_ns / 4000
    return ".title bias start-up from zero supply\n" + header(c) + spice.cells(["bias"]) + f"""
.options method=trap
{loads(c, ramp_ns)}
.tran {step}n {stop_ns}n 0 {step}n
.control
run
let final = v(vbn)[length(v(vbn)) - 1]
let outside = abs(v(vbn) - final) gt 0.01 * final
let settle_ns = 1e9 * vecmax(time * outside) - {ramp_ns}
let vbn_final_v = final
print settle_ns vbn_final_v
.endc
.end
"""


def ripple_deck(c):
    # ten unit tails under a cml pair switching at 12 GHz, fed through 100 ohm from a follower level
    high = c["vdd33"] - 1.0
    return ".title bias line under switching tails\n" + header(c) + spice.cells(["bias"]) + f"""
.options method=trap
{loads(c)}
vinp sp 0 sin({high} 0.15 12g 0 0 0)
vinn sn 0 sin({high} 0.15 12g 0 0 180)
rsp sp bp 100
rsn sn bn 100
xlp vdd33 cp 0 rppd w=10u l=2.3u
xln vdd33 cn 0 rppd w=10u l=2.3u
xqp cp bp ce 0 npn13G2 Nx=10
xqn cn bn ce 0 npn13G2 Nx=10
xqt ce vbn te 0 npn13G2 Nx=10
xrt te 0 0 rppd w=10u l=1.7u
cwce ce 0 20f $ wire
.tran 1.67p 6n 0 1.67p
.control
run
meas tran vbn_max max v(vbn) from=3n to=6n
meas tran vbn_min min v(vbn) from=3n to=6n
meas tran vbn_mean avg v(vbn) from=3n to=6n
let ripple_mv = 1e3 * (vbn_max - vbn_min)
print ripple_mv vbn_mean
.endc
.end
"""


def preset_deck(c):
    # the pump's preset switch ties a filter held at the window edge to VMID at 100 ns
    return ".title vmid holding the loop filter\n" + header(c) + spice.cells(["bias"]) + f"""
.options method=trap
{loads(c)}
vpreset preset 0 pwl(0 0 100n 0 100.1n {c['vdd']})
xswitch vmid preset vcp 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u
cfilter2 vcp 0 0.4p
rfilter1 vcp vfilter 8.9k
cfilter1 vfilter 0 11p
.ic v(vcp)=0.3 v(vfilter)=0.3
.tran 1n 3u 0 1n
.control
run
let final = v(vmid)[length(v(vmid)) - 1]
let outside = abs(v(vfilter) - final) gt 5m
let preset_settle_ns = 1e9 * vecmax(time * outside) - 100
meas tran vmid_low min v(vmid) from=100n to=3u
let vmid_dip_mv = 1e3 * (final - vmid_low)
print preset_settle_ns vmid_dip_mv
.endc
.end
"""

# start from the loop bench's 1 ns supply ramp, each line judged against its operating point
START_NODES = {"vbn": ("v(vbn)", "vbn_v"), "ibcp": ("v(ibcp)", "ibcp_gate_v"),
               "vmid": ("v(vmid)", "vmid_v"), "vbvar": ("v(vbvar)", "vbvar_v")}
START_TOLERANCE = 2e-3
START_STOP_NS = 1000


def start_deck(c, vmid):
    # PRESET ties the loop filter to VMID through the start, and both begin at VMID's operating point
    # as in the loop bench's whole deck, so VMID's own slow string is judged with its real load
    nodes = " ".join(node for node, _ in START_NODES.values())
    return ".title bias start from a 1 ns supply ramp\n" + header(c) + spice.cells(["bias"]) + f"""
.options method=trap
{loads(c, 1)}
vpreset preset 0 pwl(0 0 1n {c['vdd']})
xswitch vmid preset vcp 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
cfilter2 vcp 0 0.4p
rfilter1 vcp vfilter 8.9k
cfilter1 vfilter 0 11p
.ic v(vmid)={vmid:.5f} v(vcp)={vmid:.5f} v(vfilter)={vmid:.5f}
.tran 20p {START_STOP_NS}n 0 20p
.control
run
set wr_singlescale
set wr_vecnames
wrdata start.txt {nodes}
.endc
.end
"""


def settle_time(time, wave, tolerance, final):
    """Time after which the wave stays within tolerance of final. A wave still outside at its end,
    or a garbled one, raises."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be two equal rows of at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave)) and np.isfinite(final)):
        raise ValueError("time, wave or final value is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    outside = np.flatnonzero(np.abs(wave - final) > tolerance)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise ValueError("the wave has not settled by the end of the run")
    return float(time[outside[-1] + 1])


def start_settle(waves, operating):
    """Settling time in ns of each start node, from the waveforms of start_deck and the DC figures."""
    if "time" not in waves:
        raise spice.SimulationError("no time column in the start run")
    found = {}
    for name, (node, key) in START_NODES.items():
        if node not in waves:
            raise spice.SimulationError(f"{node} missing from the start run")
        if key not in operating:
            raise spice.SimulationError(f"no operating point figure {key}")
        found[name] = 1e9 * settle_time(waves["time"], waves[node], START_TOLERANCE, operating[key])
    return found


def measure(name, deck, keys):
    log = spice.run(deck, spice.folder(f"bias_dc/{name}"))
    found = spice.figures(log)
    missing = [key for key in keys if key not in found]
    if missing:
        raise spice.SimulationError(f"{name}: no figure for {', '.join(missing)}")
    return found


def main():
    names = sys.argv[1:] or list(CORNERS)
    operating = {}
    for name in names:
        c = CORNERS[name]
        found = measure(f"{name}_dc", dc_deck(c), OUTPUTS)
        operating[name] = found
        for key in OUTPUTS:
            print(f"{name}.{key} = {found[key]:.5g}")
    for name in names:
        c = CORNERS[name]
        if name.startswith("tt_"):
            continue
        fast = measure(f"{name}_ramp10", startup_deck(c, 10, 200), ["settle_ns", "vbn_final_v"])
        slow = measure(f"{name}_ramp1000", startup_deck(c, 1000, 1500), ["settle_ns", "vbn_final_v"])
        ripple = measure(f"{name}_ripple", ripple_deck(c), ["ripple_mv"])
        preset = measure(f"{name}_preset", preset_deck(c), ["preset_settle_ns", "vmid_dip_mv"])
        print(f"{name}.settle_ramp10_ns = {fast['settle_ns']:.4g}")
        print(f"{name}.vbn_ramp10_v = {fast['vbn_final_v']:.5g}")
        print(f"{name}.vbn_ramp1000_v = {slow['vbn_final_v']:.5g}")
        print(f"{name}.vbn_ripple_mv = {ripple['ripple_mv']:.4g}")
        print(f"{name}.preset_settle_ns = {preset['preset_settle_ns']:.4g}")
        print(f"{name}.vmid_dip_mv = {preset['vmid_dip_mv']:.4g}")

        path = spice.folder(f"bias_dc/{name}_start")
        spice.run(start_deck(c, operating[name]["vmid_v"]), path)
        start = start_settle(spice.table(path / "start.txt"), operating[name])
        for node, value in start.items():
            print(f"{name}.start_{node}_ns = {value:.4g}")


if __name__ == "__main__":
    main()
