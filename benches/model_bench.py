#!/usr/bin/env python3
"""Model bench: loop margin and crossover across the tuning window, the phase noise budget, and the cold start."""

import math
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import edge_noise  # noqa: E402
import feedback_path  # noqa: E402
import oscillator  # noqa: E402
import presets  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402
from model import coldstart, noise, transfer  # noqa: E402

sys.path.append(str(spice.ROOT / "tools"))
import isf  # noqa: E402

F_REF = 400e6
OUTPUT_RANGE = (11.90e9, 12.50e9)
TARGET = 12.4e9
WINDOW = oscillator.WINDOW
PUMP_POINTS = presets.PUMP_POINTS
BANDS = 16

# the PFD samples once a reference period, which the loop takes as half a period of delay
SAMPLING = 0.5 / F_REF

# The vco deck's first two attempts differ only in the seed, a nodeset that leaves the operating point where
# it is. Each deck starts with whichever of the two last completed a point at this corner, because at fast
# every unseeded operating point fails after about 2 CPU s a point, and at tt a seeded one can fail too.
ATTEMPT_ORDER = tuple(range(len(oscillator.ATTEMPTS)))
SEEDED_ORDER = (1, 0) + ATTEMPT_ORDER[2:]
SWAPPABLE = tuple(oscillator.ATTEMPTS[:2]) == ((False, ""), (True, ""))

# KLU finds the filter deck's operating point where the default solver does not, but each of these sets
# meets a singular matrix at some corner and VTUNE. One failed op in a deck of several failed every later
# one, so each point runs in its own deck and moves on to the next set when it fails.
SEED_OPTIONS = ("klu", "klu rshunt=1e8 gmin=1e-10 itl1=1000 srcsteps=100", "klu rshunt=1e9 gmin=1e-11 itl1=500")
# a state whose VMID is this far from its nominal has the bandgap off
MID_TOLERANCE = 0.1

BANDWIDTH = (6e6, 10e6)
GRID = "dec 20 1k 20g"

# vco kicks: spaced over 10.6 cycles so that the tank's amplitude settles between them
KICKS = 20
SPACING = 10.618
SETTLE_CYCLES = 5
KICK_START = 2.5e-9
KICK_CHARGE = 3e-15
KICK_WIDTH = 2e-12
STEPS_PER_CYCLE = 200
BIAS_POINTS = 16
SENSE = 1.0

# counts of the sequencer's 256-cycle window at 400 MHz
COUNT_WINDOW = 256 / 100e6
BAND_TARGET = 1024
RING_TARGET = 1041
RING_CODES = 16
SOFT = 1e6

# Divide-by-3 is the narrower static ratio, so its lock at a few points stands in for both lock edges.
# Each side tries the point that the ramp needs, then the prescaler bench's grid end, then the spec window.
GRID_EDGES = (11.1, 13.3)
WINDOW_EDGES = (11.7, 12.7)
RATIOS = (30, 31)
# a code that the logic holds this long was counted in a window, not passed on the way
HELD = 1e-6


def folder(name):
    return spice.folder(f"model/{name}")


def level(bit):
    return spice.corner()["vdd"] if bit else 0.0


class Curves:
    """Tuning points of each band at this corner, measured once each."""

    def __init__(self):
        self.points = {}
        self.lock = threading.Lock()
        self.busy = {band: threading.Lock() for band in range(BANDS)}
        self.first = 0

    def measure(self, band, vtunes):
        with self.busy[band]:
            return self._measure(band, vtunes)

    def _measure(self, band, vtunes):
        with self.lock:
            wanted = [v for v in vtunes if v not in self.points.get(band, {})]
            order = SEEDED_ORDER if self.first == 1 and SWAPPABLE else ATTEMPT_ORDER
        if wanted:
            tag = "_".join(f"{round(v * 1e4)}" for v in wanted)
            freqs, winner = vco_points(band, wanted, f"model/vco_band{band}_{tag}", order)
            with self.lock:
                self.points.setdefault(band, {}).update(zip(wanted, freqs))
                if winner is not None:
                    self.first = winner
        with self.lock:
            return [self.points[band][v] for v in vtunes]

    def curve(self, band):
        known = self.points[band]
        vtunes = sorted(known)
        return np.array(vtunes), np.array([known[v] for v in vtunes])


def vco_points(band, vtunes, name, order):
    """Frequency in Hz at each VTUNE of one band on the vco bench's loaded deck, with its attempts in the
    given order, and the first of attempts 0 and 1 to complete a point, or None."""
    path = spice.folder(name)
    for old in path.glob("point*.txt"):
        old.unlink()

    seed = None
    pending = list(range(len(vtunes)))
    winner = None
    for count, attempt in enumerate(order):
        seeded, options = oscillator.ATTEMPTS[attempt]
        if seeded and seed is None:
            seed = oscillator.operating_point(band, vtunes[pending[0]], path) or {}
        try:
            spice.run(oscillator.deck(band, [vtunes[i] for i in pending], options, pending,
                                      seed if seeded else None), path, name=f"deck{attempt}.sp")
        except spice.SimulationError:
            if count == len(order) - 1:
                raise
        done = [i for i in pending if oscillator.complete(path / f"point{i}.txt")]
        if done and attempt in (0, 1) and winner is None:
            winner = attempt
        pending = [i for i in pending if i not in done]
        if not pending:
            break
    if pending:
        raise spice.SimulationError(f"{path}: no waveform for VTUNE {', '.join(str(vtunes[i]) for i in pending)}")

    freqs = []
    for i in range(len(vtunes)):
        wave = spice.table(path / f"point{i}.txt")
        freqs.append(tuning.frequency(wave["time"], wave[list(wave)[1]]))
    return freqs, winner


def serving_bands(curves, pool):
    """Bands whose curve over the window meets the output range, found by walking out from the middle band."""
    bottom, top = WINDOW[0], WINDOW[-1]

    def reach(band, point):
        return curves.measure(band, [point])[0]

    def lowest():
        band = BANDS // 2
        if reach(band, top) >= OUTPUT_RANGE[0]:
            while band > 0 and reach(band - 1, top) >= OUTPUT_RANGE[0]:
                band -= 1
            return band
        while reach(band, top) < OUTPUT_RANGE[0]:
            if band == BANDS - 1:
                raise spice.SimulationError("no band reaches the bottom of the output range")
            band += 1
        return band

    def highest():
        band = BANDS // 2
        if reach(band, bottom) <= OUTPUT_RANGE[1]:
            while band < BANDS - 1 and reach(band + 1, bottom) <= OUTPUT_RANGE[1]:
                band += 1
            return band
        while reach(band, bottom) > OUTPUT_RANGE[1]:
            if band == 0:
                raise spice.SimulationError("no band reaches the top of the output range")
            band -= 1
        return band

    first, last = pool.submit(lowest), pool.submit(highest)
    first, last = first.result(), last.result()
    if first > last:
        raise spice.SimulationError(f"bands {first} and {last} leave a gap in the output range")
    return list(range(first, last + 1))


def local_gain(vtunes, freqs, at):
    """Local slope in Hz/V at the given VTUNE values, between the sampled points by interpolation."""
    points, slopes = tuning.slopes((vtunes, freqs))
    return np.interp(at, points, slopes)


def interpolate_pump(points, currents, at):
    mean = currents.mean(axis=1)
    fit = np.polyfit(points, mean, len(points) - 1)
    return np.polyval(fit, at)


def filter_circuit(band, code):
    """lf with the pump's output on VCP and the VCO's VTUNE input on VTUNE, and the bias of both."""
    c = spice.corner()
    vdd, vdd33 = c["vdd"], c["vdd33"]
    return "\n".join([spice.header(), spice.cells(["lf", "vco", "cp", "bias"]),
                      (spice.ROOT / "ip" / "coil.spice").read_text(), f"""
vcc vcc 0 {vdd33}
vdd vdd 0 {vdd}
xbias vbn ibcp vmid vbvar vcc vdd 0 bias

* vco with its tail off, for the varactor's load on VTUNE
xcoil tankp tankn vcc 0 coil
xvco tankp tankn vtune b0 b1 b2 b3 en vbn vbvar psp psn drp drn vcc vdd 0 vco
ven en 0 0
""" + "\n".join(f"vb{k} b{k} 0 {level(b)}" for k, b in enumerate(presets.bits(band, 4))) + """
cps1 psp 0 30f
cps2 psn 0 30f
cdr1 drp 0 50f
cdr2 drn 0 50f

xcp up upb dn dnb i0 i1 i2 i3 preset vmid ibcp vcp vcc vdd 0 cp
vpre preset 0 0
""" + "\n".join(f"vi{k} i{k} 0 {level(b)}" for k, b in enumerate(presets.bits(code, 4))) + """

xlf vcp vtune 0 lf

* the inductor sets the dc level of VCP and is open from 1 kHz up
lhold vcp vhold 1e6
iac 0 vcp dc 0 ac 1
"""])


def switch_levels(on):
    """UP and DN, then UPB and DNB, with both switches on or both off."""
    vdd = spice.corner()["vdd"]
    return (vdd, 0.0) if on else (0.0, vdd)


def seed_point(band, code, vtune, on, path):
    """Operating point of the filter deck at one VTUNE with KLU, trying each option set in turn."""
    high, low = switch_levels(on)
    seed = path / "seed.txt"
    for attempt, options in enumerate(SEED_OPTIONS):
        seed.unlink(missing_ok=True)
        lines = [f"* loop filter operating point at {vtune} V, pump {'on' if on else 'off'}",
                 filter_circuit(band, code), f"vhold vhold 0 {vtune}", f"vup up 0 {high}", f"vupb upb 0 {low}",
                 f"vdn dn 0 {high}", f"vdnb dnb 0 {low}", f".options {options}", ".control", "op",
                 "wrnodev seed.txt", ".endc", ".end", ""]
        try:
            spice.run("\n".join(lines), path, name=f"seed{attempt}.sp")
            state = presets.read_state(seed)
        except spice.SimulationError:
            continue
        if abs(state.get("vmid", 0.0) - tuning.MID) < MID_TOLERANCE:
            return state
    raise spice.SimulationError(f"{path}: no operating point at VTUNE {vtune} V with any option set")


def filter_deck(band, code, vtune, on, seed, name):
    """ac and .noise of the filter deck at one VTUNE, from its KLU operating point as a nodeset.

    KLU breaks .noise, so these runs keep the default solver."""
    values = [f"v({node})={value:.9g}" for node, value in seed.items()]
    high, low = switch_levels(on)
    lines = [f"* loop filter at {vtune} V, pump {'on' if on else 'off'}", filter_circuit(band, code),
             f"vhold vhold 0 {vtune}", f"vup up 0 {high}", f"vupb upb 0 {low}", f"vdn dn 0 {high}",
             f"vdnb dnb 0 {low}"] + [
        ".nodeset " + "\n+ ".join(" ".join(values[k:k + 8]) for k in range(0, len(values), 8)),
        ".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii", "option numdgt=9",
        f"ac {GRID}", "let zr = real(v(vtune))", "let zi = imag(v(vtune))", f"wrdata z{name}.txt zr zi",
        f"noise v(vtune) iac {GRID} 1", "setplot noise1", f"write {name}.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def filter_runs(band, code, vtunes, pump_at, pool):
    """Transimpedance at every VTUNE with the pump off, and the pump's noise with both switches on."""
    settings = [(v, False) for v in vtunes] + [(pump_at, True)]
    names = [f"filter{k}" for k in range(len(vtunes))] + ["pump"]
    seeds, path = folder("filter_seed"), folder("filter")

    def one(k):
        vtune, on = settings[k]
        seed = seed_point(band, code, vtune, on, seeds / f"point{k}")
        spice.run(filter_deck(band, code, vtune, on, seed, names[k]), path / names[k])
    list(pool.map(one, range(len(settings))))
    return path


def read_impedance(path):
    table = spice.table(path)
    if set(table) != {"frequency", "zr", "zi"}:
        raise spice.SimulationError(f"{path}: unexpected columns {sorted(table)}")
    return table["frequency"], table["zr"] + 1j * table["zi"]


def tank_deck(band, vtune, title, coil=True):
    """The VCO and bias with VTUNE from 1 kohm, for the kicked run and the noise runs.

    The prescaler and driver are left as their input capacitance here, unlike in the VCO bench,
    because as transistors they make the kicked run about five times longer. The emitter
    followers stand between them and the tank.
    """
    c = spice.corner()
    vdd, vdd33 = c["vdd"], c["vdd33"]
    lines = [title, spice.header(), spice.cells(["vco", "bias"]), (spice.ROOT / "ip" / "coil.spice").read_text()]
    if coil:
        lines.append("xcoil tankp tankn vcc VSS coil")
    lines.append(f"""xvco tankp tankn vtune b0 b1 b2 b3 en vbn vbvar psp psn drp drn vcc vdd VSS vco
vss VSS 0 0
vcc vcc VSS {vdd33}
vdd vdd VSS {vdd}
ven en VSS {vdd}
""" + "\n".join(f"vb{k} b{k} VSS {level(b)}" for k, b in enumerate(presets.bits(band, 4))) + f"""
vset vset VSS {vtune:.4f}
rset vset vtune 1k
ctune vtune VSS 1p
cw1 vtune VSS 20f $ wire

xbias vbn ibcp vmid vbvar vcc vdd VSS bias
* pump input copy, an estimate of its diode-connected mirror
xmcp ibcp ibcp VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.6p as=0.6p pd=4.6u ps=4.6u
cmid vmid VSS 0.5p
cwvbn vbn VSS 150f $ wire

* input capacitance of the prescaler and the driver
cps1 psp VSS 30f
cps2 psn VSS 30f
cdr1 drp VSS 50f
cdr2 drn VSS 50f
cw2 psp VSS 8f $ wire
cw3 psn VSS 8f $ wire
cw4 drp VSS 15f $ wire
cw5 drn VSS 15f $ wire
.options method=trap""")
    return "\n".join(lines)


def kick_times(f0):
    return KICK_START + np.arange(KICKS) * SPACING / f0


def isf_deck(band, vtune, f0):
    step = 1 / (STEPS_PER_CYCLE * f0)
    times = kick_times(f0)
    stop = times[-1] + (SPACING + 1) / f0
    current = KICK_CHARGE / (0.9 * KICK_WIDTH)
    points = []
    for t in times:
        start = t - KICK_WIDTH / 2
        points += [start, 0, start + 0.1 * KICK_WIDTH, current, start + 0.9 * KICK_WIDTH, current,
                   start + KICK_WIDTH, 0]
    pwl = " ".join(f"{value:.6e}" for value in points)
    return "\n".join([
        tank_deck(band, vtune, f"* vco band {band} kicked for its isf"),
        f".ic v(tankp)={spice.corner()['vdd33'] + 0.05} v(tankn)={spice.corner()['vdd33'] - 0.05}",
        "* differential charge kicks, into tankp and out of tankn",
        f"ikick tankn tankp pwl(0 0 {pwl})",
        ".save v(tankp) v(tankn)",
        ".options reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step:.4e} {stop:.6e} {KICK_START - 12 / f0:.6e} {step:.4e}",
        "wrdata tank.txt v(tankp) v(tankn)",
        ".endc",
        ".end",
        "",
    ])


def measure_isf(band, vtune, f0):
    """ISF in rad per coulomb of differential charge, and the tank's voltages at the bias points."""
    path = folder("isf")
    spice.run(isf_deck(band, vtune, f0), path, minutes=20)
    waves = spice.table(path / "tank.txt")
    t = waves["time"]
    difference = waves["v(tankp)"] - waves["v(tankn)"]
    times = kick_times(f0)
    phases, values = isf.extract_isf(t, difference, times, KICK_CHARGE, 1.0, settle=SETTLE_CYCLES,
                                     window=7)

    # one clean cycle ahead of the first kick, with phase zero where the difference rises through its middle
    crossings = isf.rising_crossings(t, difference)
    crossings = crossings[crossings < times[0] - 0.2 / f0]
    if crossings.size < 2:
        raise spice.SimulationError("no whole tank cycle before the first kick")
    start, end = crossings[-2], crossings[-1]
    bias_phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    at = start + (end - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    tank = np.column_stack([np.interp(at, t, waves["v(tankp)"]), np.interp(at, t, waves["v(tankn)"])])
    return phases, values, bias_phases, tank, 1 / (end - start)


def vco_noise_deck(band, vtune, tank):
    """The VCO with its tank held at each bias point through noiseless 1 ohm, .noise of the difference."""
    lines = [
        tank_deck(band, vtune, f"* vco band {band} held at its bias points", coil=False),
        "* tank held at a point of the cycle, the sense resistors add no noise",
        f"vfp fp VSS {tank[0][0]:.6f}",
        f"vfn fn VSS {tank[0][1]:.6f}",
        f"rsp tankp fp {SENSE} noisy=0",
        f"rsn tankn fn {SENSE} noisy=0",
        "vnin nin VSS dc 0 ac 1",
        "rnin nin VSS 1k noisy=0",
        "* a copy of the coil with its ends held, for the tank's own loss",
        "xlosscoil lossp lossn vcc VSS coil",
        f"rlossp lossp vcc {SENSE} noisy=0",
        f"rlossn lossn vcc {SENSE} noisy=0",
    ]
    control = ["set filetype=ascii"]
    for k, (vp, vn) in enumerate(tank):
        control += [
            f"alter vfp dc = {vp:.6f}",
            f"alter vfn dc = {vn:.6f}",
            f"noise v(tankp,tankn) vnin {GRID} 1",
            "setplot noise1",
            f"write vco{k}.raw",
            "destroy all",
        ]
    control += [f"noise v(lossp,lossn) vnin {GRID} 1", "setplot noise1", "write coil.raw"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def subckt_lines(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise spice.SimulationError(f"no subcircuit {name} in the netlist")
    return [line.split() for line in match.group(0).lower().splitlines()
            if line[:1].lower() == "x" and "$" not in line.split()[0]]


def vco_groups(cells_text):
    """Instance names of the VCO's cross-coupled pair, its tail and its varactor bias resistors, from the netlist."""
    devices = subckt_lines(cells_text, "vco")
    pair = [d for d in devices if "npn13g2" in d and d[1] in ("tankp", "tankn") and d[2] in ("tankp", "tankn")]
    if len(pair) != 2:
        raise spice.SimulationError("the VCO netlist has no cross-coupled pair on TANKP and TANKN")
    tail_node = pair[0][3]
    quiet = {"vss", "vdd", "vdd33", tail_node}
    sources = [d for d in devices if "npn13g2" in d and d[1] == tail_node]
    tail_nodes = {n for d in sources for n in d[2:4]} - quiet
    tail = {d[0] for d in sources} | {d[0] for d in devices if set(d[1:5]) & tail_nodes}
    varactor_bias = {d[0] for d in devices if "rppd" in d and "vbvar" in d[1:3]}
    return {d[0] for d in pair}, tail, varactor_bias


def classify_vco(groups):
    pair, tail, varactor_bias = groups

    def which(instance):
        parts = instance.split(".")
        if parts[0] == "xlosscoil":
            return "coil"
        if parts[0] == "xbias":
            return "vco_bias"
        if parts[0] != "xvco" or len(parts) < 2:
            return None
        if parts[1] in pair:
            return "vco_pair"
        if parts[1] in tail:
            return "vco_tail"
        if parts[1] in varactor_bias:
            return "vco_varactor_bias"
        return "vco_other"
    return which


def classify_loop(instance):
    head = instance.split(".")[0]
    return {"xlf": "filter", "xcp": "pump", "xbias": "bias"}.get(head)


def on_grid(f, f_noise, power):
    """A noise power density moved onto the ac grid, which ngspice steps slightly differently."""
    if f_noise[0] > f[0] * 1.01 or f_noise[-1] < f[-1] / 1.01:
        raise spice.SimulationError("a noise run does not cover the ac grid")
    return noise.log_interp(f, f_noise, power)


def vco_free_running(band, vtune, isf_result, f):
    """Free-running phase noise of the VCO by source group, from its ISF and .noise at its bias points."""
    phases, values, bias_phases, tank, f_tank = isf_result
    path = folder("vco_noise")
    spice.run(vco_noise_deck(band, vtune, tank), path)
    which = classify_vco(vco_groups(spice.cells(["vco"])))
    spectra = {}
    for k in range(BIAS_POINTS):
        f_noise, densities = noise.read_raw(path / f"vco{k}.raw")
        for instance, density in noise.devices(densities).items():
            if which(instance) is not None:
                rows = spectra.setdefault(instance, np.zeros((BIAS_POINTS, f.size)))
                rows[k] = on_grid(f, f_noise, density ** 2) / (2 * SENSE) ** 2

    f_noise, densities = noise.read_raw(path / "coil.raw")
    loss = sum(density ** 2 for instance, density in noise.devices(densities).items()
               if instance.startswith("xlosscoil"))
    spectra["xlosscoil"] = np.tile(on_grid(f, f_noise, loss) / (2 * SENSE) ** 2, (BIAS_POINTS, 1))

    steering = np.sign(tank[:, 0] - tank[:, 1])
    free = {}
    for instance, psd in spectra.items():
        group = which(instance)
        free[group] = free.get(group, 0.0) + noise.vco_phase_noise(
            f, bias_phases, phases, values, f, psd, f_tank, steering)
    return free


def loop_spectra(path, index, g, f, icp, kvco, n, reset):
    """Output phase noise of the filter, the pump and the bias through the pump, at the operating point."""
    f_filter, filter_noise = noise.read_raw(path / f"filter{index}" / f"filter{index}.raw")
    f_pump, pump_noise = noise.read_raw(path / "pump" / "pump.raw")
    _, z_on = read_impedance(path / "pump" / "zpump.txt")

    tuning_gain = np.abs(transfer.tuning_transfer(f, g, kvco)) ** 2
    # the pump's noise reaches the filter only while the switches are on
    pump_gain = reset * F_REF * (2 * np.pi / icp) ** 2 * n ** 2 * np.abs(transfer.closed_loop(g)) ** 2 / np.abs(z_on) ** 2
    at_vtune = noise.grouped(noise.devices(filter_noise), classify_loop)
    through_pump = noise.grouped(noise.devices(pump_noise), classify_loop)
    return {
        "filter": on_grid(f, f_filter, at_vtune["filter"]) * tuning_gain,
        "pump": on_grid(f, f_pump, through_pump["pump"]) * pump_gain,
        "pump_bias": on_grid(f, f_pump, through_pump["bias"]) * pump_gain,
    }


def noise_figures(path, index, impedance, free, band, vtune, kvco, icp, reset, delay, edges):
    f, z = impedance
    g = transfer.open_loop(f, z, icp, kvco, 31, SAMPLING + delay)
    shaped = {name: value * np.abs(transfer.error_transfer(g)) ** 2 for name, value in free.items()}
    for name, value in loop_spectra(path, index, g, f, icp, kvco, 31, reset).items():
        shaped[name] = shaped.get(name, 0.0) + value

    # each stage's edge timing reaches the output through the closed loop, summed by block
    print("edge noise: .noise of each stage held where its operating point crosses its middle on the edge, "
          "over the edge's slew in the same transient; each edge is sampled once a reference period")
    for edge in edges:
        s_phi = noise.edge_phase_noise(f, edge["f"], edge["psd"], edge["slew"], F_REF, TARGET,
                                       transfer.closed_loop(g))
        shaped[edge["group"]] = shaped.get(edge["group"], 0.0) + s_phi
        print(f"edge_{edge['name']}_noise_uv = {edge['rms'] * 1e6:.1f}")
        print(f"edge_{edge['name']}_slew_v_per_ns = {edge['slew'] / 1e9:.2f}")
        print(f"edge_{edge['name']}_rms_fs = {edge['rms'] / edge['slew'] * 1e15:.1f}")
        print(f"edge_{edge['name']}_offset_mv = {edge['offset'] * 1e3:.1f}")
    shaped["total"] = sum(shaped.values())

    print(f"noise at {TARGET / 1e9:.1f} GHz, band {band}, VTUNE {vtune:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V, Icp {icp * 1e6:.0f} uA, N 31")
    print("phase noise estimate: ISF from kicked transients and .noise at the bias points, 10 kHz to 200 MHz")
    spread = {}
    for name, value in shaped.items():
        if name != "total":
            spread[name] = noise.jitter(f, value, TARGET)
            print(f"jitter_{name}_fs = {spread[name] * 1e15:.1f}")
    free_total = sum(free.values())
    for offset in (1e6, 10e6):
        level_dbc = 10 * math.log10(noise.log_interp([offset], f, free_total)[0] / 2)
        print(f"vco_free_l_{offset / 1e6:.0f}mhz_dbc = {level_dbc:.1f}")
    total = math.sqrt(sum(v ** 2 for v in spread.values()))
    print(f"jitter_ps = {total * 1e12:.3f}")

    keep = f <= 1e9
    noise.write(folder("noise") / "phase_noise.csv", f[keep], {k: v[keep] for k, v in shaped.items()})


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def block_runs(with_noise):
    """Tuning curves, pump currents, filter, PFD pulse and, where asked, the VCO's free-running noise."""
    curves = Curves()
    runs = {"curves": curves}
    with ThreadPoolExecutor(spice.jobs()) as pool:
        reset = pool.submit(presets.reset_pulse)
        pump = pool.submit(presets.pump_table, name="model/pump_codes")
        filter_ohms = pool.submit(presets.filter_gain, name="model/filter_gain")
        bands = serving_bands(curves, pool)
        list(pool.map(lambda b: curves.measure(b, WINDOW), bands))
        runs["bands"] = bands

        # per-band trim from the local gains over the window, the pump's current at VMID and lf's gain, by
        # the ICP table's rule; every code is measured because the cold start takes the table's codes
        runs["pump"] = table = pump.result()
        runs["filter_ohms"] = ohms = filter_ohms.result()
        at_mid = presets.currents_at(table)
        runs["codes"] = codes = {b: presets.pump_code(local_gain(*curves.curve(b), WINDOW), at_mid, ohms)
                                 for b in bands}
        centre = {b: float(np.interp(tuning.MID, *curves.curve(b))) for b in bands}
        operating = runs["operating"] = min(bands, key=lambda b: abs(centre[b] - TARGET))
        vtune = runs["vtune"] = round(tuning.vtune_for(curves.curve(operating), TARGET), 4)
        runs["kvco"] = float(local_gain(*curves.curve(operating), vtune))
        isf_job = pool.submit(measure_isf, operating, vtune, TARGET) if with_noise else None

        runs["vtunes"] = vtunes = sorted(set(WINDOW) | {vtune})
        runs["filter"] = path = filter_runs(operating, codes[operating], vtunes, vtune, pool)
        runs["impedance"] = {v: read_impedance(path / f"filter{k}" / f"zfilter{k}.txt") for k, v in enumerate(vtunes)}
        runs["reset"] = reset.result()
        if isf_job:
            free = pool.submit(vco_free_running, operating, vtune, isf_job.result(), runs["impedance"][vtune][0])
            runs["free"] = free.result()
    return runs


def margin_figures(runs):
    """Margin and crossover at every serving band and window point, after the per-band trim."""
    rows = []
    for b in runs["bands"]:
        vt, freqs = runs["curves"].curve(b)
        for v in WINDOW:
            n = 30 if np.interp(v, vt, freqs) < 12.2e9 else 31
            kvco = float(local_gain(vt, freqs, v))
            icp = float(interpolate_pump(PUMP_POINTS, runs["pump"][runs["codes"][b]], v))
            f, z = runs["impedance"][v]
            g = transfer.open_loop(f, z, icp, kvco, n, SAMPLING + runs["path_delay"])
            f_c, pm = transfer.margin(f, g)
            f_3db, peak = transfer.bandwidth_3db(f, g)
            rows.append({"band": b, "vtune": v, "kvco": kvco, "fc": f_c, "pm": pm, "f3db": f_3db, "peak": peak})

    low = min(rows, key=lambda r: r["fc"])
    high = max(rows, key=lambda r: r["fc"])
    worst = min(rows, key=lambda r: r["pm"])
    judged = transfer.judged_crossover([low["fc"], high["fc"]], *BANDWIDTH)

    print(f"loop delay: {SAMPLING * 1e9:.2f} ns sampling and {runs['path_delay'] * 1e9:.3f} ns path "
          "from the feedback path's run")
    print(f"filter_gain_ohm = {runs['filter_ohms']:.0f}")
    print(f"bands_first = {runs['bands'][0]}")
    print(f"bands_last = {runs['bands'][-1]}")
    for b in runs["bands"]:
        mine = [r for r in rows if r["band"] == b]
        print(f"band{b}_icp_code = {runs['codes'][b]}")
        print(f"band{b}_icp_ua = {interpolate_pump(PUMP_POINTS, runs['pump'][runs['codes'][b]], tuning.MID) * 1e6:.1f}")
        print(f"band{b}_kvco_min_mhz_per_v = {min(r['kvco'] for r in mine) / 1e6:.1f}")
        print(f"band{b}_kvco_max_mhz_per_v = {max(r['kvco'] for r in mine) / 1e6:.1f}")
        print(f"band{b}_bw_low_mhz = {min(r['fc'] for r in mine) / 1e6:.3f}")
        print(f"band{b}_bw_high_mhz = {max(r['fc'] for r in mine) / 1e6:.3f}")
        print(f"band{b}_pm_min_deg = {min(r['pm'] for r in mine):.2f}")
    print(f"worst margin at band {worst['band']}, VTUNE {worst['vtune']:.3f} V")
    print(f"pm_deg = {worst['pm']:.2f}")
    print(f"lowest crossover at band {low['band']}, VTUNE {low['vtune']:.3f} V, "
          f"highest at band {high['band']}, VTUNE {high['vtune']:.3f} V")
    print("bw_mhz is whichever of the two has less room to its end of 6 to 10 MHz")
    print(f"bw_low_mhz = {low['fc'] / 1e6:.3f}")
    print(f"bw_high_mhz = {high['fc'] / 1e6:.3f}")
    print(f"bw_mhz = {judged / 1e6:.3f}")
    print(f"closed_3db_low_mhz = {low['f3db'] / 1e6:.3f}")
    print(f"closed_3db_high_mhz = {high['f3db'] / 1e6:.3f}")
    print(f"peaking_db = {max(r['peak'] for r in rows):.2f}")
    print(f"pfd_reset_ps = {runs['reset'] * 1e12:.1f}")


def search(count, start, step, top, target):
    """Code that the sequencer's binary search and neighbour count settle on, and the codes it counts."""
    code, visited = start, [start]
    while step:
        code = code + step if count(code) < target else code - step
        step >>= 1
        visited.append(code)
    tested = code
    code = code + 1 if count(tested) < target and tested != top else code - 1
    visited.append(code)
    if abs(count(code) - target) < abs(count(tested) - target):
        return code, visited
    return tested, visited


def ring_count(freq):
    """Window count of the free ring, which runs the counters at N = 30 with the VCO off."""
    return COUNT_WINDOW * 2 * freq / 30


def band_count(freq, n, edges, ring):
    """Window count of the VCO at ratio n, with the model's beat of the ring outside its lock range."""
    low, high, edge_ring = edges
    scale = ring / edge_ring
    centre, half = 0.25 * (low + high) * scale, 0.25 * (high - low) * scale
    offset = 0.5 * freq - centre
    beat = math.sqrt(max(offset ** 2 - half ** 2, 0.0) + SOFT ** 2) - SOFT
    return COUNT_WINDOW * 2 * (0.5 * freq - math.tanh(offset / SOFT) * beat) / n


def fill(measured, codes):
    """Values of the codes that were not measured, on the straight line through the measured ones."""
    if len(measured) < 2:
        raise ValueError("at least two measured codes are needed for a stand-in")
    known = sorted(measured)
    fit = np.polyfit(known, [measured[c] for c in known], 1)
    return {c: float(np.polyval(fit, c)) for c in codes if c not in measured}


def ring_standins(measured):
    """Frequencies of the ring codes that were not run. The codes step the delay by a constant ratio, so the
    stand-ins lie on the straight line through the measured codes in log frequency, which stays positive."""
    logs = fill({code: math.log(freq) for code, freq in measured.items()}, range(RING_CODES))
    return {code: math.exp(value) for code, value in logs.items()}


def edge_checks(need_low, need_high):
    """Static check points in GHz for each side, outermost first, on a 0.1 GHz grid."""
    low = sorted({min(GRID_EDGES[0], math.floor(need_low * 10) / 10), *GRID_EDGES[:1], WINDOW_EDGES[0]})
    high = sorted({max(GRID_EDGES[1], math.ceil(need_high * 10) / 10), *GRID_EDGES[1:], WINDOW_EDGES[1]},
                  reverse=True)
    return low, high


def far_edge_checks():
    """Static check points in GHz for each side at the far temperature, outermost first.

    Inside the grid end and the window end each side tries the ratios' own frequencies, so an edge that
    the block misses at the far temperature lands inside a ratio that the ramp needs, and the model
    loses lock there. The window's other end is the last resort."""
    needs = sorted(round(n * F_REF / 1e8) / 10 for n in RATIOS)
    low = [GRID_EDGES[0], WINDOW_EDGES[0], *needs, WINDOW_EDGES[1]]
    high = [GRID_EDGES[1], WINDOW_EDGES[1], *reversed(needs), WINDOW_EDGES[0]]
    return low, high


def outermost(points, locks):
    """First of the points at which locks() holds, or None."""
    return next((f for f in points if locks(f)), None)


def static_lock_at(vbn, code, fin_ghz, temp):
    """Divide-by-3 static lock on the prescaler bench's deck with the die at temp."""
    deck = ring.deck(vbn, code, 3, fin_ghz * 1e9, ring.STATIC_NS * 1e-9, temp=temp,
                     peak=feedback_path.tank_peak(temp)[0])
    data = ring.simulate(f"div3_{temp:g}c_{fin_ghz:.1f}", deck)
    time_axis = data[next(iter(data))]
    return ring.lockcheck.judge(time_axis, data["input"], data["output"], 3)["locked"]


def held_values(times, values, end, least=HELD):
    """Values of a bus that it holds for at least least seconds before end."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size == 0:
        raise ValueError("no events")
    lasts = np.diff(np.append(times, end))
    keep = (lasts >= least) & np.isfinite(values)
    return {int(v) for v in values[keep]}


def far_temperature(temp):
    """End of the temperature range that the ramp reaches first."""
    _, stops = coldstart.ramp_profile(temp, coldstart.DEFAULTS["ramp_rate"])
    return float(stops[1])


def vco_at(band, vtune, temp):
    """Loaded VCO frequency in Hz at one point with the die at temp, from the vco bench's own deck and its
    attempts, seeded ones included, because the unseeded ones alone found no operating point at slow and -40 C
    once the prescaler carried its own tail bias."""
    freqs, _, _ = oscillator.sweep(band, [vtune], f"model/vco_{temp:g}c", temp=temp)
    return freqs[0] * 1e9


def ring_search():
    """Tail bias of the free ring, the ring codes that the PTRIM search counts and the code it picks."""
    vbn = ring.bias_vbn(folder("ring_vbn"))
    ring_hz = {}

    def ring_at(ptrim):
        if ptrim not in ring_hz:
            ring_hz[ptrim] = ring.free_running(vbn, ptrim, 2)[0] * 1e9
        return ring_hz[ptrim]

    # the search code is PTRIM upside down
    chosen, _ = search(lambda c: ring_count(ring_at(RING_CODES - 1 - c)), 8, 4, RING_CODES - 1, RING_TARGET)
    return vbn, ring_hz, RING_CODES - 1 - chosen


def ring_drift(temp, far, ring_hz, ptrim):
    """Tail bias at the far temperature and the ring's drift a degree at the picked code."""
    far_vbn = ring.bias_vbn(folder(f"ring_vbn_{far:g}c"), far)
    ring_tc = (ring.free_running(far_vbn, ptrim, 2, far)[0] * 1e9 / ring_hz[ptrim] - 1) / (far - temp)
    return far_vbn, ring_tc


def coldstart_params(runs, pool):
    """Block figures that the cold start takes, from short runs at the picked codes, and the stand-ins."""
    temp = spice.corner()["temp"]
    far = far_temperature(temp)
    curves = runs["curves"]
    operating = runs["operating"]
    hot = pool.submit(vco_at, operating, tuning.MID, far)
    vbn, ring_hz, ptrim = runs["ring"]
    far_vbn, ring_tc = pool.submit(ring_drift, temp, far, ring_hz, ptrim).result()

    # lock edges that the ramp needs at both ends
    shift = [1 + ring_tc * (end - temp) for end in coldstart.TEMP_RANGE]
    checks = edge_checks(30 * F_REF / max(shift) / 1e9, 31 * F_REF / min(shift) / 1e9)
    far_checks = far_edge_checks()

    def near(points):
        return outermost(points, lambda f: ring.static_lock(vbn, ptrim, 3, f, feedback_path.tank_peak()[0]))

    def distant(points):
        return outermost(points, lambda f: static_lock_at(far_vbn, ptrim, f, far))

    jobs = [pool.submit(near, points) for points in checks] + [pool.submit(distant, points) for points in far_checks]
    found = [job.result() for job in jobs]
    edges, far_edges = found[:2], found[2:]
    if None in edges:
        raise spice.SimulationError(f"divide-by-3 at PTRIM {ptrim} does not lock at the spec window's ends")
    if None in far_edges:
        raise spice.SimulationError(f"divide-by-3 at PTRIM {ptrim} locks at none of the check points at {far:g} C")
    (_, _, far_temp), edge_tc = coldstart.far_edges((far_edges[0] * 1e9, far_edges[1] * 1e9, far),
                                                    edges[0] * 1e9, edges[1] * 1e9, temp)
    vco_tc = (hot.result() / curves.measure(operating, [tuning.MID])[0] - 1) / (far - temp)

    # bands that the band search counts at VMID, at either ratio, beside those already measured there
    at_mid = {b: curves.measure(b, [tuning.MID])[0] for b in runs["bands"]}

    def vmid(band):
        if band not in at_mid:
            at_mid[band] = curves.measure(band, [tuning.MID])[0]
        return at_mid[band]

    edge_pair = (edges[0] * 1e9, edges[1] * 1e9, ring_hz[ptrim])
    for n in RATIOS:
        search(lambda b: band_count(vmid(b), n, edge_pair, ring_hz[ptrim]), 8, 4, BANDS - 1, BAND_TARGET)

    # curves of the bands that are not counted: the operating band's shape moved to a fitted VMID
    vt, freqs = curves.curve(operating)
    shape = freqs - np.interp(tuning.MID, vt, freqs)
    standin_bands = fill(at_mid, range(BANDS))
    table = {b: curves.curve(b) for b in at_mid}
    table.update({b: (vt, shape + f) for b, f in standin_bands.items()})
    standin_codes = ring_standins(ring_hz)

    print(f"cold start inputs at {temp:g} C, drift from one run at {far:g} C")
    for code in range(RING_CODES):
        print(f"ring_ghz_ptrim{code} = {ring_hz.get(code, standin_codes.get(code)) / 1e9:.4f}")
    for band in sorted(at_mid):
        print(f"band{band}_vmid_ghz = {at_mid[band] / 1e9:.4f}")
    print(f"picked_ptrim = {ptrim}")
    print(f"edge_low_ghz = {edges[0]:.1f}")
    print(f"edge_high_ghz = {edges[1]:.1f}")
    print(f"edge_far_temp_c = {far_temp:g}")
    print(f"edge_low_far_ghz = {far_edges[0]:.1f}")
    print(f"edge_high_far_ghz = {far_edges[1]:.1f}")
    # adding zero turns a drift of -0.0 into 0.0
    print(f"edge_low_tc_ppm_per_c = {edge_tc[0] * 1e6 + 0.0:.1f}")
    print(f"edge_high_tc_ppm_per_c = {edge_tc[1] * 1e6 + 0.0:.1f}")
    for end in coldstart.TEMP_RANGE:
        if min(abs(end - temp), abs(end - far)) > 1.0:
            print(f"edges at {end:g} C on the line through the two runs (not run): "
                  f"{edges[0] * (1 + edge_tc[0] * (end - temp)):.2f} and "
                  f"{edges[1] * (1 + edge_tc[1] * (end - temp)):.2f} GHz")
    print(f"vco_tc_ppm_per_c = {vco_tc * 1e6:.1f}")
    print(f"ring_tc_ppm_per_c = {ring_tc * 1e6:.1f}")
    print(f"stand-in: ring codes {sorted(standin_codes)} lie on the line in log frequency through the measured "
          f"codes {sorted(ring_hz)}, because the PTRIM search never counts them")
    print(f"stand-in: bands {sorted(standin_bands)} are band {operating}'s curve moved to a VMID frequency "
          "on the line through the measured ones, because the band search never counts them")
    print(f"stand-in: the lock edges are the outermost of {checks[0]} and {checks[1]} GHz at {temp:g} C, and of "
          f"{far_checks[0]} and {far_checks[1]} GHz at {far:g} C, where divide-by-3 locks statically at PTRIM "
          f"{ptrim}, not bisected edges; between and beyond the two temperatures each edge lies on a straight "
          "line, and the swallow pattern's own edges are not run")

    params = {
        "tuning": table,
        "ring": {code: ring_hz.get(code, standin_codes.get(code)) for code in range(RING_CODES)},
        "edges": (edges[0] * 1e9, edges[1] * 1e9, ptrim),
        "edges_far": (far_edges[0] * 1e9, far_edges[1] * 1e9, far),
        "pump": {code: (PUMP_POINTS, cur[:, 0], cur[:, 1]) for code, cur in runs["pump"].items()},
        "reset_pulse": runs["reset"], "path_delay": runs["path_delay"],
        "vco_tc": vco_tc, "ring_tc": ring_tc,
    }
    return params, set(at_mid), set(ring_hz)


def counted_codes(path, run_end):
    """Bands and PTRIM codes that the logic held long enough to count, from one cold start's listing."""
    flat = coldstart.read_events(path / "codes.txt", coldstart.EVENTS["codes"])
    bands = held_values(*coldstart.word(flat, ["b3", "b2", "b1", "b0"]), run_end)
    ptrims = held_values(*coldstart.word(flat, ["p3", "p2", "p1", "p0"]), run_end)
    return bands, ptrims


def check_counted(result, path, bands, codes, served):
    """Fail where the logic counted a band or ring code that stands in, or locked outside the serving bands."""
    for n, run in result["runs"].items():
        end = spice.figures((path / f"n{n}" / "end.txt").read_text())["run_end"]
        counted_bands, counted_codes_ = counted_codes(path / f"n{n}", end)
        if counted_bands - bands or counted_codes_ - codes:
            raise spice.SimulationError(
                f"N = {n}: the logic counted bands {sorted(counted_bands - bands)} or PTRIM codes "
                f"{sorted(counted_codes_ - codes)} that stand in for a run")
        if run["band"] not in served:
            raise spice.SimulationError(f"N = {n}: locked on band {run['band']}, whose curve is not measured")


def ramp_budget(freqs, locked, vco_tc, temp, end):
    """Change of the band's curve frequency that holds lock at end, and the band's reach on that side (Hz)."""
    need = locked / (1 + vco_tc * (end - temp)) - locked
    reach = (max(freqs) if need >= 0 else min(freqs)) - locked
    return need, reach


def coldstart_figures(runs):
    path = folder("coldstart")
    with ThreadPoolExecutor(spice.jobs()) as pool:
        params, bands, codes = coldstart_params(runs, pool)
    # the two ratios run one after the other, so that each run's CPU seconds are its own
    result = coldstart.run(params, path)
    check_counted(result, path, bands, codes, set(runs["bands"]))
    print("cold start and temperature ramp in the model with the logic through d_cosim, the blocks as "
          "the runs above")
    for line in coldstart.report(result):
        print(line)

    print("ramp budget: the locked band's curve must move by the need at each end of the range, and "
          "reaches only as far as its window end on that side (arithmetic on the runs above)")
    p = result["params"]
    for n, run in result["runs"].items():
        freqs = p["tuning"][run["band"]][1]
        for side, end in zip(("cold", "hot"), coldstart.TEMP_RANGE):
            if abs(end - p["temp"]) <= 1.0:
                continue
            need, reach = ramp_budget(freqs, n * F_REF, p["vco_tc"], p["temp"], end)
            print(f"ramp_need_{side}_mhz_n{n} = {need / 1e6:.1f}")
            print(f"ramp_reach_{side}_mhz_n{n} = {reach / 1e6:.1f}")


def frontend_runs(runs, with_noise):
    """The feedback path's delay at the sequencer's PTRIM code and, where asked, the noise of every stage on
    the edges that reach the PFD."""
    vbn, _, ptrim = runs["ring"]
    edges = []
    with ThreadPoolExecutor(spice.jobs()) as pool:
        found, waves = feedback_path.path_delay(vbn, ptrim, TARGET, folder("path"), pool)
        if with_noise:
            edges = edge_noise.feedback_noise(waves, vbn, ptrim, folder("path_noise"), pool)
            edges += edge_noise.front_noise(runs["codes"][runs["operating"]], folder("front_noise"), pool)

    peak, near = feedback_path.tank_peak()
    print(f"run model/path: the feedback path from a copy of the VCO's follower to FB at the PFD, PTRIM {ptrim}, "
          f"{TARGET / 1e9:.1f} GHz at {peak:.3f} V a side"
          + (f" (measured here in the {near} corner's band)" if near else ""))
    print("path delay: the mean latency of the ring's edges after a step delay of the tank, from four steps "
          f"of {feedback_path.STEP * 1e12:.0f} ps, and the time from the ring's edge that clocks FB's retiming "
          "latch to FB at the PFD once the path has settled")
    print(f"path_ring_ps = {found['ring'] * 1e12:.1f}")
    print(f"path_counters_ps = {found['counters'] * 1e12:.1f}")
    print(f"path_delay_ps = {found['path_delay'] * 1e12:.1f}")
    return found["path_delay"], edges


def main():
    spice.give_way()
    with_noise = spice.corner()["corner"] == "tt"
    runs = block_runs(with_noise)
    print("figures from the schematic netlists of the blocks at this corner, through the loop model")
    runs["ring"] = ring_search()
    runs["path_delay"], edges = frontend_runs(runs, with_noise)
    margin_figures(runs)

    if with_noise:
        vtune, code = runs["vtune"], runs["codes"][runs["operating"]]
        icp = float(interpolate_pump(PUMP_POINTS, runs["pump"][code], vtune))
        noise_figures(runs["filter"], runs["vtunes"].index(vtune), runs["impedance"][vtune], runs["free"],
                      runs["operating"], vtune, runs["kvco"], icp, runs["reset"], runs["path_delay"], edges)
    else:
        print("jitter is set at tt only, so the noise budget is not run at this corner")

    coldstart_figures(runs)
    print(f"bench_cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
