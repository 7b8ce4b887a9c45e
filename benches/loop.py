"""Closed loop on transistors at one corner, beside the behavioural loop (bench loop)."""

import json
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
import phase  # noqa: E402
import ring  # noqa: E402
import step  # noqa: E402
from presets import bits, preset_band, pump_code, pump_current, read_state  # noqa: E402
from model import settle  # noqa: E402

BLOCKS = ["refbuf", "pfd", "cp", "lf", "vco", "prescaler", "pcount", "scount",
          "cml2cmos", "div4", "bias", "drv"]
F_REF = 400e6
N = 31
SWALLOW = 1
STOP = 300e-9
MAX_STEP = 1.6e-12
WINDOW = 20
JOBS = 2
CYCLES = 12

# block supplies of the top level, as (port, domain)
SUPPLIES = [
    ("VDD33_VCO", "vdd33"), ("VDD33_PS", "vdd33"), ("VDD33_PC", "vdd33"), ("VDD33_SC", "vdd33"),
    ("VDD33_C2C", "vdd33"), ("VDD33_DRV", "vdd33"), ("VDD33_BIAS", "vdd33"), ("VDD33_CP", "vdd33"),
    ("VDD_VCO", "vdd"), ("VDD_PS", "vdd"), ("VDD_SC", "vdd"), ("VDD_C2C", "vdd"), ("VDD_REF", "vdd"),
    ("VDD_PFD", "vdd"), ("VDD_CP", "vdd"), ("VDD_D4R", "vdd"), ("VDD_D4F", "vdd"), ("VDD_BIAS", "vdd"),
]


# Where the ramped start below fails, the deck starts from its operating point instead. The default
# sparse solver loses its pivots on this deck, and KLU with a 100 Mohm shunt on every node converges
# for some revisions of the blocks and corners only, so a run that fails its operating point is
# repeated with the next set.
OPTIONS = [
    "klu rshunt=1e8 gmin=1e-10 itl1=1000 srcsteps=100",
    "klu rshunt=1e9 gmin=1e-11 itl1=500",
    "klu",
]
OP_FAILED = re.compile(r"operating point could not|transient op failed|gmin stepping failed|source stepping failed", re.I)

# Where no option set converges, the operating point is tried once more from a seed, the same deck
# with self-heating off in every HBT, whose node voltages become nodesets of the real deck. The
# electrothermal iterations from zero fail on the prescaler's balanced ring at some codes, and from
# the seed they converge. The seed only guides the solver.
HBT = re.compile(r"^(\s*x\S+(?:\s+\S+){4}\s+npn13g2\b[^$\n]*?)[ \t]*(\$[^\n]*)?$", re.I | re.M)
seeds = {}

# the varactor's coupled nodes are held this far apart in the operating point, which kicks the tank
# when they are released (the coil shorts the tank at dc)
KICK = 0.15
CORE = ("xbias", "xcp", "xlf", "xvco", "xcoil")

# The deck starts from zero. Every supply and code ramps up over RAMP with uic, and PRESET holds VCP
# at VMID, as the sequencer does, until the bias block, the VCO's taps and the feedback path have
# settled at SETTLE (VBN settles about 70 ns after the ramp). A start from the operating point leaves
# the coupled nodes of refbuf and cml2cmos to drift through the cycles instead. A probe run held to
# its end gives the FB edges, and the reference is then moved so that the first FB edge after the
# release lands a target after its REF edge. PRESET is released LAG after the FB edge before that
# one, once the PFD has reset.
RAMP = 1e-9
SETTLE = 75e-9
LAG = 0.5e-9
EDGE = 50e-12


def frame(corner, cells, codes, ref_delay, top, ramp=False, release=None, delay_step=None):
    """Deck lines shared by every run: models, blocks, supplies, codes, reference and loads.
    With release, PRESET is held high from the start and falls at that time."""
    vdd, vdd33 = corner["vdd"], corner["vdd33"]
    coil = (spice.ROOT / "ip" / "coil.spice").read_text()
    band, icp, ptrim = bits(codes["band"], 4), bits(codes["icp"], 4), bits(codes["ptrim"], 3)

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
        if node == "PRESET" and release is not None:
            source = f"pwl(0 0 {RAMP:.3e} {vdd} {release:.6e} {vdd} {release + EDGE:.6e} 0)"
        lines.append(f"vc{node.lower()} {node} 0 {source}")

    # reference from 50 ohm, held at its minimum until ref_delay, where refbuf was warmed up
    lines.append(f"vref refsrc 0 sin(0 0.4 {F_REF:g} {ref_delay:.6e} 0 {settle.REF_PHASE})")
    if delay_step is None:
        lines.append("rref refsrc REFIN 50")
    else:
        # a second sine in series delays the reference by the step from its time on
        at, size = delay_step
        lines += [step.source(ref_delay, at, size, F_REF, settle.REF_PHASE), "rref refstep REFIN 50"]

    # loads: 100 ohm differential with pad capacitance, logic inputs on the divided clocks
    lines += [
        "rload CKOUTP CKOUTN 100",
        "cpadp CKOUTP 0 150f",
        "cpadn CKOUTN 0 150f",
        "cl100 CLK100 0 5f",
        "clq0 FBQ0 0 5f",
        "clq1 FBQ1 0 5f",
    ]

    ports = ("REFIN CKOUTP CKOUTN S B0 B1 B2 B3 VCO_EN I0 I1 I2 I3 PT0 PT1 PT2 PRESET CLK100 FBQ0 FBQ1 "
             + " ".join(port for port, _ in SUPPLIES) + " 0")
    lines.append(f"xdut {ports} clockgen")
    return lines


def top_level():
    return (spice.ROOT / "ip" / "clockgen.spice").read_text()


def core_level(vdd):
    """The top level with only the analog core, and the PFD outputs held at their cleared levels."""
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
    """Operating point of bias, pump, filter, VCO and coil with the tuning nodes at the preset."""
    lines = frame(corner, cells, codes, 1.0, core_level(corner["vdd"]))
    lines += [f".ic v(xdut.vcp)={vtune:.4f} v(xdut.vtune)={vtune:.4f}", f".options method=trap {OPTIONS[0]}",
              ".control", "op", "wrnodev core.txt", ".endc", ".end"]
    path = spice.folder(name)
    spice.run("\n".join(lines) + "\n", path)
    return read_state(path / "core.txt")


def presets(corner, vtune, ref_bias, fb_high, core):
    """Tuning nodes at the preset, refbuf's warmed input bias, both PFD flip-flops cleared, and the
    varactor's coupled nodes held apart, which kicks the tank when they are released."""
    for node in ("xdut.xvco.vp", "xdut.xvco.vn"):
        if node not in core:
            raise spice.SimulationError(f"{node} missing from the analog core's operating point")
    held = {"xdut.vcp": vtune, "xdut.vtune": vtune, "xdut.xrefbuf.a": ref_bias}
    held["xdut.xvco.vp"] = core["xdut.xvco.vp"] + KICK
    held["xdut.xvco.vn"] = core["xdut.xvco.vn"] - KICK
    for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", settle.pfd_reset(corner["vdd"], fb_high, "xdut.xpfd")):
        held[node] = float(value)
    return held


def deck(corner, cells, codes, held, ref_delay, stop, max_step, save, options=0, delay_step=None, seed=None):
    """The whole transistor deck, started from its operating point with the presets held."""
    lines = frame(corner, cells, codes, ref_delay, top_level(), delay_step=delay_step)
    return finish(lines, held, OPTIONS[options], transient(stop, max_step), save, seed)


def cooled(cells):
    """The blocks with self-heating off in every HBT, for the seed run only."""
    return HBT.sub(lambda match: match.group(1) + " selft=0" + (" " + match.group(2) if match.group(2) else ""),
                   cells)


def seed_point(corner, cells, codes, held, ref_delay, name):
    """Node voltages of the deck's operating point with self-heating off, as nodesets for the real deck."""
    lines = frame(corner, cooled(cells), codes, ref_delay, top_level())
    text = finish(lines, held, OPTIONS[0], "tran 1p 2p 0 1p", ["v(xdut.vtune)"])
    text = text.replace("wrdata loop.txt v(xdut.vtune)", "wrnodev seed.txt")
    path = spice.folder(name)
    try:
        spice.run(text, path, minutes=20)
    except spice.SimulationError as error:
        raise OperatingPointError(f"{error}: no operating point of the seed deck") from None
    state = read_state(path / "seed.txt")
    return {node: value for node, value in state.items()
            if node.startswith("xdut.") and not node.endswith(".t") and node not in held}


def transient(stop, max_step):
    # run half a step past the planned end, because ngspice fails on the sliver of a step that is
    # left where its time grid lands on the stop time
    return f"tran 1p {stop + max_step / 2:.6e} 0 {max_step:.6e}"


def finish(lines, held, options, tran, save, seed=None):
    """Held nodes, nodesets, solver options and the transient that writes the saved waveforms."""
    lines = lines + [f".ic v({node})={value:.9g}" for node, value in held.items()]
    lines += [f".nodeset v({node})={value:.9g}" for node, value in (seed or {}).items()]
    lines += [
        f".options method=trap {options}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        tran,
        f"wrdata loop.txt {' '.join(save)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramped_deck(corner, cells, codes, core, ref_delay, release, stop, max_step, save, delay_step=None):
    """The whole transistor deck from zero with PRESET held until release, and the filter's own
    nodes and VMID at the core's VMID, which PRESET ties them to."""
    if "xdut.vmid" not in core:
        raise spice.SimulationError("xdut.vmid missing from the analog core's operating point")
    vmid = core["xdut.vmid"]
    lines = frame(corner, cells, codes, ref_delay, top_level(), ramp=True, release=release, delay_step=delay_step)
    held = {node: vmid for node in core if node.startswith("xdut.xlf.") and not node.endswith(".dt")}
    held.update({"xdut.vcp": vmid, "xdut.vtune": vmid, "xdut.vmid": vmid})
    return finish(lines, held, OPTIONS[0], transient(stop, max_step) + " uic", save)


def block_runs(corner):
    """Band, preset VTUNE, local gain, pump code and currents, and PTRIM from the blocks' own runs.

    The VCO's band search is sequential, so the ring's free-running runs and the pump's two runs
    share the second worker."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        preset = pool.submit(preset_band, N * F_REF)
        vbn = ring.unit_tail_vbn(spice.folder("loop_vbn"))
        free = {code: pool.submit(ring.free_running, vbn, code, 2) for code in range(8)}
        band, vtune, kvco, kvco2 = preset.result()
        icp_code = pump_code(kvco)
        currents = {name: pool.submit(pump_current, corner, icp_code, vtune, name) for name in ("up", "down")}
        ptrim = ring.pick_code({code: run.result()[0] for code, run in free.items()})
        up, down = currents["up"].result(), currents["down"].result()
    return {"band": band, "vtune": vtune, "kvco": kvco, "kvco2": kvco2, "icp": icp_code, "ptrim": ptrim,
            "up": up, "down": down}


SAVE = ["v(xdut.refck)", "v(xdut.fbck)", "v(xdut.tankp)", "v(xdut.tankn)", "v(xdut.vtune)", "v(xdut.xlf.n1)",
        "v(xdut.vcp)", "v(ckoutp)", "v(ckoutn)"] + [f"i(v{port.lower()})" for port, _ in SUPPLIES]


class OperatingPointError(spice.SimulationError):
    pass


def transistor_run(corner, cells, codes, held, ref_delay, stop, name, delay_step=None):
    """One run of the whole transistor deck; returns its waveforms. Once a seed was needed, the
    later runs of the same deck start with it."""
    path = spice.folder(name)
    key = (corner["corner"], tuple(sorted(codes.items())))
    attempts = [(0, seeds[key])] if key in seeds else [(options, None) for options in range(len(OPTIONS))] + [None]
    for attempt in attempts:
        if attempt is None:
            seeds[key] = seed_point(corner, cells, codes, held, ref_delay, name + "_seed")
            attempt = (0, seeds[key])
        try:
            return run_to(deck(corner, cells, codes, held, ref_delay, stop, MAX_STEP, SAVE, attempt[0], delay_step,
                               attempt[1]), path, stop, 40)
        except spice.SimulationError as error:
            log = path / "deck.sp.log"
            if not (log.exists() and OP_FAILED.search(log.read_text())):
                raise
            failure = error
    raise OperatingPointError(f"{failure}: no operating point with any option set or from the seed")


# ngspice can still fail on the last step before its stop time ("Timestep too small" at that time),
# after it has written every point, so such a run counts where its waveform reaches the planned end.
LAST_STEP = re.compile(rf"timestep too small; time = ({spice.NUMBER})", re.I)


def failed_at_end(log, end):
    """Whether every time-step failure in an ngspice log lies at or past the planned end."""
    times = [float(value) for value in LAST_STEP.findall(log)]
    return bool(times) and min(times) >= end


def run_to(text, path, end, minutes):
    """Run a transistor deck whose waveforms must reach end, and return them."""
    try:
        spice.run(text, path, minutes=minutes)
    except spice.SimulationError:
        log = path / "deck.sp.log"
        if not (log.exists() and failed_at_end(log.read_text(), end)):
            raise
    waves = waveforms(path)
    if waves["time"][-1] < end:
        raise spice.SimulationError(f"{path}: the waveform ends at {waves['time'][-1]:.6e} s, before {end:.6e} s")
    return waves


def waveforms(path):
    """The saved waveforms of a run. ngspice can write the last time point twice, so a repeated
    time is dropped."""
    waves = spice.table(path / "loop.txt")
    keep = np.concatenate([[True], np.diff(waves["time"]) > 0])
    return {name: values[keep] for name, values in waves.items()}


def ramped_loop(corner, cells, codes, vtune, core, cycles, target=50e-12):
    """The cycles from a start at zero, counted from the first valid FB edge after the PRESET release.
    The tuning nodes start at VMID, where PRESET holds them, and not at vtune."""
    period = 1 / F_REF

    # probe held to its end, for the FB edges around the release
    path = spice.folder("loop_transistor_held")
    probe = ["v(xdut.refck)", "v(xdut.fbck)", "v(xdut.tankp)", "v(xdut.tankn)"]
    stop = SETTLE + 3.2 * period
    waves = run_to(ramped_deck(corner, cells, codes, core, 0.0, stop + period, stop, MAX_STEP, probe), path, stop, 60)
    times, errors, _, first = start_error(waves, corner, SETTLE)
    if times.size < 2:
        raise spice.SimulationError("the held probe gave no FB edge after its first valid one")
    release = first + LAG
    ref_delay = (errors[1] - target) % period
    at = step.placed(ref_delay, times[1] + errors[1] - target, F_REF)

    path = spice.folder("loop_transistor")
    end = release + (cycles + 1.5) * period
    waves = run_to(ramped_deck(corner, cells, codes, core, ref_delay, release, end, MAX_STEP, SAVE, (at, step.SIZE)),
                   path, end, 90)
    times, errors, counts, _ = start_error(waves, corner, release)
    return waves, times, errors, counts, at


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


def cycle_mean(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise spice.SimulationError("too few points in a reference cycle")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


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


def behavioural(waves, times, first, values, folder):
    """Behavioural loop from the transistor run's filter state just ahead of its first valid pair of
    edges, driven by the transistor run's own REF edges, which carry the step."""
    from model import loop as model

    # refbuf is outside the loop and its edges still drift after the start, so the model takes
    # them as they reach the PFD rather than the source's timing
    origin = min(times[0], first) - step.LEAD
    params = dict(values, f_ref=F_REF, n=N, ref=list(times - origin), fb=first - origin,
                  stop=times[-1] - origin + 0.3e-9, **step.state(waves, origin))
    result = model.step_run(params, folder)
    return result["time"] + origin, result["error"]


def start_error(waves, corner, after=0.0):
    """Edges of a transistor run from its first valid FB edge after the given time on, with the error there."""
    ref, fb, vco = loop_edges(waves, corner)
    index, fb, counts = first_valid(fb[fb > after], vco)
    if index is None:
        raise spice.SimulationError("the transistor loop never gave a count of N")
    times, errors = phase.phase_error(ref, fb[index:])
    return times, errors, counts[index:], fb[index]


def transistor_loop(corner, cells, codes, vtune, target=50e-12, cycles=10, tries=4):
    """Ten reference cycles of the whole transistor deck from a small phase error, from the ramped
    start, or where that fails, from the operating point.

    For the operating point, refbuf is warmed up alone first, so that its edges are steady from the
    first cycle. Short runs up to the first valid FB edge then move the reference's start until that
    edge lands target after its REF edge, and the last one is repeated long enough for the cycles."""
    period = 1 / F_REF
    core = core_point(corner, cells, codes, vtune, "loop_transistor_core")
    try:
        waves, times, errors, counts, at = ramped_loop(corner, cells, codes, vtune, core, cycles, target)
        return waves, times, errors, counts, True, at
    except spice.SimulationError as error:
        print(f"ramped start failed, the deck starts from its operating point: {error}", file=sys.stderr)

    ref_bias, _ = settle.warm_up({"f_ref": F_REF, "max_step": MAX_STEP}, spice.folder("loop_refbuf_warm"))
    # the probe holds three FB edges, because the first frame after the start may miscount
    ref_delay, stop, fb_high = 0.0, 6e-9 + period, None
    for attempt in range(tries):
        held = presets(corner, vtune, ref_bias, bool(fb_high), core)
        waves = transistor_run(corner, cells, codes, held, ref_delay, stop, f"loop_transistor_probe{attempt}")
        starts_high = bool(waves["v(xdut.fbck)"][0] > corner["vdd"] / 2)
        try:
            times, errors, _, first = start_error(waves, corner)
        except spice.SimulationError:
            # a flip-flop cleared against its clock's level sets at the first step and pumps VTUNE away
            if fb_high == starts_high:
                raise
            fb_high = starts_high
            continue
        stop = first + 0.6e-9
        if fb_high == starts_high and abs(errors[0] - target) < 15e-12:
            break
        fb_high = starts_high
        ref_delay = (ref_delay + errors[0] - target) % period
    held = presets(corner, vtune, ref_bias, bool(fb_high), core)
    at = step.placed(ref_delay, first - target, F_REF)
    waves = transistor_run(corner, cells, codes, held, ref_delay, first + (cycles + 0.5) * period, "loop_transistor",
                           (at, step.SIZE))
    times, errors, counts, _ = start_error(waves, corner)
    return waves, times, errors, counts, False, at


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    start_clock = time.time()
    corner = spice.corner()
    cells = spice.cells(BLOCKS)
    target = N * F_REF
    period = 1 / F_REF

    # codes and preset from block runs at this corner
    blocks = block_runs(corner)
    band, vtune, kvco, kvco2 = blocks["band"], blocks["vtune"], blocks["kvco"], blocks["kvco2"]
    icp_code, ptrim, up, down = blocks["icp"], blocks["ptrim"], blocks["up"], blocks["down"]
    codes = {"band": band, "icp": icp_code, "ptrim": ptrim}

    # the model's own block runs go beside the transistor run, one process each
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_runs = pool.submit(step.model_values, corner, band, vtune, icp_code, up, down, F_REF)

        # twelve cycles on transistors, started in lock with a small error, with the reference's step
        waves, times, errors, counts, ramped, at = transistor_loop(corner, cells, codes, vtune, cycles=CYCLES)
        values, pump_offset = model_runs.result()
    start = float(errors[0])
    count_ok = int(np.all(counts == N) and counts.size >= 10)
    # fb lagging ref must pump charge up with a positive gain: compare the integrating capacitor's
    # mean over the first and the last reference cycle with the mean error between. VTUNE's own
    # cycle mean also carries the proportional path's kick, which follows each cycle's error.
    integral = waves["v(xdut.xlf.n1)"]
    first_mean = cycle_mean(waves["time"], integral, times[0], times[1])
    last_mean = cycle_mean(waves["time"], integral, times[-2], times[-1])
    right_sign = int(np.sign(last_mean - first_mean) == np.sign(errors.mean()) * np.sign(kvco))
    power = block_power(waves, corner, waves["time"][-1] - 5 * period)

    # settling run, transistor front end with behavioural oscillator and dividers
    from model import settle
    settled = settle.run({
        "f_ref": F_REF, "n": N, "kvco": kvco, "kvco2": kvco2, "f0": target, "v0": vtune, "icp_code": icp_code,
        "vtune": vtune, "error": start, "stop": STOP,
    }, spice.folder("loop_settling"))
    tail = settled["error"][-WINDOW:]

    # behavioural loop from the transistor run's state, with the same step
    first = times[0] + errors[0]
    model_times, model_errors = behavioural(waves, times, first, values, spice.folder("loop_model"))
    agreement = step.agreement_pct((times, errors), (model_times, model_errors), at, step.SIZE, period)
    before = (times < at) & (times <= model_times[-1])
    start_gap = np.max(np.abs(errors[before] - np.interp(times[before], model_times, model_errors)))
    ref_drift, fb_drift = step.start_drifts(times, errors, loop_edges(waves, corner)[2], step.SIZE, period)
    is_locked = int(settled["locked"] and count_ok and right_sign)

    path = spice.folder("loop")
    for name, t, e in (("transistor", times, errors), ("model", model_times, model_errors),
                       ("settling", settled["time"], settled["error"])):
        np.savetxt(path / f"{name}.csv", np.column_stack([t, e]), delimiter=",", header="time_s,error_s",
                   comments="")
    (path / "model.json").write_text(json.dumps(dict(values, step_at=at, step=step.SIZE), indent=1) + "\n")

    print("figures from the schematic netlist of every block, no layout")
    print(f"band = {band}")
    print(f"icp_code = {icp_code}")
    print(f"ptrim = {ptrim}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_up_ua = {up * 1e6:.1f}")
    print(f"icp_down_ua = {down * 1e6:.1f}")
    if ramped:
        print(f"run loop_transistor: every block as transistors, started from zero, {CYCLES} reference cycles from "
              f"the first valid FB edge after PRESET, held for {SETTLE * 1e9:.0f} ns and more, is released")
    else:
        print(f"run loop_transistor: every block as transistors, {CYCLES} reference cycles from a small error")
    print(f"transistor_ramped_start = {int(ramped)}")
    print(f"transistor_start_error_ps = {start * 1e12:.2f}")
    print(f"transistor_end_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"transistor_cycles = {counts.size}")
    print(f"transistor_count_ok = {count_ok}")
    print(f"transistor_right_sign = {right_sign}")
    print("run loop_settling: transistor front end, behavioural oscillator and dividers, 300 ns")
    print(f"settling_locked = {int(settled['locked'])}")
    print(f"settling_final_error_ps = {tail.mean() * 1e12:.2f}")
    print(f"settling_error_spread_ps = {np.ptp(tail) * 1e12:.2f}")
    print(f"locked = {is_locked}")
    for port, _ in SUPPLIES:
        print(f"power_{port.lower()}_mw = {power[port]:.3f}")
    print(f"power_mw = {sum(power.values()):.2f}")
    print(f"run loop_model: behavioural loop from loop_transistor's state, reference delayed {step.SIZE * 1e12:.0f} ps "
          f"at {at * 1e9:.3f} ns in both")
    print(f"model_vco_ghz = {values['f0'] / 1e9:.5f}")
    print(f"model_kvco_mhz_per_v = {values['kvco'] / 1e6:.1f}")
    print(f"model_reset_ps = {values['reset'] * 1e12:.1f}")
    print(f"model_pump_offset_ps = {pump_offset * 1e12:.2f}")
    print(f"model_vcp_load_ff = {values['pump_load'] * 1e15:.1f}")
    print(f"model_vtune_load_ff = {values['load'] * 1e15:.1f}")
    print(f"model_path_delay_ps = {values['path_delay'] * 1e12:.0f}")
    print(f"model_gap_before_step_ps = {start_gap * 1e12:.2f}")
    print(f"refck_drift_ps = {ref_drift * 1e12:.2f}")
    print(f"fb_delay_drift_ps = {fb_drift * 1e12:.2f}")
    print(f"agreement_pct = {agreement:.2f}")
    print(f"bench_cpu_s = {cpu_seconds():.0f}")
    print(f"bench_wall_s = {time.time() - start_clock:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
