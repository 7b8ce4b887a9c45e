"""Closed loop on transistors at one corner, beside the behavioural loop (bench loop)."""

import math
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

# block supplies of the top level, as (port, domain)
SUPPLIES = [
    ("VDD33_VCO", "vdd33"), ("VDD33_PS", "vdd33"), ("VDD33_PC", "vdd33"), ("VDD33_SC", "vdd33"),
    ("VDD33_C2C", "vdd33"), ("VDD33_DRV", "vdd33"), ("VDD33_BIAS", "vdd33"), ("VDD33_CP", "vdd33"),
    ("VDD_VCO", "vdd"), ("VDD_PS", "vdd"), ("VDD_SC", "vdd"), ("VDD_C2C", "vdd"), ("VDD_REF", "vdd"),
    ("VDD_PFD", "vdd"), ("VDD_CP", "vdd"), ("VDD_D4R", "vdd"), ("VDD_D4F", "vdd"), ("VDD_BIAS", "vdd"),
]


# The default sparse solver loses its pivots on this deck and the operating point fails. KLU with
# a 100 Mohm shunt on every node converges at tt, but not for every revision of the blocks, so a run
# that fails its operating point is repeated with the next set.
OPTIONS = [
    "klu rshunt=1e8 gmin=1e-10 itl1=1000 srcsteps=100",
    "klu rshunt=1e9 gmin=1e-11 itl1=500",
    "klu",
]
OP_FAILED = re.compile(r"operating point could not|transient op failed|gmin stepping failed|source stepping failed", re.I)

# the varactor's coupled nodes are held this far apart in the operating point, which kicks the tank
# when they are released (the coil shorts the tank at dc)
KICK = 0.15
CORE = ("xbias", "xcp", "xlf", "xvco", "xcoil")

# Where no option set finds the operating point, the deck starts from zero instead: every supply
# and code ramps up over RAMP with uic, the filter starts at the preset and the reference runs from
# zero time, and the cycles are counted from the first valid FB edge after SETTLE, by which time the
# bias block has settled and the loop has pulled in.
RAMP = 1e-9
SETTLE = 60e-9


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def frame(corner, cells, codes, ref_delay, top, ramp=False):
    """Deck lines shared by every run: models, blocks, supplies, codes, reference and loads."""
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
        lines.append(f"vc{node.lower()} {node} 0 {level(vdd * value)}")

    # reference from 50 ohm, held at its minimum until ref_delay, where refbuf was warmed up
    lines.append(f"vref refsrc 0 sin(0 0.4 {F_REF:g} {ref_delay:.6e} 0 {settle.REF_PHASE})")
    lines.append("rref refsrc REFIN 50")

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


def node_voltages(text):
    """Node voltages from the .ic lines that ngspice's wrnodev writes."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.match(r"^\.ic v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", line, re.I)
        if not match:
            raise ValueError(f"not a node voltage: {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"{match.group(1)} is not finite")
        found[match.group(1).lower()] = value
    if not found:
        raise ValueError("no node voltages")
    return found


def read_state(path):
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: no node voltages written")
    try:
        return node_voltages(path.read_text())
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None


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


def deck(corner, cells, codes, held, ref_delay, stop, max_step, save, options=0):
    """The whole transistor deck, started from its operating point with the presets held."""
    lines = frame(corner, cells, codes, ref_delay, top_level())
    return finish(lines, held, OPTIONS[options], f"tran 1p {stop:.6e} 0 {max_step:.6e}", save)


def finish(lines, held, options, tran, save):
    """Held nodes, solver options and the transient that writes the saved waveforms."""
    lines = lines + [f".ic v({node})={value:.9g}" for node, value in held.items()]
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


def ramped_deck(corner, cells, codes, vtune, core, stop, max_step, save):
    """The whole transistor deck from zero, with the filter's own nodes at the preset."""
    lines = frame(corner, cells, codes, 0.0, top_level(), ramp=True)
    held = {node: vtune for node in core if node.startswith("xdut.xlf.") and not node.endswith(".dt")}
    held.update({"xdut.vcp": vtune, "xdut.vtune": vtune})
    return finish(lines, held, OPTIONS[0], f"tran 1p {stop:.6e} 0 {max_step:.6e} uic", save)


def preset_band(target):
    """Band nearest the target at VMID by the sequencer's binary search and a neighbour count,
    then VTUNE for the target and the local gain from three points of that band."""
    import vco

    mid = 0.575
    found = {}

    def at_mid(band):
        if band not in found:
            found[band] = vco.measure(band, [mid], name=f"loop_vco_band{band}")[0][0] * 1e9
        return found[band]

    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if at_mid(trial) <= target:
            band = trial
    if band < 15:
        at_mid(band + 1)
    band = min(found, key=lambda b: abs(found[b] - target))

    points = [mid - 0.125, mid, mid + 0.125]
    freqs = np.array(vco.measure(band, points, name="loop_vco_curve")[0]) * 1e9
    slope = np.polyfit(points, freqs, 2)
    roots = [r.real for r in np.roots(slope - np.array([0, 0, target]))
             if abs(r.imag) < 1e-9 and 0.2 < r.real < 0.95]
    if not roots:
        raise spice.SimulationError(f"band {band} cannot reach {target / 1e9:.3f} GHz in the window")
    vtune = min(roots, key=lambda r: abs(r - mid))
    kvco = float(np.polyval(np.polyder(slope), vtune))
    return band, float(vtune), kvco, float(slope[0])


def pump_code(kvco, icp_nominal=400e-6, kvco_nominal=450e6):
    """ICP code that holds Icp times Kvco at its nominal product."""
    wanted = icp_nominal * kvco_nominal / kvco
    code = round(15 * (wanted / icp_nominal - 0.5))
    return int(min(15, max(0, code)))


def pump_current(corner, code, vout, direction):
    """Up or down current of the pump, fed from the bias block, with OUT held at vout."""
    vdd, vdd33 = corner["vdd"], corner["vdd33"]
    icp = bits(code, 4)
    up, down = (1, 0) if direction == "up" else (0, 1)
    lines = ["* pump current", spice.header(), spice.cells(["cp", "bias"]),
             f"vdd33 vdd33 0 {vdd33}", f"vdd vdd 0 {vdd}",
             f"vup UP 0 {vdd * up}", f"vupb UPB 0 {vdd * (1 - up)}",
             f"vdn DN 0 {vdd * down}", f"vdnb DNB 0 {vdd * (1 - down)}",
             "vpre PRESET 0 0", f"vout OUT 0 {vout}"]
    lines += [f"vi{k} I{k} 0 {vdd * b}" for k, b in enumerate(icp)]
    lines += ["xbias VBN IBCP VMID VBVAR vdd33 vdd 0 bias",
              "xcp UP UPB DN DNB I0 I1 I2 I3 PRESET VMID IBCP OUT vdd33 vdd 0 cp",
              ".control", "op", "let iout = i(vout)", 'echo "iout = $&iout"', ".endc", ".end", ""]
    log = spice.run("\n".join(lines), spice.folder(f"loop_pump_{direction}"))
    return abs(spice.figures(log)["iout"])


def block_runs(corner):
    """Band, preset VTUNE, local gain, pump code and currents, and PTRIM from the blocks' own runs.

    The VCO's band search is sequential, so the ring's free-running runs and the pump's two runs
    share the second worker."""
    import prescaler

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        preset = pool.submit(preset_band, N * F_REF)
        vbn = prescaler.unit_tail_vbn(spice.folder("loop_vbn"))
        free = {code: pool.submit(prescaler.free_running, vbn, code, 2) for code in range(8)}
        band, vtune, kvco, kvco2 = preset.result()
        icp_code = pump_code(kvco)
        currents = {name: pool.submit(pump_current, corner, icp_code, vtune, name) for name in ("up", "down")}
        ptrim = prescaler.pick_code({code: run.result()[0] for code, run in free.items()})
        up, down = currents["up"].result(), currents["down"].result()
    return {"band": band, "vtune": vtune, "kvco": kvco, "kvco2": kvco2, "icp": icp_code, "ptrim": ptrim,
            "up": up, "down": down}


SAVE = ["v(xdut.refck)", "v(xdut.fbck)", "v(xdut.tankp)", "v(xdut.tankn)", "v(xdut.vtune)", "v(xdut.xlf.n1)",
        "v(ckoutp)", "v(ckoutn)"] + [f"i(v{port.lower()})" for port, _ in SUPPLIES]


class OperatingPointError(spice.SimulationError):
    pass


def transistor_run(corner, cells, codes, held, ref_delay, stop, name):
    """One run of the whole transistor deck; returns its waveforms."""
    path = spice.folder(name)
    for options in range(len(OPTIONS)):
        try:
            spice.run(deck(corner, cells, codes, held, ref_delay, stop, MAX_STEP, SAVE, options), path, minutes=40)
            break
        except spice.SimulationError as error:
            log = path / "deck.sp.log"
            if not (log.exists() and OP_FAILED.search(log.read_text())):
                raise
            if options == len(OPTIONS) - 1:
                raise OperatingPointError(f"{error}: no operating point with any option set") from None
    return spice.table(path / "loop.txt")


def ramped_loop(corner, cells, codes, vtune, core, cycles):
    """The cycles from a start at zero, counted from the first valid FB edge after SETTLE."""
    stop = SETTLE + (cycles + 2.5) / F_REF
    path = spice.folder("loop_transistor")
    spice.run(ramped_deck(corner, cells, codes, vtune, core, stop, MAX_STEP, SAVE), path, minutes=90)
    waves = spice.table(path / "loop.txt")
    times, errors, counts, _ = start_error(waves, corner, SETTLE)
    return waves, times, errors, counts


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


# overlap of UP and DN in the behavioural PFD: a DN excess of 6.5% settles it at -14.8 ps
MODEL_OVERLAP = 227e-12


def behavioural(kvco, vtune_start, f_start, icp, start_error, offset, stop, folder):
    """Behavioural loop from the same start, with the front end's static offset as pump mismatch."""
    from model import loop as model

    result = model.run({
        "f_ref": F_REF, "n": N, "kvco": kvco, "f0": f_start, "v0": vtune_start, "vtune": vtune_start,
        "icp": icp, "filter": "lf", "error": start_error, "stop": stop, "mismatch": offset / MODEL_OVERLAP,
    }, folder)
    return result["time"], result["error"]


def start_error(waves, corner, after=0.0):
    """Edges of a transistor run from its first valid FB edge after the given time on, with the error there."""
    ref, fb, vco = loop_edges(waves, corner)
    index, fb, counts = first_valid(fb[fb > after], vco)
    if index is None:
        raise spice.SimulationError("the transistor loop never gave a count of N")
    times, errors = phase.phase_error(ref, fb[index:])
    return times, errors, counts[index:], fb[index]


def transistor_loop(corner, cells, codes, vtune, target=50e-12, cycles=10, tries=4):
    """Ten reference cycles of the whole transistor deck from a small phase error.

    refbuf is warmed up alone first, so that its edges are steady from the first cycle. Short
    runs up to the first valid FB edge then move the reference's start until that edge lands
    target after its REF edge, and the last one is repeated long enough for the cycles. A deck
    without an operating point is run once from zero instead."""
    period = 1 / F_REF
    ref_bias, _ = settle.warm_up({"f_ref": F_REF, "max_step": MAX_STEP}, spice.folder("loop_refbuf_warm"))
    core = core_point(corner, cells, codes, vtune, "loop_transistor_core")
    # the probe holds three FB edges, because the first frame after the start may miscount
    ref_delay, stop, fb_high = 0.0, 6e-9 + period, None
    for attempt in range(tries):
        held = presets(corner, vtune, ref_bias, bool(fb_high), core)
        try:
            waves = transistor_run(corner, cells, codes, held, ref_delay, stop, f"loop_transistor_probe{attempt}")
        except OperatingPointError:
            if attempt:
                raise
            return ramped_loop(corner, cells, codes, vtune, core, cycles) + (True,)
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
    waves = transistor_run(corner, cells, codes, held, ref_delay, first + (cycles + 0.5) * period, "loop_transistor")
    times, errors, counts, _ = start_error(waves, corner)
    return waves, times, errors, counts, False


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

    # ten cycles on transistors, started in lock with a small error
    waves, times, errors, counts, ramped = transistor_loop(corner, cells, codes, vtune)
    vco = loop_edges(waves, corner)[2]
    start = float(errors[0])
    vt = waves["v(xdut.vtune)"]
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

    # behavioural loop from the transistor run's first valid edge
    # the oscillator's frequency in the whole deck, over the first cycle, where the prescaler and
    # driver load it; the block run sees capacitors in their place
    offset = float(tail.mean())
    first_cycle = (vco >= times[0]) & (vco <= times[1])
    f_start = (first_cycle.sum() - 1) / (vco[first_cycle][-1] - vco[first_cycle][0])
    vtune_start = cycle_mean(waves["time"], vt, times[0], times[1])
    model_times, model_errors = behavioural(kvco, vtune_start, f_start, (up + down) / 2, start, offset,
                                            times[-1] - times[0] + 3 * period, spice.folder("loop_model"))
    agreement = phase.agreement_pct(times - times[0], errors, model_times - model_times[0], model_errors, start)
    is_locked = int(settled["locked"] and count_ok and right_sign)

    path = spice.folder("loop")
    for name, t, e in (("transistor", times, errors), ("model", model_times, model_errors),
                       ("settling", settled["time"], settled["error"])):
        np.savetxt(path / f"{name}.csv", np.column_stack([t, e]), delimiter=",", header="time_s,error_s",
                   comments="")

    print("figures from the schematic netlist of every block, no layout")
    print(f"band = {band}")
    print(f"icp_code = {icp_code}")
    print(f"ptrim = {ptrim}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_up_ua = {up * 1e6:.1f}")
    print(f"icp_down_ua = {down * 1e6:.1f}")
    if ramped:
        print(f"run loop_transistor: every block as transistors, started from zero, ten reference cycles from "
              f"the first valid FB edge after {SETTLE * 1e9:.0f} ns")
    else:
        print("run loop_transistor: every block as transistors, ten reference cycles from a small error")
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
    print("run loop_model: behavioural loop against loop_transistor")
    print(f"model_mismatch_pct = {100 * offset / MODEL_OVERLAP:.2f}")
    print(f"model_start_ghz = {f_start / 1e9:.4f}")
    print(f"agreement_pct = {agreement:.2f}")
    print(f"bench_cpu_s = {cpu_seconds():.0f}")
    print(f"bench_wall_s = {time.time() - start_clock:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
