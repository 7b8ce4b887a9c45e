"""Development bench of pcount, scount and cml2cmos, alone and behind the prescaler."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

STDCELLS = spice.KIT.parent / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", vdd=1.2, vdd33=3.3, temp=27.0),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.14, vdd33=3.135, temp=125.0),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.26, vdd33=3.465, temp=-40.0),
    "slow_cold": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.14, vdd33=3.135, temp=-40.0),
    "fast_hot": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.14, vdd33=3.135, temp=125.0),
}


# measurements

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("a trace needs two equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("trace time is not strictly increasing")
    return t, v


def edges(t, v, level=0.0, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    t, v = _trace(t, v)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def counts_between(clock, marks):
    """Clock edges in each interval from one mark to the next."""
    clock = np.asarray(clock, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise ValueError("need at least two marks")
    if np.any(np.diff(marks) <= 0) or np.any(np.diff(clock) <= 0):
        raise ValueError("edge times are not increasing")
    return np.diff(np.searchsorted(clock, marks))


def high_times(t, v, level=0.0):
    """Length of every complete high pulse."""
    up = edges(t, v, level, True)
    down = edges(t, v, level, False)
    widths = []
    for start in up:
        after = down[down > start]
        if after.size:
            widths.append(after[0] - start)
    return np.array(widths)


def delays(start, finish):
    """Delay from each start edge to the first finish edge after it."""
    start = np.asarray(start, dtype=float)
    finish = np.asarray(finish, dtype=float)
    if start.size == 0 or finish.size == 0:
        raise ValueError("no edges to pair")
    found = []
    for s in start:
        later = finish[finish > s]
        if later.size:
            found.append(later[0] - s)
    if not found:
        raise ValueError("no finish edge follows a start edge")
    return np.array(found)


def pulse_cycles(t, v, clock, marks):
    """Fewest and most clock edges inside one high pulse, over the pulses between the first and last mark."""
    up = edges(t, v)
    down = edges(t, v, rising=False)
    counts = []
    for start in up[(up > marks[0]) & (up < marks[-1])]:
        later = down[down > start]
        if later.size == 0:
            raise ValueError("pulse never ends")
        counts.append(np.count_nonzero((clock > start) & (clock < later[0])))
    if not counts:
        raise ValueError("no pulse between the marks")
    return min(counts), max(counts)


def worst_low(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values.min())


def worst_high(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values.max())


# decks

def header(name):
    if name == "tt" or os.environ.get("SIGNOFF_HEADER"):
        return spice.header()
    c = CORNERS[name]
    models = spice.MODELS
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {models}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{c['dio']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vdd33={c['vdd33']}",
        "",
    ])


# supplies ramp up from zero, since the operating point of the whole deck fails at the slow corner
SUPPLIES = """
vdd33 vdd33 0 pwl(0 0 1n {vdd33})
vdd vdd 0 pwl(0 0 1n {vdd})
vpc33 pc33 0 pwl(0 0 1n {vdd33})
vsc33 sc33 0 pwl(0 0 1n {vdd33})
vscd scd 0 pwl(0 0 1n {vdd})
vcc33 cc33 0 pwl(0 0 1n {vdd33})
vccd ccd 0 pwl(0 0 1n {vdd})
vbn vbn 0 pwl(0 0 1n {vbn})
"""

BIAS = """* unit tail bias
{header}
ibias 0 vbn 0.5m
xq vbn vbn e 0 npn13G2
xr e 0 0 rppd w=1u l=1.7u
.control
op
print v(vbn)
.endc
.end
"""


def bias_line(corner):
    """The VBN that gives a unit tail 0.5 mA at this corner."""
    log = spice.run(BIAS.format(header=header(corner)), spice.folder(f"counters_{corner}_vbn"), minutes=2)
    for line in log.splitlines():
        if line.strip().startswith("v(vbn) ="):
            return float(line.split("=")[1])
    raise spice.SimulationError(f"no bias line found at {corner}")


BLOCKS = """
xpc ckp ckn fbp fbn frp frn vbn pc33 0 pcount
xsc ckp ckn frp frn s mcp mcn vbn sc33 scd 0 scount
xcc fbp fbn fbck vbn cc33 ccd 0 cml2cmos

* next stages of the feedback clock
xpfd 0 fbck up upb dn dnb vdd 0 pfd
xdiv fbck fbq0 fbq1 vdd 0 div4

* wire loads as in the top level
cwfbck fbck 0 15f $ wire
cwckp ckp 0 10f $ wire
cwckn ckn 0 10f $ wire
cwfrp frp 0 5f $ wire
cwfrn frn 0 5f $ wire
cwfbp fbp 0 10f $ wire
cwfbn fbn 0 10f $ wire
cwmcp mcp 0 5f $ wire
cwmcn mcn 0 5f $ wire
"""

# copy of a CML output stage, driven by bench edges
CLOCK_STAGE = """
vckp kp 0 pulse({low} {high} 0 {edge} {edge} {half} {period})
vckn kn 0 pulse({high} {low} 0 {edge} {edge} {half} {period})
xrsp vdd33 sp 0 rppd w=1u l=2.07u
xrsn vdd33 sn 0 rppd w=1u l=2.07u
xqsp sn kp stail 0 npn13G2
xqsn sp kn stail 0 npn13G2
xqst stail vbn sbase 0 npn13G2
xrst sbase 0 0 rppd w=1u l=1.7u
xqfp vdd33 sp ckp 0 npn13G2
xqfn vdd33 sn ckn 0 npn13G2
xqtp ckp vbn tbp 0 npn13G2
xqtn ckn vbn tbn 0 npn13G2
xrtp tbp 0 0 rppd w=1u l=1.7u
xrtn tbn 0 0 rppd w=1u l=1.7u
"""

# copy of the prescaler's modulus control input pair
MC_LOAD = """
xrmp vdd33 mlp 0 rppd w=1u l=2.07u
xrmn vdd33 mln 0 rppd w=1u l=2.07u
xqmp mln mcp mtail 0 npn13G2
xqmn mlp mcn mtail 0 npn13G2
xqmt mtail vbn mbase 0 npn13G2
xrmt mbase 0 0 rppd w=1u l=1.7u
"""

# copy of the VCO's follower into the prescaler, driven by the tank
VCO_STAGE = """
vtank tank 0 pwl(0 0 1n {vdd33})
vtankp tankp tank sin(0 {peak} {freq} 0 0 0)
vtankn tankn tank sin(0 {minus} {freq} 0 0 0)
rtankp tankp basep 50
rtankn tankn basen 50
xqvp vdd33 basep psp 0 npn13G2
xqvn vdd33 basen psn 0 npn13G2
xqvtp psp vbn vbp 0 npn13G2 Nx=2
xqvtn psn vbn vbn2 0 npn13G2 Nx=2
xrvtp vbp 0 0 rppd w=2u l=1.7u
xrvtn vbn2 0 0 rppd w=2u l=1.7u
cwpsp psp 0 8f $ wire
cwpsn psn 0 8f $ wire
vps33 ps33 0 pwl(0 0 1n {vdd33})
xps psp psn mcp mcn pt0 pt1 pt2 pt3 ckp ckn vbn ps33 vdd 0 prescaler
vpt0 pt0 0 {pt0}
vpt1 pt1 0 {pt1}
vpt2 pt2 0 {pt2}
vpt3 pt3 0 {pt3}
"""

SAVED = ("v(ckp) v(ckn) v(fbp) v(fbn) v(frp) v(frn) v(mcp) v(mcn) v(fbck) "
         "i(vpc33) i(vsc33) i(vscd) i(vcc33) i(vccd)")


def deck(corner, s, stage, frames, step, extra_cells=(), run_name=""):
    c = CORNERS[corner]
    text = [f"* counters bench, {run_name}", header(corner)]
    text.append(f".include {STDCELLS}")
    text.append(spice.cells(["pcount", "scount", "cml2cmos", "pfd", "div4", *extra_cells]))
    text.append(SUPPLIES.format(vdd33=c["vdd33"], vdd=c["vdd"], vbn=bias_line(corner)))
    text.append(f"vs s 0 pwl(0 0 1n {c['vdd'] if s else 0})")
    text.append(stage)
    text.append(BLOCKS)
    text.append(MC_LOAD)
    stop = frames
    text.append(".options method=trap")
    text.append(f".tran {step:.4g} {stop:.4g} 0 {step:.4g} uic")
    text.append(".control\nset wr_singlescale\nset wr_vecnames\nrun")
    text.append(f"wrdata waves.txt {SAVED}" + (" v(psp) v(psn)" if "psp" in stage else ""))
    text.append(".endc\n.end\n")
    return "\n".join(text)


def clock_deck(corner, s, freq, frames=10):
    c = CORNERS[corner]
    period = 1 / freq
    stage = CLOCK_STAGE.format(low=c["vdd33"] - 1.15, high=c["vdd33"] - 0.85, edge=f"{period / 8:.4g}",
                               half=f"{period / 2 - period / 8:.4g}", period=f"{period:.4g}")
    return deck(corner, s, stage, frames * 15 * period, period / 50, run_name=f"{corner} s={s} {freq / 1e9:g} GHz")


def converter_deck(corner, freq=400e6, periods=40):
    """cml2cmos alone behind a copy of the pcount output stage, fed a feedback-like clock high for 9 of 15 cycles."""
    c = CORNERS[corner]
    period = 1 / freq
    stage = CLOCK_STAGE.format(low=c["vdd33"] - 1.15, high=c["vdd33"] - 0.85, edge="20p",
                               half=f"{0.6 * period - 20e-12:.4g}", period=f"{period:.4g}")
    stage = stage.replace("ckp", "fbp").replace("ckn", "fbn")
    text = [f"* counters bench, {corner} cml2cmos", header(corner), f".include {STDCELLS}",
            spice.cells(["cml2cmos", "pfd", "div4"]),
            SUPPLIES.format(vdd33=c["vdd33"], vdd=c["vdd"], vbn=bias_line(corner)), stage, """
xcc fbp fbn fbck vbn cc33 ccd 0 cml2cmos
xpfd 0 fbck up upb dn dnb vdd 0 pfd
xdiv fbck fbq0 fbq1 vdd 0 div4
cwfbck fbck 0 15f $ wire
cwfbp fbp 0 10f $ wire
cwfbn fbn 0 10f $ wire
""", ".options method=trap", f".tran {period / 1000:.4g} {periods * period:.4g} 0 {period / 1000:.4g} uic",
            ".control\nset wr_singlescale\nset wr_vecnames\nrun",
            "wrdata waves.txt v(fbp) v(fbn) v(fbck) i(vcc33) i(vccd)", ".endc\n.end\n"]
    return "\n".join(text)


def analyse_converter(waves, corner, settle=0.5):
    """Delay, swing and supply of cml2cmos over the second half of the run."""
    c = CORNERS[corner]
    t = waves["time"]
    keep = t >= settle * t[-1]
    tk = t[keep]
    fb = (waves["v(fbp)"] - waves["v(fbn)"])[keep]
    out = waves["v(fbck)"][keep]
    rise = delays(edges(tk, fb), edges(tk, out, c["vdd"] / 2))
    fall = delays(edges(tk, fb, rising=False), edges(tk, out, c["vdd"] / 2, rising=False))
    found = {
        "rise_delay_ps": float(np.mean(rise)) * 1e12,
        "rise_delay_spread_ps": float(np.ptp(rise)) * 1e12,
        "fall_delay_ps": float(np.mean(fall)) * 1e12,
        "low_v": float(out.min()),
        "high_v": float(out.max()),
    }
    i33 = -float(np.mean(waves["i(vcc33)"][keep]))
    i12 = -float(np.mean(waves["i(vccd)"][keep]))
    found["vdd33_ma"] = i33 * 1e3
    found["vdd_ma"] = i12 * 1e3
    found["mw"] = (i33 * c["vdd33"] + i12 * c["vdd"]) * 1e3
    return found


def prescaler_deck(corner, s, freq, ptrim, frames=10):
    c = CORNERS[corner]
    codes = {f"pt{i}": c["vdd"] if (ptrim >> i) & 1 else 0 for i in range(4)}
    stage = VCO_STAGE.format(vdd33=c["vdd33"], peak=0.4, minus=-0.4, freq=f"{freq:.6g}", **codes)
    period = 1 / freq
    return deck(corner, s, stage, frames * (30 + s) * period, period / 50, extra_cells=("prescaler",),
                run_name=f"{corner} s={s} prescaler {freq / 1e9:g} GHz")


# judgement

def analyse(waves, corner, s, settle_frames=3, input_edges=None):
    c = CORNERS[corner]
    t = waves["time"]
    clock = edges(t, waves["v(ckp)"] - waves["v(ckn)"])
    fb = edges(t, waves["v(fbp)"] - waves["v(fbn)"])
    if fb.size < settle_frames + 3:
        raise ValueError(f"only {fb.size} feedback edges")
    fb = fb[settle_frames:]
    start, stop = fb[0], fb[-1]
    keep = (t >= start) & (t <= stop)
    tk = t[keep]

    out = {}
    cycles = counts_between(clock, fb)
    out["fb_cycles_min"] = cycles.min()
    out["fb_cycles_max"] = cycles.max()
    if input_edges is not None:
        vco = counts_between(input_edges, fb)
        out["fb_vco_cycles_min"] = vco.min()
        out["fb_vco_cycles_max"] = vco.max()
    out["fb_period_ns"] = float(np.mean(np.diff(fb))) * 1e9
    last_clock = clock[np.searchsorted(clock, fb) - 1]
    out["fb_clock_delay_ps"] = float(np.mean(fb - last_clock)) * 1e12
    out["fb_high_ns_min"] = worst_low(high_times(tk, (waves["v(fbp)"] - waves["v(fbn)"])[keep])) * 1e9

    # frames counted between marks half a frame after each feedback edge
    marks = fb + 0.5 * np.mean(np.diff(fb))
    marks = marks[marks < t[-1] - 0.5 * np.mean(np.diff(fb))]
    fr = waves["v(frp)"] - waves["v(frn)"]
    fr_up = edges(t, fr)
    fr_count = counts_between(fr_up, marks)
    out["fr_per_frame_min"] = fr_count.min()
    out["fr_per_frame_max"] = fr_count.max()
    out["fr_clock_edges_min"], out["fr_clock_edges_max"] = pulse_cycles(t, fr, clock, marks)

    mc = waves["v(mcp)"] - waves["v(mcn)"]
    mc_up = edges(t, mc)
    mc_count = counts_between(mc_up, marks)
    out["mc_per_frame_min"] = mc_count.min()
    out["mc_per_frame_max"] = mc_count.max()
    if mc_count.max() > 0:
        # the select lasts half an output cycle, from a rising clock edge to the next falling one
        falling = edges(t, waves["v(ckp)"] - waves["v(ckn)"], rising=False)
        out["mc_clock_edges_min"], out["mc_clock_edges_max"] = pulse_cycles(t, mc, falling, marks)
        inside = mc_up[(mc_up > marks[0]) & (mc_up < marks[-1])]
        phase = [(u - clock[clock < u][-1]) / np.diff(clock[clock < u][-2:])[0] for u in inside]
        out["mc_rise_phase"] = float(np.mean(phase))
    out["mc_high_max_v"] = float(mc[keep].max())

    vdd = c["vdd"]
    fbck = waves["v(fbck)"][keep]
    out["fbck_low_v"] = float(fbck.min())
    out["fbck_high_v"] = float(fbck.max())
    ck_up = edges(tk, fbck, vdd / 2)
    # cml2cmos needs about 20 ns from power-up to centre its input, so only the later frames count here
    fbck_count = counts_between(edges(t, waves["v(fbck)"], vdd / 2), marks[marks > 0.5 * t[-1]])
    out["fbck_per_frame_min"] = fbck_count.min()
    out["fbck_per_frame_max"] = fbck_count.max()

    def mean_current(name):
        return -float(np.trapezoid(waves[name][keep], tk) / (tk[-1] - tk[0])) * 1e3

    out["pcount_ma"] = mean_current("i(vpc33)")
    out["scount_ma"] = mean_current("i(vsc33)")
    out["scount_vdd_ua"] = mean_current("i(vscd)") * 1e3
    out["cml2cmos_ma"] = mean_current("i(vcc33)")
    out["cml2cmos_vdd_ma"] = mean_current("i(vccd)")
    out["counters_mw"] = (out["pcount_ma"] + out["scount_ma"]) * c["vdd33"] + out["scount_vdd_ua"] * 1e-3 * vdd
    out["cml2cmos_mw"] = out["cml2cmos_ma"] * c["vdd33"] + out["cml2cmos_vdd_ma"] * vdd
    return out


def problems(found, corner, s=None, vco_cycles=None):
    """Every way the figures of one run miss the counters' function."""
    vdd = CORNERS[corner]["vdd"]
    wrong = []

    def expect(key, low, high=None):
        high = low if high is None else high
        if key not in found:
            wrong.append(f"{key} missing")
        elif not low <= found[key] <= high:
            wrong.append(f"{key} = {float(found[key]):.4g}, expected {low:g} to {high:g}")

    if s is None:
        expect("low_v", -0.2, 0.1 * vdd)
        expect("high_v", 0.9 * vdd, vdd + 0.2)
        return wrong
    for key in ("fb_cycles_min", "fb_cycles_max"):
        expect(key, 15)
    expect("fb_high_ns_min", 1.0, np.inf)
    for key in ("fr_per_frame_min", "fr_per_frame_max", "fr_clock_edges_min", "fr_clock_edges_max"):
        expect(key, 1)
    if s:
        for key in ("mc_per_frame_min", "mc_per_frame_max", "mc_clock_edges_min", "mc_clock_edges_max"):
            expect(key, 1)
    else:
        expect("mc_per_frame_max", 0)
    expect("fbck_low_v", -0.2, 0.1 * vdd)
    expect("fbck_high_v", 0.9 * vdd, vdd + 0.2)
    expect("fbck_per_frame_min", 1)
    expect("fbck_per_frame_max", 1)
    if vco_cycles is not None:
        expect("fb_vco_cycles_min", vco_cycles)
        expect("fb_vco_cycles_max", vco_cycles)
    return wrong


def simulate(name, text, minutes=30):
    path = spice.folder(name)
    spice.run(text, path, minutes=minutes)
    return spice.table(path / "waves.txt")


def run_case(case):
    name, corner, s, kind, freq, ptrim = case
    if kind == "clock":
        found = analyse(simulate(name, clock_deck(corner, s, freq)), corner, s)
        return name, found, problems(found, corner, s)
    if kind == "converter":
        found = analyse_converter(simulate(name, converter_deck(corner)), corner)
        return name, found, problems(found, corner)
    waves = simulate(name, prescaler_deck(corner, s, freq, ptrim), minutes=60)
    vco = edges(waves["time"], waves["v(psp)"] - waves["v(psn)"])
    found = analyse(waves, corner, s, input_edges=vco)
    return name, found, problems(found, corner, s, vco_cycles=30 + s)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--freq", type=float, default=None, help="prescaler output clock in GHz")
    parser.add_argument("--prescaler", action="store_true", help="behind ip/prescaler.spice at twice the clock")
    parser.add_argument("--ptrim", type=int, default=7, help="prescaler trim code with --prescaler")
    args = parser.parse_args(argv)

    freq = (args.freq or (6.2 if args.corner == "tt" else 6.35)) * 1e9
    if args.prescaler:
        cases = [(f"counters_{args.corner}_prescaler_s1", args.corner, 1, "prescaler", 2 * freq, args.ptrim)]
    else:
        cases = [(f"counters_{args.corner}_s{s}", args.corner, s, "clock", freq, None) for s in (0, 1)]
        cases.append((f"counters_{args.corner}_cml2cmos", args.corner, None, "converter", 400e6, None))

    failed = 0
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, found, wrong in pool.map(run_case, cases):
            print(f"# {name}")
            for key, value in found.items():
                print(f"{name[9:]}.{key} = {float(value):.6g}")
            for line in wrong:
                print(f"# fails: {line}")
            failed += len(wrong)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
