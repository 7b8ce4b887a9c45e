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
        *phase_detector(),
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


STEP_DEFAULTS = {
    "f_ref": 400e6, "n": 31, "f0": 12.4e9, "kvco": 450e6, "kvco2": 0.0, "v0": 0.575,
    "up": 400e-6, "down": 400e-6, "offset": 0.0, "reset": 150e-12, "path_delay": 0.4e-9,
    "vcp": 0.575, "n1": 0.575, "vtune": 0.575, "ref": None, "fb": 1e-9, "stop": 30e-9,
    "max_step": 0.25e-12, "load": filter_design.PLAN["load"], "pump_load": 0.0, "pfd_delay": 40e-12,
}

# Each flop below takes two of these from clock or reset to output. A buffer makes up the rest of
# the PFD's measured delay, and the reset gate the rest of its measured pulse.
FLOP_DELAY = 10e-12
LATENCY = BRIDGE_DELAY + 2 * FLOP_DELAY + DAC_EDGE / 2
FB_HIGH = 0.6
FB_EDGE = 30e-12
ALIGN_TOLERANCE = 0.1e-12


def phase_detector():
    """Reference bridge and the PFD's two flip-flops, shared by both decks."""
    return [
        "aref [refa] [refd] refbridge",
        f".model refbridge adc_bridge(in_low=0.59 in_high=0.61 rise_delay={BRIDGE_DELAY} "
        f"fall_delay={BRIDGE_DELAY})",
        "",
        "* phase detector",
        "ahigh high pullup",
        ".model pullup d_pullup(load=0)",
        "aup high refd NULL reset up upb flop",
        "adn high fbd NULL reset dn dnb flop",
        f".model flop d_dff(clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY} ic=0 "
        f"rise_delay={FLOP_DELAY} fall_delay={FLOP_DELAY} data_load=0 clk_load=0 set_load=0 reset_load=0)",
    ]


def step_settings(params):
    """Defaults of the run from a given state with params laid over them, checked."""
    unknown = set(params) - set(STEP_DEFAULTS)
    if unknown:
        raise ValueError(f"unknown parameters of the run from a state: {sorted(unknown)}")
    p = dict(STEP_DEFAULTS, **params)
    for key in ("f_ref", "f0", "up", "down", "reset", "fb", "stop", "max_step"):
        value = p[key]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{key} must be a positive number, got {value!r}")
    for key in ("kvco", "kvco2", "v0", "offset", "path_delay", "vcp", "n1", "vtune", "load", "pump_load"):
        if not (isinstance(p[key], (int, float)) and math.isfinite(p[key])):
            raise ValueError(f"{key} must be a finite number, got {p[key]!r}")
    if p["path_delay"] < 0 or p["load"] < 0 or p["pump_load"] < 0:
        raise ValueError("path_delay, load and pump_load must not be negative")
    for key, least in (("reset", 2 * FLOP_DELAY), ("pfd_delay", LATENCY)):
        if not (isinstance(p[key], (int, float)) and p[key] > least):
            raise ValueError(f"{key} must be longer than the model's own {least * 1e12:.0f} ps")
    if not (isinstance(p["n"], int) and p["n"] >= 4):
        raise ValueError(f"n must be an integer of 4 or more, got {p['n']!r}")
    ref = np.asarray(p["ref"] if p["ref"] is not None else [], dtype=float)
    if ref.ndim != 1 or ref.size < 2 or not np.all(np.isfinite(ref)) or ref[0] <= 0:
        raise ValueError("ref must hold two or more REF edge times after zero")
    if np.any(np.diff(ref) <= 0.5 / p["f_ref"]):
        raise ValueError("REF edges must be more than half a period apart")
    p["ref"] = ref
    if step_frequency(p) <= 0:
        raise ValueError("the VCO would start at zero or negative frequency")
    if p["stop"] <= ref[-1]:
        raise ValueError("stop must lie after the last REF edge")
    return p


def step_frequency(p):
    dv = p["vtune"] - p["v0"]
    return p["f0"] + p["kvco"] * dv + p["kvco2"] * dv * dv


def reference_pwl(ref, f_ref, edge=1e-12):
    """Clock with a rising edge at every given time and high for half a period."""
    half = 0.5 / f_ref
    points = ["0 0"]
    for t in ref:
        points += [f"{t - edge / 2:.6e} 0", f"{t + edge / 2:.6e} 1.2", f"{t + half - edge / 2:.6e} 1.2",
                   f"{t + half + edge / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def step_deck(p, osdi, phase0, stop):
    """Behavioural loop started from the filter's node voltages and a VCO phase, with the
    transistor run's REF edges and lf's own devices."""
    step = p["max_step"]
    lines = [
        "* behavioural loop from a transistor state",
        spice.header(),
        spice.cells(["lf"]),
        "vdd vdd 0 1.2",
        "",
        "* reference",
        f"vref refa 0 {reference_pwl(p['ref'], p['f_ref'])}",
        *phase_detector(),
        "areset [up dn] reset resetgate",
        f".model resetgate d_and(rise_delay={p['reset'] - 2 * FLOP_DELAY:.6g} fall_delay=10p input_load=0)",
        "alatencyup up upl latency",
        "alatencydn dn dnl latency",
        f".model latency d_buffer(rise_delay={p['pfd_delay'] - LATENCY:.6g} "
        f"fall_delay={p['pfd_delay'] - LATENCY:.6g} input_load=0)",
        "aswitch [upl dnl] [upa dna] pumpbridge",
        f".model pumpbridge dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=0 "
        f"t_rise={DAC_EDGE} t_fall={DAC_EDGE})",
        "",
        "* pump with its own static offset",
        "npump upa dna vcp 0 pumpm",
        f".model pumpm pump_model icp={p['up']} mismatch={p['down'] / p['up'] - 1}",
        f"ioffset 0 vcp dc {p['offset']}",
        f"cpump vcp 0 {p['pump_load']:.6g}",
        "",
        "* filter",
        "xlf vcp vtune 0 lf",
        "",
        "* oscillator and dividers",
        "nvcodiv vtune fbsrc ph vdd 0 vcodivm",
        f".model vcodivm vcodiv_model f0={p['f0']} kvco={p['kvco']} kvco2={p['kvco2']} v0={p['v0']} "
        f"n={p['n']} fnom={p['n'] * p['f_ref']} phase0={phase0:.12g} delay={p['path_delay']} high={FB_HIGH} "
        f"trise={FB_EDGE} hold=0.8 cload={p['load']}",
        "afb [fbsrc] [fbd] refbridge",
        "",
        f".ic v(vcp)={p['vcp']:.9g} v(xlf.n1)={p['n1']:.9g} v(vtune)={p['vtune']:.9g} v(ph)=0",
        ".options method=trap",
        f".tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        ".control",
        f"pre_osdi {osdi['vcodiv']}",
        f"pre_osdi {osdi['pump']}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata waves.txt v(refa) v(fbsrc) v(vtune) v(vcp) v(xlf.n1)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def step_edges(folder):
    waves = spice.table(Path(folder) / "waves.txt")
    for name in ("v(refa)", "v(fbsrc)", "v(vtune)"):
        if name not in waves:
            raise spice.SimulationError(f"{folder}: {name} missing")
    # breakpoints closer than the printed digits repeat a time
    keep = np.concatenate([np.diff(waves["time"]) > 0, [True]])
    waves = {name: values[keep] for name, values in waves.items()}
    t = waves["time"]
    return phase.edges(t, waves["v(refa)"], 0.6), phase.edges(t, waves["v(fbsrc)"], 0.6), waves


def step_run(params, folder):
    """Behavioural loop from a given state, with its first FB edge placed at p['fb'].

    Short runs up to that edge correct the VCO's starting phase, and the run then goes on to
    stop. Returns the REF edges, the errors at each and VTUNE."""
    p = step_settings(params)
    osdi = build()
    folder = Path(folder)
    f = step_frequency(p)
    phase0 = p["n"] + f * p["path_delay"] - f * p["fb"]
    for attempt in range(3):
        spice.run(step_deck(p, osdi, phase0, p["fb"] + 0.2e-9), folder / f"align{attempt}", name="step.sp")
        _, fb, _ = step_edges(folder / f"align{attempt}")
        if fb.size == 0:
            raise spice.SimulationError("no FB edge in the model's alignment run")
        miss = fb[0] - p["fb"]
        if abs(miss) < ALIGN_TOLERANCE:
            break
        phase0 += f * miss
    else:
        raise spice.SimulationError(f"the model's first FB edge stays {miss * 1e12:.2f} ps off")

    spice.run(step_deck(p, osdi, phase0, p["stop"]), folder, name="step.sp")
    ref, fb, waves = step_edges(folder)
    if ref.size < 2 or fb.size < 2:
        raise spice.SimulationError(f"{folder}: too few REF or FB edges")
    times, errors = phase.phase_error(ref, fb)
    return {"params": p, "phase0": phase0, "time": times, "error": errors, "t": waves["time"],
            "vtune": waves["v(vtune)"]}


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

    drawn = filter_design.drawn() if p["filter"] == "lf" else p["filter"]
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
