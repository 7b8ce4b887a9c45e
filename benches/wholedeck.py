"""The whole transistor deck of clockgen from the supplies' ramp, shared by the loop bench and loop_full."""

import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
import phase  # noqa: E402
import ring  # noqa: E402
import step  # noqa: E402
from presets import (bits, currents_at, filter_gain, preset_band, pump_code, pump_current,  # noqa: E402
                     pump_table, read_state, window_gains)

BLOCKS = ["refbuf", "pfd", "cp", "lf", "vco", "prescaler", "pcount", "scount",
          "cml2cmos", "div4", "bias", "drv"]
F_REF = 400e6
PERIOD = 1 / F_REF
N = 31
SWALLOW = 1
MAX_STEP = 1.6e-12

# block supplies of the top level, as (port, domain)
SUPPLIES = [
    ("VDD33_VCO", "vdd33"), ("VDD33_PS", "vdd33"), ("VDD33_PC", "vdd33"), ("VDD33_SC", "vdd33"),
    ("VDD33_C2C", "vdd33"), ("VDD33_DRV", "vdd33"), ("VDD33_BIAS", "vdd33"), ("VDD33_CP", "vdd33"),
    ("VDD_VCO", "vdd"), ("VDD_PS", "vdd"), ("VDD_SC", "vdd"), ("VDD_C2C", "vdd"), ("VDD_REF", "vdd"),
    ("VDD_PFD", "vdd"), ("VDD_CP", "vdd"), ("VDD_D4R", "vdd"), ("VDD_D4F", "vdd"), ("VDD_BIAS", "vdd"),
]

# KLU with a 100 Mohm shunt on every node, as for every start of this deck
OPTIONS = "klu rshunt=1e8 gmin=1e-10 itl1=1000 srcsteps=100"

# blocks of the analog core's operating point, which gives VMID and refbuf's input bias
CORE = ("xbias", "xcp", "xlf", "xvco", "xcoil", "xrefbuf")

# The deck starts from zero. Every supply and code ramps up over RAMP with uic, and PRESET holds VCP
# at VMID, as the sequencer does. The reference's amplitude rises over AMPLITUDE_RAMP, so that refbuf's
# coupling capacitor keeps the charge of its preset.
RAMP = 1e-9
AMPLITUDE_RAMP = 4 * PERIOD
REF_PHASE = -90
EDGE = 50e-12
FAR = 1e-6

# The run pauses at PAUSE (ngspice's stop when), and the placement reads the FB edges written there.
# It moves the reference's phase over SHIFT_CYCLES, so that a predicted FB edge lands TARGET after
# its REF edge, and PRESET falls LAG after the FB edge before that one, once the PFD has reset. The
# run then resumes, one run of the deck from the ramp to the end. A stimulus that finds the edges by
# itself would need bridges and a sample-and-hold in the reference source, and a behavioural run of
# the feedback path cannot know the transistor VCO's phase, so the pause was chosen. PAUSE leaves
# room for the bias block's start: VBN rings for about 70 ns, and VBVAR and the VCO's taps come within
# 2 mV only at 110 to 140 ns. The one run of about 160 ns still fits the loop's CPU budget.
PAUSE = 120e-9
SHIFT_CYCLES = 2
LEAD_CYCLES = 1
LAG = 0.5e-9
TARGET = 50e-12
FIT_EDGES = 6
VALID_FRAMES = 3

PROBE = ["v(xdut.refck)", "v(xdut.fbck)", "v(xdut.tankp)", "v(xdut.tankn)"]
SLOW = {"v(xdut.vbn)": 2e-3, "v(xdut.ibcp)": 2e-3, "v(xdut.vmid)": 2e-3, "v(xdut.vbvar)": 2e-3,
        "v(xdut.xvco.vb0)": 2e-3, "v(xdut.xvco.vb1)": 2e-3, "v(xdut.xvco.vb2)": 2e-3}
SAVE = PROBE + ["v(xdut.vtune)", "v(xdut.xlf.n1)", "v(xdut.vcp)", "v(ckoutp)", "v(ckoutn)"] + list(SLOW) \
    + [f"i(v{port.lower()})" for port, _ in SUPPLIES]

# The tank may move this far in frequency, and its amplitude this share, after the start is taken
# as settled. 2 MHz walks the loop's error by about 3 ps at the 8 MHz crossover, 6% of the step.
FREQUENCY_TOLERANCE = 2e6
AMPLITUDE_TOLERANCE = 0.01

# VMID serves only PRESET's tie, and the taps also carry the varactors' rectified swing, which follows
# VTUNE once the loop runs, so these are judged up to the release
HELD = ("v(xdut.vmid)", "v(xdut.xvco.vb0)", "v(xdut.xvco.vb1)", "v(xdut.xvco.vb2)")


def frame(corner, cells, codes, top, ramp=False):
    """Deck lines shared by every run: models, blocks, supplies, codes, reference and loads.
    With ramp, supplies and codes rise from zero and PRESET is held high until it is moved."""
    vdd, vdd33 = corner["vdd"], corner["vdd33"]
    coil = (spice.ROOT / "ip" / "coil.spice").read_text()
    band, icp, ptrim = bits(codes["band"], 4), bits(codes["icp"], 4), bits(codes["ptrim"], 4)

    def level(value):
        return f"pwl(0 0 {RAMP:.3e} {value})" if ramp else f"{value}"

    lines = ["* clockgen closed loop", spice.header(), cells, coil, top]

    # supplies, one ammeter a block
    for port, domain in SUPPLIES:
        lines.append(f"v{port.lower()} {port} 0 {level(vdd33 if domain == 'vdd33' else vdd)}")

    # codes
    code_nodes = {"S": SWALLOW, "VCO_EN": 1, "PRESET": 0}
    code_nodes.update({f"B{k}": b for k, b in enumerate(band)})
    code_nodes.update({f"I{k}": b for k, b in enumerate(icp)})
    code_nodes.update({f"PT{k}": b for k, b in enumerate(ptrim)})
    for node, value in code_nodes.items():
        source = level(vdd * value)
        if node == "PRESET" and ramp:
            source = f"pwl(0 0 {RAMP:.3e} {vdd} {FAR:.9e} {vdd} {FAR + EDGE:.9e} 0)"
        lines.append(f"vc{node.lower()} {node} 0 {source}")

    # reference from 50 ohm, delayed by the shift node in ns, with the step source in series
    omega = 2 * math.pi * F_REF
    lines += [
        "vshift shift 0 pwl(0 0 1 0 2 0)",
        f"bref refsrc 0 v = {step.AMPLITUDE}*min(1, time/{AMPLITUDE_RAMP:.6e})"
        f"*sin({omega:.9e}*(time - 1e-9*v(shift)) {math.radians(REF_PHASE):+.9f})",
        f"vstep refstep refsrc sin(0 0 {F_REF:g} {FAR:g} 0 0)",
        "rref refstep REFIN 50",
    ]

    # loads: 100 ohm differential with pad capacitance, logic inputs on the divided clocks
    lines += [
        "rload CKOUTP CKOUTN 100",
        "cpadp CKOUTP 0 150f",
        "cpadn CKOUTN 0 150f",
        "cl100 CLK100 0 5f",
        "clq0 FBQ0 0 5f",
        "clq1 FBQ1 0 5f",
    ]

    ports = ("REFIN CKOUTP CKOUTN S B0 B1 B2 B3 VCO_EN I0 I1 I2 I3 PT0 PT1 PT2 PT3 PRESET CLK100 FBQ0 FBQ1 "
             + " ".join(port for port, _ in SUPPLIES) + " 0")
    lines.append(f"xdut {ports} clockgen")
    return lines


def top_level():
    return (spice.ROOT / "ip" / "clockgen.spice").read_text()


def core_level(vdd):
    """The top level with only the analog core and refbuf, and the PFD outputs held at their cleared levels."""
    kept = []
    for line in top_level().splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name.startswith("x") and name not in CORE:
            continue
        if name == ".ends":
            kept += ["vhold_up UP VSS 0", f"vhold_upb UPB VSS {vdd}", "vhold_dn DN VSS 0", f"vhold_dnb DNB VSS {vdd}"]
        kept.append(line)
    return "\n".join(kept) + "\n"


def core_point(corner, cells, codes, vtune, name):
    """Operating point of bias, pump, filter, VCO, coil and refbuf with the tuning nodes at the preset."""
    lines = frame(corner, cells, codes, core_level(corner["vdd"]))
    lines += [f".ic v(xdut.vcp)={vtune:.4f} v(xdut.vtune)={vtune:.4f}", f".options method=trap {OPTIONS}",
              ".control", "op", "wrnodev core.txt", ".endc", ".end"]
    path = spice.folder(name)
    spice.run("\n".join(lines) + "\n", path)
    return read_state(path / "core.txt")


# refbuf's coupled input is preset from the core's operating point, because its 12 ns time constant
# would otherwise move REFCK's edges through the hold. The bias block's and the VCO's capacitors are
# not: the bias block rings for about 70 ns after its supply comes up whatever their start, and
# presetting them moved VMID and the taps further from their operating point at 44 ns.
PRESET_NODES = ["xdut.xrefbuf.a"]


def held_nodes(core):
    """Initial conditions of the ramped deck: the slow nodes at the core's operating point, and the
    filter's own nodes, VCP, VTUNE, VMID and VMID's capacitor at the core's VMID, which PRESET ties them to."""
    missing = [node for node in PRESET_NODES + ["xdut.vmid"] if node not in core]
    if missing:
        raise spice.SimulationError(f"{', '.join(missing)} missing from the analog core's operating point")
    vmid = core["xdut.vmid"]
    held = {node: vmid for node in core if node.startswith("xdut.xlf.") and not node.endswith(".dt")}
    held.update({"xdut.vcp": vmid, "xdut.vtune": vmid, "xdut.vmid": vmid})

    # VMID's own capacitor is held with it, since a plate left at zero pulled VMID, and through PRESET the
    # filter, down to about 0.52 V at the release at ss and -40 C
    held.update({node: vmid for node in core if node.startswith("xdut.xbias.xcmid.")})
    held.update({node: core[node] for node in PRESET_NODES})
    return held


def pause_stop(cycles):
    """Stop time of the transient, past the latest end that the placement can set."""
    return PAUSE + (SHIFT_CYCLES + LEAD_CYCLES + cycles + 6) * PERIOD


def deck(corner, cells, codes, core, cycles, folder, save=SAVE):
    """The whole transistor deck from zero, paused for the placement of the reference and PRESET's release."""
    lines = frame(corner, cells, codes, top_level(), ramp=True)
    lines += [f".ic v({node})={value:.9g}" for node, value in held_nodes(core).items()]
    stop = pause_stop(cycles)
    lines += [
        f".options method=trap {OPTIONS}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"stop when time > {PAUSE:.6e}",
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.6e} uic",
        f"wrdata probe.txt {' '.join(PROBE)}",
        "delete all",
        f"shell {sys.executable} {Path(__file__).resolve()} place {Path(folder).resolve()}",
        "source place.cmd",
        "stop when time > $end",
        "resume",
        f"wrdata loop.txt {' '.join(save)}",
        f"shell {sys.executable} {Path(__file__).resolve()} cpu {Path(folder).resolve()}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# CPU time of the run's own ngspice

def stat_seconds(text, tick):
    """User and system time of a process and of its waited-for children, from its /proc stat line."""
    fields = text.rsplit(")", 1)[1].split()
    if len(fields) < 15:
        raise ValueError("not a /proc stat line")
    return sum(int(value) for value in fields[11:15]) / tick


def ngspice_seconds(folder):
    """Entry that the run calls at its end: writes the CPU seconds of the ngspice above it to cpu.txt.
    The placement runs as its child, so its time is counted too. Other runs of a bench may end while
    this one runs, so the bench's own children's time would not single it out."""
    def read(pid, name):
        return Path(f"/proc/{pid}/{name}").read_text()

    pid = os.getppid()
    if read(pid, "comm").strip() != "ngspice":
        pid = int(read(pid, "stat").rsplit(")", 1)[1].split()[1])
    if read(pid, "comm").strip() != "ngspice":
        return 1
    seconds = stat_seconds(read(pid, "stat"), os.sysconf("SC_CLK_TCK"))
    (Path(folder) / "cpu.txt").write_text(f"{seconds:.2f}\n")
    return 0


# placement at the pause

def predict(fb, count):
    """The next FB edges from a quadratic fit of the last FIT_EDGES, which follows the VCO's drift."""
    fb = np.asarray(fb, dtype=float)
    if fb.size < FIT_EDGES:
        raise ValueError(f"{fb.size} FB edges before the pause, {FIT_EDGES} needed")
    last = fb[-FIT_EDGES:]
    index = np.arange(FIT_EDGES)
    fit = np.polyfit(index, last, 2)
    residual = float(np.max(np.abs(np.polyval(fit, index) - last)))
    return np.polyval(fit, FIT_EDGES + np.arange(count)), residual


def placement(ref, fb, vco, now, vdd, cycles, period=PERIOD, target=TARGET, n=N):
    """Reference shift, PRESET's release and the step's time from the REF, FB and tank edges up to now.

    The first counted FB edge is the first that comes LEAD_CYCLES after the shift, and the shift puts
    the REF edge before it target ahead of it."""
    ref = phase._increasing("REF edges", ref)
    fb = phase._increasing("FB edges", fb)
    vco = phase._increasing("tank edges", vco)
    if ref.size < 4:
        raise ValueError(f"{ref.size} REF edges before the pause, 4 needed")
    spread = np.ptp(np.diff(ref[-4:]))
    if abs(np.mean(np.diff(ref[-4:])) - period) > 0.01 * period or spread > 0.01 * period:
        raise ValueError("REFCK does not run at the reference period before the pause")
    fb = fb[(fb > vco[0]) & (fb <= vco[-1])]
    if fb.size < VALID_FRAMES + 1:
        raise ValueError("too few FB edges after the tank starts")
    counts = phase.cycle_counts(fb, vco)
    if np.any(counts[-VALID_FRAMES:] != n):
        raise ValueError(f"the last FB frames before the pause count {counts[-VALID_FRAMES:].tolist()}, not {n}")

    start = now + 10e-12
    end_shift = start + SHIFT_CYCLES * period
    ahead, residual = predict(fb, SHIFT_CYCLES + LEAD_CYCLES + 4)
    later = np.nonzero(ahead - target >= end_shift + LEAD_CYCLES * period)[0]
    first = int(later[0])
    if first == 0:
        raise ValueError("no FB edge predicted between the pause and the first counted one")
    edge = float(ahead[first])

    # the REF edges repeat those before the pause, moved by the shift
    wanted = edge - target
    shift = wanted - (ref[-1] + round((wanted - ref[-1]) / period) * period)
    release = float(ahead[first - 1]) + LAG
    at = step.placed(shift, wanted, 1 / period)
    height, theta = step.values(shift, at, step.SIZE, 1 / period, REF_PHASE)
    return {
        "shift_start": start, "shift_end": end_shift, "shift": float(shift), "release": release,
        "fb_edge": edge, "ref_edge": wanted, "step_at": at, "step_height": height, "step_phase": theta,
        "end": release + (cycles + 1.5) * period, "fit_residual": residual, "vdd": vdd,
    }


def commands(placed):
    """ngspice script that applies a placement to the paused run. A stop condition set inside a
    sourced script is lost, so the script sets the end and the deck sets the condition. The run can
    stop on the step before the one that passes the condition, so the end lies two steps later."""
    vdd = placed["vdd"]
    release = placed["release"]
    return "\n".join([
        "*ng_script",
        f"alter @vshift[pwl] = [ 0 0 {placed['shift_start']:.9e} 0 {placed['shift_end']:.9e} "
        f"{placed['shift'] * 1e9:.9f} ]",
        f"alter @vstep[sin] = [ 0 {placed['step_height']:.9g} {F_REF:g} {placed['step_at']:.9e} 0 "
        f"{placed['step_phase']:.6f} ]",
        f"alter @vcpreset[pwl] = [ 0 0 {RAMP:.3e} {vdd} {release:.9e} {vdd} {release + EDGE:.9e} 0 ]",
        f"set end = {placed['end'] + 2 * MAX_STEP:.9e}",
        "",
    ])


def place(folder):
    """Placement entry that the paused run calls: reads probe.txt and settings.json, writes place.cmd
    and place.json. Where no placement is found, the script ends the run and place.json is not written."""
    folder = Path(folder)
    try:
        settings = json.loads((folder / "settings.json").read_text())
        waves = spice.table(folder / "probe.txt")
        ref, fb, vco = probe_edges(waves, settings["vdd"])
        placed = placement(ref, fb, vco, float(waves["time"][-1]), settings["vdd"], settings["cycles"])
    except (OSError, ValueError, KeyError, spice.SimulationError) as error:
        (folder / "place.cmd").write_text(f"*ng_script\necho placement failed: {error}\nquit\n")
        return 1
    (folder / "place.json").write_text(json.dumps(placed, indent=1) + "\n")
    (folder / "place.cmd").write_text(commands(placed))
    return 0


def probe_edges(waves, vdd):
    for name in PROBE:
        if name not in waves:
            raise spice.SimulationError(f"{name} was not written at the pause")
    t = waves["time"]
    ref = phase.edges(t, waves["v(xdut.refck)"], vdd / 2)
    fb = phase.edges(t, waves["v(xdut.fbck)"], vdd / 2)
    vco = phase.edges(t, waves["v(xdut.tankp)"] - waves["v(xdut.tankn)"], 0.0)
    return ref, fb, vco


# the run

STOPPED = re.compile(r"^\s*\d+\s*:\s*condition met: stop", re.M)
INTERRUPTED = re.compile(r"^.*simulation interrupted.*$", re.M)


def paused_fine(log):
    """Whether a log's only faults are the interruptions of its own stop conditions."""
    stops = len(STOPPED.findall(log))
    if stops == 0 or len(INTERRUPTED.findall(log)) != stops:
        return False
    return not spice.FATAL.search(INTERRUPTED.sub("", log))


def run(corner, cells, codes, core, cycles, name, minutes=60):
    """The one transistor run; returns its waveforms, the placement and its CPU seconds."""
    path = spice.folder(name)
    for old in ("probe.txt", "place.cmd", "place.json", "loop.txt", "cpu.txt"):
        (path / old).unlink(missing_ok=True)
    (path / "settings.json").write_text(json.dumps({"vdd": corner["vdd"], "cycles": cycles}) + "\n")
    try:
        spice.run(deck(corner, cells, codes, core, cycles, path), path, minutes=minutes)
    except spice.SimulationError as error:
        log = path / "deck.sp.log"
        if "(exit 0)" not in str(error) or not (log.exists() and paused_fine(log.read_text())):
            raise
    if not (path / "place.json").exists():
        found = re.search(r"placement failed: .*", (path / "deck.sp.log").read_text())
        raise spice.SimulationError(found.group(0) if found else f"{path}: the run was not placed")
    placed = json.loads((path / "place.json").read_text())
    waves = waveforms(path)
    try:
        cpu = float((path / "cpu.txt").read_text())
    except (OSError, ValueError):
        raise spice.SimulationError(f"{path}: the run wrote no CPU time") from None
    if waves["time"][-1] < placed["end"]:
        raise spice.SimulationError(f"{path}: the waveform ends at {waves['time'][-1]:.6e} s, "
                                    f"before {placed['end']:.6e} s")
    return waves, placed, cpu


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children_seconds()


def waveforms(path):
    """The saved waveforms of a run. ngspice can write the last time point twice, so a repeated
    time is dropped."""
    waves = spice.table(Path(path) / "loop.txt")
    keep = np.concatenate([[True], np.diff(waves["time"]) > 0])
    return {name: values[keep] for name, values in waves.items()}


# block runs

def block_runs(corner):
    """Band, preset VTUNE, local gain, pump code and currents, and PTRIM from the blocks' own runs.

    The VCO's band search and the ring's PTRIM search are sequential, so the two run side by side and the
    pump's runs share the other workers."""
    with ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        preset = pool.submit(preset_band, N * F_REF)
        vbn = pool.submit(ring.bias_vbn, spice.folder("loop_vbn")).result()
        trim = pool.submit(ring.search_code, lambda code: ring.free_running(vbn, code, 2)[0])
        table = pool.submit(pump_table)
        ohms = pool.submit(filter_gain)
        band, vtune, kvco, kvco2 = preset.result()
        icp_code = pump_code(pool.submit(window_gains, band).result(), currents_at(table.result()), ohms.result())
        currents = {name: pool.submit(pump_current, corner, icp_code, vtune, name) for name in ("up", "down")}
        ptrim, _ = trim.result()
        up, down = currents["up"].result(), currents["down"].result()
    return {"band": band, "vtune": vtune, "kvco": kvco, "kvco2": kvco2, "icp": icp_code, "ptrim": ptrim,
            "up": up, "down": down}


# edges and figures of the run

def loop_edges(waves, corner):
    t = waves["time"]
    half = corner["vdd"] / 2
    ref = phase.edges(t, waves["v(xdut.refck)"], half)
    fb = phase.edges(t, waves["v(xdut.fbck)"], half)
    vco = phase.edges(t, waves["v(xdut.tankp)"] - waves["v(xdut.tankn)"], 0.0)
    if ref.size < 2 or fb.size < 2 or vco.size < N + 1:
        raise spice.SimulationError("the transistor loop gave too few REF, FB or VCO edges")
    return ref, fb, vco


def first_valid(fb, vco):
    """Index of the first FB edge that ends a count of N, and the counts from the first edge on."""
    fb = fb[fb > vco[0]]
    counts = phase.cycle_counts(fb, vco)
    good = np.nonzero(counts == N)[0]
    return (int(good[0]) + 1 if good.size else None), fb, counts


def start_error(waves, corner, after=0.0):
    """Edges of a transistor run from its first valid FB edge after the given time on, with the error there."""
    ref, fb, vco = loop_edges(waves, corner)
    index, fb, counts = first_valid(fb[fb > after], vco)
    if index is None:
        raise spice.SimulationError("the transistor loop never gave a count of N")
    times, errors = phase.phase_error(ref, fb[index:])
    return times, errors, counts[index:], fb[index]


def counted_from(placed):
    """Time after which start_error takes its FB edges, so that the first counted edge is the one that
    the placement aimed at. Its frame began at the FB edge before PRESET's release."""
    return placed["release"] - LAG - PERIOD / 4


def cycle_mean(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise spice.SimulationError("too few points in a reference cycle")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


# The tank's swing couples onto VTUNE through the varactors, tens of millivolts at the tank's rate, so a filter
# voltage sampled at one instant carries a few femtocoulombs of that ripple. It is read as its mean over about
# five tank cycles instead, short beside the half period that separates the sample from the pump's pulses.
SAMPLE_WINDOW = 0.4e-9


def window_mean(t, v, centres, width=SAMPLE_WINDOW):
    """Mean of v over a window of the given width around each centre, the trapezoid rule on the samples inside
    and the window's ends interpolated."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    means = []
    for centre in np.atleast_1d(centres):
        low, high = centre - width / 2, centre + width / 2
        if low < t[0] or high > t[-1]:
            raise spice.SimulationError("a sampling window lies outside the waveform")
        inside = (t > low) & (t < high)
        x = np.concatenate([[low], t[inside], [high]])
        y = np.concatenate([[np.interp(low, t, v)], v[inside], [np.interp(high, t, v)]])
        means.append(np.trapezoid(y, x) / width)
    return np.array(means)


# Least spread of the counted errors for the pump's charge to be judged against them, and the least
# correlation. The reference's step alone spreads them by 50 ps.
LEAST_SPREAD = 20e-12
LEAST_CORRELATION = 0.5


def pump_charge(times, errors, t, nodes, capacitances, period=PERIOD):
    """Net charge into the filter in each counted cycle against that cycle's error, as a straight line.

    The filter's charge is the sum of each capacitor times its node voltage, sampled half a period before
    each REF edge, away from the pump's pulses, so the charge that moves between the capacitors through
    R1 and R3 drops out. Returns the slope in amperes (charge per cycle over error), the error of zero
    charge and the correlation coefficient."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < 4:
        raise spice.SimulationError("need at least four counted REF edges with their errors")
    if set(nodes) != set(capacitances) or not nodes:
        raise spice.SimulationError("every filter node needs its capacitance")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors)) and np.all(np.diff(times) > 0)):
        raise spice.SimulationError("REF edges must rise and errors be finite")
    at = times - period / 2
    if at[0] - SAMPLE_WINDOW / 2 < t[0] or times[-1] > t[-1]:
        raise spice.SimulationError("the waveforms do not cover the counted cycles")
    if np.ptp(errors[:-1]) < LEAST_SPREAD:
        raise spice.SimulationError(f"errors spread over {np.ptp(errors[:-1]) * 1e12:.1f} ps, too little to "
                                    "judge the pump's sign")
    charge = sum(capacitances[name] * window_mean(t, nodes[name], at) for name in nodes)
    per_cycle = np.diff(charge)
    slope, intercept = np.polyfit(errors[:-1], per_cycle, 1)
    correlation = float(np.corrcoef(errors[:-1], per_cycle)[0, 1])
    return float(slope), float(-intercept / slope), correlation


def block_power(waves, corner, start):
    """Mean supply power of each block from start to the end of the run, in mW."""
    t = waves["time"]
    keep = t >= start
    power = {}
    for port, domain in SUPPLIES:
        current = -waves[f"i(v{port.lower()})"][keep]
        mean = np.trapezoid(current, t[keep]) / (t[keep][-1] - t[keep][0])
        power[port] = 1e3 * corner[domain] * mean
    return power


# settling of the start

def settle_time(t, v, tolerance, final, until=None):
    """Time after which v stays within tolerance of final, up to until (the end by default)."""
    t = phase._increasing("time", t, 2)
    v = phase._series("waveform", v, 2)
    if t.size != v.size:
        raise ValueError("time and waveform differ in length")
    if not (math.isfinite(tolerance) and tolerance > 0 and math.isfinite(final)):
        raise ValueError("the tolerance must be positive and the final value finite")
    keep = t <= (t[-1] if until is None else until)
    outside = np.nonzero(np.abs(v[keep] - final) > tolerance)[0]
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last + 1 >= keep.sum():
        return float(t[keep][-1])
    return float(t[last + 1])


def frequency_series(vco, fb):
    """Mean tank frequency over each FB frame, at the frame's end."""
    return fb[1:], phase.cycle_counts(fb, vco) / np.diff(fb)


def amplitude_series(t, tank, fb):
    """Largest differential tank swing between consecutive FB edges, at the later edge."""
    values = []
    for start, stop in zip(fb[:-1], fb[1:]):
        keep = (t >= start) & (t < stop)
        if keep.sum() < 2:
            raise ValueError("too few points in an FB frame")
        values.append(0.5 * np.ptp(tank[keep]))
    return fb[1:], np.asarray(values)


def start_settle(waves, corner, release):
    """Time from the supplies' ramp until the slow nodes, the tank's frequency and amplitude have settled,
    with the time of each. The bias nodes are judged against the last reference cycle of the run, which
    the loop does not move. VMID, the taps and the tank are judged up to the release, against their
    last reference cycle or the tank's last two frames before it."""
    t = waves["time"]
    if not t[0] + PERIOD < release < t[-1]:
        raise ValueError("the release lies outside the run")
    found = {}
    for name, tolerance in SLOW.items():
        if name not in waves:
            raise spice.SimulationError(f"{name} was not saved in the transistor run")
        end = release if name in HELD else t[-1]
        final = cycle_mean(t, waves[name], end - PERIOD, end)
        found[name] = settle_time(t, waves[name], tolerance, final, until=end)

    ref, fb, vco = loop_edges(waves, corner)
    fb = fb[(fb > vco[0]) & (fb <= release)]
    if fb.size < 4:
        raise ValueError("too few FB edges before the release")
    times, frequency = frequency_series(vco, fb)
    final = float(np.mean(frequency[-2:]))
    found["frequency"] = settle_time(times, frequency, FREQUENCY_TOLERANCE, final)
    tank = waves["v(xdut.tankp)"] - waves["v(xdut.tankn)"]
    times, amplitude = amplitude_series(t, tank, fb)
    final = float(np.mean(amplitude[-2:]))
    found["amplitude"] = settle_time(times, amplitude, AMPLITUDE_TOLERANCE * final, final)
    return max(found.values()), found


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "place":
        sys.exit(place(sys.argv[2]))
    if len(sys.argv) == 3 and sys.argv[1] == "cpu":
        sys.exit(ngspice_seconds(sys.argv[2]))
    print("usage: wholedeck.py place|cpu FOLDER", file=sys.stderr)
    sys.exit(2)
