"""Behavioural PLL in ngspice: Verilog-A VCO, pump and filter, XSPICE PFD and divider."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
for extra in (ROOT / "benches", ROOT / "tools"):
    if str(extra) not in sys.path:
        sys.path.append(str(extra))

import filter_design  # noqa: E402
import phase  # noqa: E402
import spice  # noqa: E402

MODULES = ("vco", "pump", "lf", "vcodiv")

DEFAULTS = {
    "f_ref": 400e6, "n": 31, "kvco": 450e6, "f0": 12.4e9, "v0": 0.575, "icp": 400e-6,
    "mismatch": 0.0, "filter": None, "load": filter_design.PLAN["load"],
    "path_delay": 0.4e-9, "reset_delay": 150e-12, "vtune": 0.575, "error": 100e-12,
    "stop": 300e-9, "steps_per_cycle": 50,
}

# vco output common mode and swing, as CML after a follower
COMMON, SWING = 2.45, 0.6

# fixed XSPICE delays of the bridges, small beside the path delay
BRIDGE_DELAY = 1e-12
DAC_EDGE = 20e-12


def build(force=False):
    """Compile every Verilog-A module into build/model/ when its source is newer."""
    BUILD.mkdir(parents=True, exist_ok=True)
    built = {}
    for name in MODULES:
        source = ROOT / "model" / f"{name}.va"
        target = BUILD / f"{name}.osdi"
        if force or not target.exists() or target.stat().st_mtime < source.stat().st_mtime:
            done = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                  capture_output=True, text=True)
            if done.returncode != 0 or not target.exists():
                raise RuntimeError(f"openvaf failed on {source}:\n{done.stdout}{done.stderr}")
        built[name] = target
    return built


def settings(params):
    """Defaults with params laid over them, checked."""
    unknown = set(params) - set(DEFAULTS)
    if unknown:
        raise ValueError(f"unknown loop parameters: {sorted(unknown)}")
    p = dict(DEFAULTS, **params)
    for key in ("f_ref", "kvco", "f0", "icp", "path_delay", "reset_delay", "stop"):
        value = p[key]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{key} must be a positive number, got {value!r}")
    for key in ("v0", "vtune", "error", "mismatch", "load"):
        if not (isinstance(p[key], (int, float)) and math.isfinite(p[key])):
            raise ValueError(f"{key} must be a finite number, got {p[key]!r}")
    if p["load"] < 0:
        raise ValueError("load must not be negative")
    for key, least in (("n", 4), ("steps_per_cycle", 10)):
        if not (isinstance(p[key], int) and p[key] >= least):
            raise ValueError(f"{key} must be an integer of {least} or more, got {p[key]!r}")
    if p["f0"] + p["kvco"] * (p["vtune"] - p["v0"]) <= 0:
        raise ValueError("the VCO would start at zero or negative frequency")

    if p["filter"] is None:
        p["filter"] = filter_design.design()
    if p["filter"] != "lf":
        if not isinstance(p["filter"], dict):
            raise ValueError("filter must be a dict of values or 'lf'")
        missing = {"r1", "c1", "c2", "r3", "c3"} - set(p["filter"])
        if missing:
            raise ValueError(f"filter values missing: {sorted(missing)}")
        filter_design.check_positive(**{k: p["filter"][k] for k in ("r1", "c1", "r3")})
        for key in ("c2", "c3"):
            value = p["filter"][key]
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ValueError(f"{key} must be zero or positive, got {value!r}")
    return p


def deck(p, osdi):
    """Netlist text of the behavioural loop."""
    t_ref = 1 / p["f_ref"]
    f_start = p["f0"] + p["kvco"] * (p["vtune"] - p["v0"])
    step = 1 / (p["steps_per_cycle"] * max(f_start, p["f_ref"] * p["n"]))
    high = p["n"] // 2

    # the divider starting at count high + 1 rises first on VCO edge n - high
    first_fb = (p["n"] - high - 0.75) / f_start + BRIDGE_DELAY + p["path_delay"]
    ref_delay = first_fb - p["error"] - 2 * BRIDGE_DELAY
    if ref_delay <= 0:
        raise ValueError("initial error too large: the first REF edge would fall before zero")

    lines = ["* behavioural loop"]
    if p["filter"] == "lf":
        lines += [spice.header(), spice.cells(["lf"]),
                  "xlf vcp vtune 0 lf",
                  "* the leak only sets the operating point",
                  "rleak vcp vinit 1e12",
                  f"vinit vinit 0 {p['vtune']}"]
    else:
        f = p["filter"]
        lines += ["nlf vcp vtune 0 lfm",
                  f".model lfm lf_model r1={f['r1']} c1={f['c1']} c2={f['c2']} r3={f['r3']} "
                  f"c3={f['c3']} vinit={p['vtune']}"]

    lines += [
        "",
        "* reference",
        f"vref refa 0 pulse(0 1.2 {ref_delay} 1p 1p {t_ref / 2 - 1e-12} {t_ref})",
        "aref [refa] [refd] refbridge",
        f".model refbridge adc_bridge(in_low=0.59 in_high=0.61 rise_delay={BRIDGE_DELAY} "
        f"fall_delay={BRIDGE_DELAY})",
        "",
        "* phase detector",
        "ahigh high pullup",
        ".model pullup d_pullup(load=0)",
        "aup high refd NULL reset up upb flop",
        "adn high fbd NULL reset dn dnb flop",
        ".model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 "
        "rise_delay=10p fall_delay=10p data_load=0 clk_load=0 set_load=0 reset_load=0)",
        "areset [up dn] reset resetgate",
        f".model resetgate d_and(rise_delay={p['reset_delay']} fall_delay=10p input_load=0)",
        "aswitch [up dn] [upa dna] pumpbridge",
        f".model pumpbridge dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=0 "
        f"t_rise={DAC_EDGE} t_fall={DAC_EDGE})",
        "",
        "* pump",
        "npump upa dna vcp 0 pumpm",
        f".model pumpm pump_model icp={p['icp']} mismatch={p['mismatch']}",
        "",
        "* oscillator",
        "nvco vtune vcop vcon ph 0 vcom",
        f".model vcom vco_model f0={p['f0']} kvco={p['kvco']} v0={p['v0']} "
        f"amplitude={SWING} common={COMMON} cload={p['load']}",
        ".ic v(ph)=-0.25",
        "",
        "* divider",
        "avco [vcop] [vcod] vcobridge",
        f".model vcobridge adc_bridge(in_low={COMMON - 1e-3} in_high={COMMON + 1e-3} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        "adivide vcod fbd divider",
        f".model divider d_fdiv(div_factor={p['n']} high_cycles={high} i_count={high + 1} "
        f"rise_delay={p['path_delay']} fall_delay={p['path_delay']} freq_in_load=0)",
        "",
        "* the same bridge on both PFD inputs, for measurement",
        "aprobe [refd fbd] [refm fbm] pumpbridge",
        "",
        ".options method=trap",
        f".tran {step} {p['stop']} 0 {step}",
        ".control",
    ]
    lines += [f"pre_osdi {osdi[name]}" for name in MODULES]
    lines += [
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let vco = v(vcop) - v(vcon)",
        "wrdata waves.txt v(refm) v(fbm) v(vtune) vco",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(params, folder):
    """Run the behavioural loop and return its edges, phase error and counts."""
    p = settings(params)
    osdi = build()
    folder = Path(folder)
    spice.run(deck(p, osdi), folder, name="loop.sp")
    waves = spice.table(folder / "waves.txt")
    t = waves["time"]
    ref = phase.edges(t, waves["v(refm)"], 0.6)
    fb = phase.edges(t, waves["v(fbm)"], 0.6)
    vco = phase.edges(t, waves["vco"], 0.0)
    if ref.size < 2 or fb.size < 2:
        raise spice.SimulationError(f"{folder}: too few REF or FB edges")
    times, errors = phase.phase_error(ref, fb)
    return {
        "params": p, "ref": ref, "fb": fb, "time": times, "error": errors,
        "counts": phase.cycle_counts(fb, vco), "t": t, "vtune": waves["v(vtune)"],
    }


def settling_time(times, errors, tol):
    """Time from the first edge after which the error stays within tol of its final value."""
    final = np.mean(errors[-10:])
    outside = np.nonzero(np.abs(errors - final) > tol)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == errors.size - 1:
        return math.inf
    return float(times[outside[-1] + 1] - times[0])


def _scaled(poly, unit):
    """Coefficients of a polynomial in s rewritten for s in units of 1/unit."""
    poly = np.asarray(poly, dtype=float)
    return poly * unit ** -np.arange(poly.size - 1, -1, -1.0)


def linear_error(p, times, start_error):
    """Phase error of the linear continuous-time loop after a step of start_error.

    The PFD's sampling is taken as half a reference period of delay, as in the filter
    design, with a second-order Pade approximation of the whole delay.
    """
    from scipy import signal

    drawn = filter_design.design() if p["filter"] == "lf" else p["filter"]
    values = filter_design.loop_values(dict(drawn, load=p["load"]))
    t1 = values["r1"] * values["c1"]
    t3 = values["r3"] * values["c3"]
    gain = p["icp"] * p["kvco"] / p["n"]
    tau = 0.5 / p["f_ref"] + p["path_delay"]

    shunt = np.polyadd(np.polyadd(values["c2"] * np.polymul([t1, 1], [t3, 1]),
                                  values["c1"] * np.array([t3, 1])),
                       values["c3"] * np.array([t1, 1]))
    pade_num = [tau**2 / 12, -tau / 2, 1]
    pade_den = [tau**2 / 12, tau / 2, 1]
    forward = gain * np.polymul([t1, 1], pade_num)
    backward = np.polymul(np.polymul([1, 0, 0], shunt), pade_den)

    unit = 1e-9
    num = _scaled(backward, unit)
    den = _scaled(np.polyadd(backward, forward), unit)
    t = (np.asarray(times, dtype=float) - times[0]) / unit
    grid = np.linspace(0, t[-1], 20001)
    _, response = signal.step((num, den), T=grid)
    return start_error * np.interp(t, grid, response)


def main(argv):
    if argv == ["build"]:
        for path in build(force=True).values():
            print(path)
        return 0
    if len(argv) == 2 and argv[0] == "lock":
        result = run({}, argv[1])
        times, errors = result["time"], result["error"]
        print(f"start_error_ps = {errors[0] * 1e12:.2f}")
        print(f"settling_5ps_ns = {settling_time(times, errors, 5e-12) * 1e9:.1f}")
        print(f"undershoot_ps = {errors.min() * 1e12:.2f}")
        print(f"final_error_ps = {errors[-20:].mean() * 1e12:.2f}")
        print(f"locked = {phase.locked(errors, result['counts'], result['params']['n'])}")
        return 0
    print("usage: python3 model/loop.py build | lock FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
