"""Settling run of the loop with a transistor front end and a behavioural oscillator and divider."""

import math
import numbers
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for extra in (ROOT, ROOT / "benches"):
    if str(extra) not in sys.path:
        sys.path.append(str(extra))

import phase  # noqa: E402
import spice  # noqa: E402
from model import loop as model  # noqa: E402

# ICP code 9 drives about 310 uA at tt, which is the pump trim's code for 600 MHz/V
DEFAULTS = {
    "f_ref": 400e6, "n": 31, "kvco": 600e6, "f0": 12.4e9, "v0": 0.575, "kvco2": 0.0,
    "icp_code": 9, "vtune": 0.575, "error": 50e-12, "path_delay": 0.4e-9,
    "stop": 300e-9, "max_step": 10e-12,
}

BLOCKS = ["refbuf", "pfd", "cp", "lf", "bias"]
WINDOW = 20
TOLERANCE = 5e-12

# feedback source as cml2cmos drives it
FB_RESISTANCE = 200
FB_HIGH = 0.6
FB_EDGE = 30e-12

# the reference starts at its minimum, well away from a REF edge, so the op has REFCK low
REF_PHASE = -90
WARM_UP_CYCLES = 32

# FB is held low below this divided phase, so its first edge is the one at a divided phase of 1
FB_HOLD = 0.8

ALIGN_TRIES = 3
ALIGN_TOLERANCE = 0.5e-12

WIRES = [("REFCK", "15f"), ("FBCK", "15f"), ("UP", "5f"), ("DN", "5f"), ("UPB", "5f"),
         ("DNB", "5f"), ("VCP", "10f"), ("VTUNE", "20f"), ("VMID", "20f"), ("IBCP", "20f"),
         ("VBVAR", "20f"), ("VBN", "150f")]

COLUMNS = ("time", "v(refck)", "v(fbck)", "v(vtune)", "v(phase)")

OP_FAILED = re.compile(r"operating point|iteration limit|stepping failed", re.I)
ROBUST = ".options klu rshunt=1e9 gmin=1e-11 itl1=500"


def settings(params):
    """Defaults with params laid over them, checked."""
    unknown = set(params) - set(DEFAULTS)
    if unknown:
        raise ValueError(f"unknown settling parameters: {sorted(unknown)}")
    p = dict(DEFAULTS, **params)
    for key in ("f_ref", "f0", "stop", "max_step"):
        value = p[key]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{key} must be a positive number, got {value!r}")
    for key in ("kvco", "v0", "kvco2", "vtune", "error", "path_delay"):
        if not (isinstance(p[key], (int, float)) and math.isfinite(p[key])):
            raise ValueError(f"{key} must be a finite number, got {p[key]!r}")
    if not (isinstance(p["n"], numbers.Integral) and p["n"] >= 4):
        raise ValueError(f"n must be an integer of 4 or more, got {p['n']!r}")
    if not (isinstance(p["icp_code"], numbers.Integral) and 0 <= p["icp_code"] <= 15):
        raise ValueError(f"icp_code must be an integer from 0 to 15, got {p['icp_code']!r}")
    p["n"], p["icp_code"] = int(p["n"]), int(p["icp_code"])
    if abs(p["error"]) >= 100e-12:
        raise ValueError("the initial error must be under 100 ps")
    if p["path_delay"] < 0:
        raise ValueError("path_delay must not be negative")
    if start_frequency(p) <= 0:
        raise ValueError("the VCO would start at zero or negative frequency")
    if p["stop"] < 4 / p["f_ref"]:
        raise ValueError("stop must cover at least 4 reference cycles")
    return p


def start_frequency(p):
    dv = p["vtune"] - p["v0"]
    return p["f0"] + p["kvco"] * dv + p["kvco2"] * dv * dv


def pfd_reset(vdd, fb_high=False, instance="xpfd"):
    """Initial conditions that start both PFD flip-flops cleared, with REF low and FB at its level.

    A flip-flop cleared while its clock is high holds other inner levels than one cleared while
    it is low, and a mismatch sets it at the first time step."""
    # the op otherwise tends to land with UP set, which pumps VTUNE away before the first edge
    held = {}
    for name, high in (("u", False), ("d", fb_high)):
        inner = (0, vdd, 0, vdd) if high else (vdd, vdd, vdd, 0)
        held.update({f"{name}n{k + 1}": level for k, level in enumerate(inner)})
        held.update({f"q{name}": 0, f"q{name}b": vdd})
    return " ".join(f"v({instance}.{node})={value}" for node, value in held.items())


CLOCK_INPUT = """.subckt clock_input CK VDD VSS
xn ckb CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xp ckb CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
cgates ckb VSS 15f
.ends clock_input"""


def reference(p):
    return [
        "* reference from 50 ohm",
        f"vref refsrc 0 sin(0 0.4 {p['f_ref']:g} 0 0 {REF_PHASE})",
        "rref refsrc REFIN 50",
    ]


def warm_up_deck(p, stop):
    """refbuf alone with its loads, run until its self-bias has settled."""
    vdd = spice.corner()["vdd"]
    lines = ["* refbuf warm-up", spice.header(), spice.cells(["refbuf"]), CLOCK_INPUT,
             f"vdd vdd 0 {vdd}"]
    lines += reference(p)
    lines += [
        "xrefbuf REFIN REFCK vdd 0 refbuf",
        "xd4ref REFCK vdd 0 clock_input",
        "* stands in for the PFD's REF gates",
        "cpfd REFCK 0 15f",
        "cw_refck REFCK 0 15f $ wire",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {p['max_step']:.6e} {stop:.6e} 0 {p['max_step']:.6e}",
        "wrdata warm.txt v(refck) v(xrefbuf.a)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def deck(p, osdi, phase0, stop, bias, robust=False):
    """Netlist of the front end on transistors around the behavioural oscillator and divider."""
    c = spice.corner()
    vdd, vdd33 = c["vdd"], c["vdd33"]
    code = [(p["icp_code"] >> k) & 1 for k in range(4)]

    lines = ["* settling run, transistor front end and behavioural oscillator", spice.header(),
             spice.cells(BLOCKS), CLOCK_INPUT]

    lines += [
        "* supplies and codes",
        f"vdd33 vdd33 0 {vdd33}",
        f"vdd vdd 0 {vdd}",
        "vpreset PRESET 0 0",
    ]
    lines += [f"vi{k} I{k} 0 {vdd * bit}" for k, bit in enumerate(code)]

    lines += [""] + reference(p)
    lines += [
        "",
        "* front end",
        "xrefbuf REFIN REFCK vdd 0 refbuf",
        "xd4ref REFCK vdd 0 clock_input",
        "xpfd REFCK FBCK UP UPB DN DNB vdd 0 pfd",
        "xcp UP UPB DN DNB I0 I1 I2 I3 PRESET VMID IBCP VCP vdd33 vdd 0 cp",
        "xlf VCP VTUNE 0 lf",
        "xbias VBN IBCP VMID VBVAR vdd33 vdd 0 bias",
        "xd4fb FBCK vdd 0 clock_input",
        "",
        "* oscillator, prescaler, counters and cml2cmos",
        "nvcodiv VTUNE fbsrc phase vdd 0 vcodivm",
        f".model vcodivm vcodiv_model f0={p['f0']} kvco={p['kvco']} kvco2={p['kvco2']} "
        f"v0={p['v0']} n={p['n']} fnom={p['n'] * p['f_ref']} phase0={phase0:.9f} "
        f"delay={p['path_delay']} high={FB_HIGH} trise={FB_EDGE} hold={FB_HOLD} "
        f"cload={model.DEFAULTS['load']}",
        f"rfb fbsrc FBCK {FB_RESISTANCE}",
        "",
        "* wire loads as in the top level",
    ]
    lines += [f"cw_{node.lower()} {node} 0 {value} $ wire" for node, value in WIRES]

    vt = p["vtune"]
    lines += [
        "",
        f".ic v(VCP)={vt:.4f} v(VTUNE)={vt:.4f} v(xlf.n1)={vt:.4f} v(phase)=0",
        f".ic v(xrefbuf.a)={bias:.6f} " + pfd_reset(vdd),
        ".options method=trap",
    ]
    if robust:
        lines.append(ROBUST)
    lines += [
        ".control",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {p['max_step']:.6e} {stop:.6e} 0 {p['max_step']:.6e}",
        "wrdata waves.txt " + " ".join(COLUMNS[1:]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def simulate(p, osdi, phase0, stop, folder, bias):
    """Run one deck; returns its waveforms and the CPU seconds that ngspice took."""
    before = cpu_seconds()
    try:
        spice.run(deck(p, osdi, phase0, stop, bias), folder, minutes=60, name="settle.sp")
    except spice.SimulationError:
        log = Path(folder) / "settle.sp.log"
        if not (log.exists() and OP_FAILED.search(log.read_text())):
            raise
        # the sparse solver loses its pivots on the operating point of some corners
        spice.run(deck(p, osdi, phase0, stop, bias, robust=True), folder, minutes=60,
                  name="settle.sp")
    return read(Path(folder) / "waves.txt"), cpu_seconds() - before


def warm_up(p, folder):
    """Settled bias of refbuf's input at the reference minimum, and the REF edge after it."""
    period = 1 / p["f_ref"]
    stop = WARM_UP_CYCLES * period
    spice.run(warm_up_deck(p, stop), folder, name="warm.sp")
    waves = spice.table(Path(folder) / "warm.txt")
    if "v(refck)" not in waves or "v(xrefbuf.a)" not in waves:
        raise spice.SimulationError(f"{folder}: warm-up waveform incomplete")
    t = waves["time"]
    if abs(t[-1] - stop) > 1e-15:
        raise spice.SimulationError(f"{folder}: warm-up run ended early")
    vdd = spice.corner()["vdd"]
    if waves["v(refck)"][-1] > vdd / 4:
        raise spice.SimulationError(f"{folder}: REFCK is not low at the reference minimum")
    rising = phase.edges(t, waves["v(refck)"], vdd / 2)
    delay = rising[-1] - (WARM_UP_CYCLES - 1) * period
    return float(waves["v(xrefbuf.a)"][-1]), float(delay)


def read(path):
    """Waveforms of one run, with every column that the measurement needs."""
    waves = spice.table(path)
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise spice.SimulationError(f"{path}: columns missing: {missing}")
    for name in COLUMNS:
        if not np.all(np.isfinite(waves[name])):
            raise spice.SimulationError(f"{path}: {name} is not finite")
    return waves


def measure(waves, p, phase0, vdd):
    """Edges, phase error, VCO counts and lock of one run."""
    t = waves["time"]
    ref = phase.edges(t, waves["v(refck)"], vdd / 2)
    fb = phase.edges(t, waves["v(fbck)"], vdd / 2)
    if ref.size < 2 or fb.size < 2:
        raise spice.SimulationError("too few REF or FB edges")
    times, errors = phase.phase_error(ref, fb)

    # VCO cycles from the integrated phase, counted from half a cycle away from the first FB
    # edge so that a slow drift of the edges against the VCO does not flip a count
    cycles = phase0 + p["n"] * p["f_ref"] * t + waves["v(phase)"]
    at_fb = np.interp(fb, t, cycles)
    shift = at_fb[0] - math.floor(at_fb[0]) - 0.5
    counts = np.diff(np.floor(at_fb - shift)).astype(int)

    result = {"ref": ref, "fb": fb, "time": times, "error": errors, "counts": counts,
              "t": t, "vtune": waves["v(vtune)"]}
    result["locked"] = (phase.locked(errors, counts, p["n"], WINDOW, TOLERANCE)
                        if errors.size >= WINDOW else 0)
    return result


def first_phase(p, ref_edge):
    """VCO phase at zero time that puts the first FB edge error after ref_edge."""
    f = start_frequency(p)
    return p["n"] + f * p["path_delay"] - f * (ref_edge + p["error"])


def align(p, osdi, folder):
    """refbuf's settled bias and the phase at zero time that gives the requested first error."""
    before = cpu_seconds()
    bias, delay = warm_up(p, Path(folder) / "warm")
    phase0 = first_phase(p, delay)
    for attempt in range(ALIGN_TRIES - 1):
        stop = delay + p["error"] + 0.5e-9
        waves, _ = simulate(p, osdi, phase0, stop, Path(folder) / f"align{attempt}", bias)
        vdd = spice.corner()["vdd"]
        ref = phase.edges(waves["time"], waves["v(refck)"], vdd / 2)
        fb = phase.edges(waves["time"], waves["v(fbck)"], vdd / 2)
        if ref.size == 0 or fb.size == 0:
            raise spice.SimulationError("no REF or FB edge in the alignment run")
        miss = fb[0] - (ref[0] + p["error"])
        phase0 += start_frequency(p) * miss
        if abs(miss) < ALIGN_TOLERANCE:
            break
    return phase0, bias, cpu_seconds() - before


def run(params, folder):
    """Settling run at the present corner; returns edges, error, counts, VTUNE and lock."""
    p = settings(params)
    osdi = model.build()["vcodiv"]
    folder = Path(folder)
    phase0, bias, cpu_align = align(p, osdi, folder)
    waves, cpu = simulate(p, osdi, phase0, p["stop"], folder, bias)
    result = measure(waves, p, phase0, spice.corner()["vdd"])
    result.update({"params": p, "phase0": phase0, "cpu_s": cpu, "cpu_align_s": cpu_align})
    return result


def main():
    corner = spice.corner()
    result = run({}, spice.folder("settle"))
    times, errors = result["time"], result["error"]
    tail = errors[-WINDOW:]
    settling = model.settling_time(times, errors, TOLERANCE)
    print(f"figures from the schematic of refbuf, pfd, cp, lf and bias with a behavioural "
          f"oscillator and divider, corner {corner['corner']}")
    print(f"locked = {result['locked']}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_error_ps = {tail.mean() * 1e12:.2f}")
    print(f"error_spread_ps = {np.ptp(tail) * 1e12:.2f}")
    print(f"settling_5ps_ns = {settling * 1e9:.1f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    print(f"cpu_align_s = {result['cpu_align_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"settling run failed: {error}", file=sys.stderr)
        sys.exit(1)
