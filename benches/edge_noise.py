"""Noise of each stage on the edges that reach the PFD: .noise with the stage held at the bias point of its
switching instant in a transient, and the slew of that edge. Shared by the model bench."""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import feedback_path  # noqa: E402
import phase  # noqa: E402
import spice  # noqa: E402
from model import noise  # noqa: E402

GRID = "dec 10 1k 20g"
F_REF = 400e6
REF_AMPLITUDE = 0.4
FRONT_STOP = 12e-9
FRONT_KEEP = 7e-9
# each stage's operating point is searched over this window before its output's crossing, where its
# inputs are still on their way; an input that moves less than MOVING over it is held fixed
WINDOW = 120e-12
SWEEP_POINTS = np.linspace(0.0, 1.0, 25)
SWEEP_STEPS = 1000
MOVING = 1e-3
# a stage held beside a transistor whose terminals are all held can miss its operating point at slow,
# which a smaller gmin step or shunts of 1 Gohm (about 4 fA/sqrt(Hz) each) let it find
STAGE_OPTIONS = ("", "gmin=1e-10 itl1=500", "rshunt=1e9 gmin=1e-10 itl1=500")
# the front-end run's operating point, with the bias block, fails at fast with the default settings
FRONT_OPTIONS = ("", "gmin=1e-10 itl1=500 srcsteps=100", "klu rshunt=1e9")
# FB from the inverter pair rises this long after the reference's own rising zero crossing, near REFCK
FB_LEAD = 0.1e-9


CELLS = ("prescaler", "pcount", "scount", "cml2cmos", "pfd", "div4", "refbuf", "cp")


class EdgeError(spice.SimulationError):
    pass


def stage(name, group, out, inputs, free, level="mid", ref=None, cells=None):
    """One gain stage: its output node (or a pair), the nodes that drive it, its own nodes (a name ending in
    a dot takes every node of that instance), its middle level ('mid' for half the supply, 'zero' for a
    pair, 'mean' for the node's mean over the kept run) and, in the feedback path, the cell instances that
    it reaches without crossing a held net. Every node that is not its own is held: its inputs at their
    values on their way through the edge, the rest at the stage's switching instant."""
    return {"name": name, "group": group, "out": out, "ref": ref, "inputs": list(inputs), "free": list(free),
            "level": level, "cells": cells}


# feedback path in the path run, cell instances under x0, tank to FB; a cell behind held nets only is
# left out of a stage's decks
RING_SIDE = ["xps", "xpc", "xsc"]
COUNTER_SIDE = ["xpc", "xc2c"]
CONVERTER_SIDE = ["xc2c", "xpfd", "xd4fb"]
FB_CHAIN = [
    stage("prescaler_out", "prescaler", "x0.pckp", ["x0.xps.ap", "x0.xps.an"],
          ["x0.pckp", "x0.pckn", "x0.xps.bop", "x0.xps.bon", "x0.xps.eo", "x0.xps.eot", "x0.xps.etp", "x0.xps.etn"],
          "zero", "x0.pckn", RING_SIDE),
    stage("pcount_clock", "pcount", "x0.xpc.ckbp", ["x0.pckp", "x0.pckn"],
          ["x0.xpc.ckbp", "x0.xpc.ckbn", "x0.xpc.xckb."], "zero", "x0.xpc.ckbn", COUNTER_SIDE),
    stage("pcount_follower", "pcount", "x0.xpc.clkp", ["x0.xpc.ckbp", "x0.xpc.ckbn"],
          ["x0.xpc.clkp", "x0.xpc.clkn", "x0.xpc.xckf."], "zero", "x0.xpc.clkn", COUNTER_SIDE),
    stage("pcount_latch", "pcount", "x0.xpc.fbsp", ["x0.xpc.clkp", "x0.xpc.clkn", "x0.xpc.fbmp", "x0.xpc.fbmn"],
          ["x0.xpc.fbsp", "x0.xpc.fbsn", "x0.xpc.xfb2."], "zero", "x0.xpc.fbsn", COUNTER_SIDE),
    stage("pcount_output", "pcount", "x0.fbp", ["x0.xpc.fbsp", "x0.xpc.fbsn"],
          ["x0.fbp", "x0.fbn", "x0.xpc.xfbf."], "zero", "x0.fbn", COUNTER_SIDE),
    stage("cml2cmos_pre", "cml2cmos", "x0.xc2c.op", ["x0.fbp", "x0.fbn"],
          ["x0.xc2c.op", "x0.xc2c.on", "x0.xc2c.tail", "x0.xc2c.base"], "zero", "x0.xc2c.on", CONVERTER_SIDE),
    stage("cml2cmos_couple", "cml2cmos", "x0.xc2c.a", ["x0.xc2c.op"], ["x0.xc2c.a", "x0.xc2c.vt"], "zero",
          "x0.xc2c.vt", CONVERTER_SIDE),
    stage("cml2cmos_first", "cml2cmos", "x0.xc2c.b", ["x0.xc2c.a"], ["x0.xc2c.b"], cells=CONVERTER_SIDE),
    stage("cml2cmos_out", "cml2cmos", "fbck0", ["x0.xc2c.b"], ["fbck0"], cells=CONVERTER_SIDE),
]

# reference path and the PFD in the front-end run, REF to UP
REF_CHAIN = [
    stage("refbuf_in", "refbuf", "xrefbuf.a", ["refin"], ["xrefbuf.a", "xrefbuf.b"], "mean"),
    stage("refbuf_first", "refbuf", "xrefbuf.b", ["xrefbuf.a"], ["xrefbuf.b"]),
    stage("refbuf_second", "refbuf", "xrefbuf.c", ["xrefbuf.b"], ["xrefbuf.c"]),
    stage("refbuf_third", "refbuf", "xrefbuf.d", ["xrefbuf.c"], ["xrefbuf.d"]),
    stage("refbuf_out", "refbuf", "refck", ["xrefbuf.d"], ["refck"]),
    stage("pfd_ref_nand", "pfd", "xpfd.un2", ["refck", "xpfd.un1", "xpfd.clr"],
          ["xpfd.un2", "xpfd.u2_0", "xpfd.u2_1"]),
    stage("pfd_ref_latch", "pfd", "xpfd.qu", ["xpfd.un2", "xpfd.qub"], ["xpfd.qu", "xpfd.u5_0"]),
    stage("pfd_up_inverter", "pfd", "xpfd.qui", ["xpfd.qu"], ["xpfd.qui"]),
    stage("pfd_up_pass", "pfd", "xpfd.qut", ["xpfd.qui"], ["xpfd.qut"]),
    stage("pfd_up", "pfd", "up", ["xpfd.qut"], ["up"]),
]

# FB into the PFD in the front-end run, FB to DNB
DN_CHAIN = [
    stage("pfd_fb_nand", "pfd", "xpfd.dn2", ["fb", "xpfd.dn1", "xpfd.clr"], ["xpfd.dn2", "xpfd.d2_0", "xpfd.d2_1"]),
    stage("pfd_fb_latch", "pfd", "xpfd.qd", ["xpfd.dn2", "xpfd.qdb"], ["xpfd.qd", "xpfd.d5_0"]),
    stage("pfd_dn_inverter", "pfd", "xpfd.qdi", ["xpfd.qd"], ["xpfd.qdi"]),
    stage("pfd_dn_second", "pfd", "xpfd.qdn", ["xpfd.qdi"], ["xpfd.qdn"]),
    stage("pfd_dnb", "pfd", "dnb", ["xpfd.qdn"], ["dnb"]),
]


def instance_models(text):
    """Instance name to model or subcircuit name, for every subcircuit in a netlist, and the names of
    the subcircuits themselves."""
    found, current = {}, None
    for line in text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = found.setdefault(words[1], {})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [w for w in words[1:] if "=" not in w and not w.startswith("$")]
            if "$" in words:
                plain = [w for w in words[1:words.index("$")] if "=" not in w]
            current[words[0]] = plain[-1]
    return found


def device_node(node, top, subckts):
    """Whether a node lies inside a device's own model subcircuit (an HBT's substrate network, a
    resistor's thermal node), where it must be neither held nor seeded."""
    parts = node.split(".")
    scope = top
    for part in parts[:-1]:
        model = scope.get(part)
        if model is None:
            return False
        if model not in subckts:
            return True
        scope = subckts[model]
    return False


def inner_node(node, top, subckts):
    """Whether a node lies inside a sub-instance of a cell (a latch's tail, a mux's emitters). Such nodes
    are seeded but never held, because holding them beside held terminals can leave a transistor with no
    operating point (at slow, in the prescaler's input mux)."""
    scope, cell = top, False
    for part in node.split(".")[:-1]:
        model = scope.get(part)
        if model is None or model not in subckts:
            return False
        if cell:
            return True
        cell = model in CELLS
        scope = subckts[model]
    return False


def middle(waves, item, vdd):
    """Middle level of a single-ended stage output, or zero for a pair."""
    if item["ref"] is not None:
        return 0.0
    if item["level"] == "mid":
        return vdd / 2
    if item["level"] == "mean":
        return float(np.mean(feedback_path.vector(waves, item["out"])))
    raise EdgeError(f"{item['name']}: no middle level {item['level']!r}")


def signal(waves, item, vdd):
    """Output of a stage less its middle level, over the kept run."""
    out = feedback_path.vector(waves, item["out"])
    if item["ref"] is not None:
        return out - feedback_path.vector(waves, item["ref"])
    return out - middle(waves, item, vdd)


def instants(waves, chain, anchor, vdd):
    """Switching instant and slew of each stage, going back from the anchor: each stage's instant is the
    last crossing of its middle before the next stage's."""
    t = waves["time"]
    found = [None] * len(chain)
    before = anchor
    for k in range(len(chain) - 1, -1, -1):
        wave = signal(waves, chain[k], vdd)
        cross = feedback_path.crossings(t, wave)
        cross = cross[cross <= before]
        if cross.size == 0:
            raise EdgeError(f"{chain[k]['name']}: no crossing of its middle ahead of the next stage's")
        at = float(cross[-1])
        slope = np.gradient(wave, t)
        slew = abs(float(np.interp(at, t, slope)))
        if not slew > 0:
            raise EdgeError(f"{chain[k]['name']}: no slew at its crossing")
        found[k] = (at, slew)
        # the next stage back crosses strictly before this one
        before = at - 1e-15
    return found


def bias_point(waves, prefixes, at, top, subckts):
    """Every circuit node voltage under the given prefixes at time at, device nodes left out."""
    found = {}
    for name, values in waves.items():
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if any(node.startswith(p) for p in prefixes) and not device_node(node, top, subckts):
            found[node] = float(np.interp(at, waves["time"], values))
    return found


def is_free(node, item):
    return any(node.startswith(f) if f.endswith(".") else node == f for f in item["free"])


def held_lines(item, series, ramp, own):
    """Sources holding every node outside the stage: with ramp, an input that moves over the window follows
    the sweep through its values there, and every other node is held at its value at the window's end."""
    lines = []
    for k, (node, values) in enumerate(series.items()):
        if node in own:
            continue
        if ramp and node in item["inputs"] and np.ptp(values) > MOVING:
            pairs = ", ".join(f"{x:.4f}, {v:.6f}" for x, v in zip(SWEEP_POINTS, values))
            lines.append(f"bh{k} {node} 0 v = pwl(v(sweep), {pairs})")
        else:
            lines.append(f"vh{k} {node} 0 dc {values[-1]:.6f}")
    return lines


def seed_lines(point, own):
    values = [f"v({node})={value:.6f}" for node, value in point.items() if node in own]
    return [".nodeset " + " ".join(values[k:k + 6]) for k in range(0, len(values), 6)]


def outputs(item):
    if item["ref"]:
        return f"v({item['out']},{item['ref']})", f"v({item['out']}) - v({item['ref']})"
    return f"v({item['out']})", f"v({item['out']})"


def sweep_deck(title, circuit, item, series, own, options=""):
    """The stage with its inputs moved through their values over the window before the stage's own
    crossing, for the point where the stage's operating point crosses its middle."""
    _, difference = outputs(item)
    lines = [f"* {title}: {item['name']} with its inputs swept along their edge", *circuit, "",
             "* the rest held, the moving nodes swept", "vsweep sweep 0 0", *held_lines(item, series, True, own),
             *seed_lines({node: values[-1] for node, values in series.items()}, own),
             f".options {options}" if options else "*", ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vsweep 0 1 {1 / SWEEP_STEPS:g}",
             f"let stage = {difference}", "wrdata sweep.txt stage", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(title, circuit, item, point, level, own, options=""):
    """The circuit with every node outside the stage held by a noiseless source, the stage's own nodes
    seeded, and .noise at its output."""
    output, difference = outputs(item)
    series = {node: np.array([value]) for node, value in point.items()}
    if item["out"] not in point or not is_free(item["out"], item):
        raise EdgeError(f"{item['name']}: its output is not among its own nodes")
    lines = [f"* {title}: {item['name']} held at its switching point", *circuit, "", "* the rest held",
             *held_lines(item, series, False, own), "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0",
             *seed_lines(point, own), f".options {options}" if options else "*",
             ".control", "op", f"let dcout = {difference} - {level:.6f}", 'echo "dc_offset = $&dcout"',
             f"noise {output} vnin {GRID} 1", "setplot noise1", "set filetype=ascii",
             "write stage.raw onoise_spectrum",
             ".endc", ".end", ""]
    return "\n".join(lines)


def switching_share(sweep, stage_values, level):
    """Sweep position where the stage's operating point last crosses its middle, or where it comes
    nearest to it."""
    offset = np.asarray(stage_values, float) - level
    sign = np.sign(offset)
    changes = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if changes.size:
        k = int(changes[-1])
        if offset[k] == offset[k + 1]:
            return float(sweep[k])
        return float(sweep[k] + (sweep[k + 1] - sweep[k]) * offset[k] / (offset[k] - offset[k + 1]))
    return float(sweep[int(np.argmin(np.abs(offset)))])


def outside(node, item):
    """Whether a node lies in a feedback-path cell that the stage's decks leave out."""
    if item["cells"] is None or not node.startswith("x0.x"):
        return False
    return node.split(".")[1] not in item["cells"]


def attempts(deck, path, name):
    """Run a deck with each option set in turn until its operating point converges."""
    for count, options in enumerate(STAGE_OPTIONS):
        try:
            return spice.run(deck(options), path, name=name)
        except spice.SimulationError:
            if count == len(STAGE_OPTIONS) - 1:
                raise


def run_chain(waves, chain, anchor, circuit, prefixes, folder, pool, title, top):
    """Noise density, rms noise, slew, switching point and bias offset of every stage of a chain. circuit
    gives the deck's circuit lines for a stage, and the whole circuit for None."""
    vdd = spice.corner()["vdd"]
    marks = instants(waves, chain, anchor, vdd)
    subckts = instance_models("\n".join(circuit(None)))

    def one(k):
        item = chain[k]
        at, slew = marks[k]
        level = middle(waves, item, vdd)
        path = Path(folder) / item["name"]
        times = at - WINDOW * (1 - SWEEP_POINTS)
        points = [bias_point(waves, prefixes, t, top, subckts) for t in times]
        series = {node: np.array([p[node] for p in points]) for node in points[0] if not outside(node, item)}
        own = {node for node in series if is_free(node, item) or inner_node(node, top, subckts)}
        attempts(lambda options: sweep_deck(title, circuit(item), item, series, own, options), path, "sweep.sp")
        table = spice.table(path / "sweep.txt")
        share = switching_share(table[next(iter(table))], table["stage"], 0.0 if item["ref"] else level)
        when = at - WINDOW * (1 - share)
        point = {node: float(np.interp(share, SWEEP_POINTS, values)) if node in item["inputs"] else values[-1]
                 for node, values in series.items()}
        log = attempts(lambda options: noise_deck(title, circuit(item), item, point, level, own, options), path,
                       "stage.sp")
        offset = spice.figures(log).get("dc_offset")
        if offset is None:
            raise EdgeError(f"{path}: no operating point of the held stage")
        f, densities = noise.read_raw(path / "stage.raw")
        if "onoise_spectrum" not in densities:
            raise EdgeError(f"{path}: no output noise")
        density = densities["onoise_spectrum"] ** 2
        rms = math.sqrt(noise.integrate(f, density, f[0], f[-1]))
        return {"name": item["name"], "group": item["group"], "at": at, "lead": at - when, "slew": slew,
                "offset": offset, "f": f, "psd": density, "rms": rms}
    return list((pool.map if pool else map)(one, range(len(chain))))


def path_circuit(vdd33, vdd, vbn, code, cells):
    """The feedback path without its follower copy, and with only the given cell instances where they are
    given, for the noise decks."""
    bits = [vdd if (code >> k) & 1 else 0.0 for k in range(4)]
    follower = ("rtank", "xqf", "xrc", "xqt", "xrt", "cwin")
    lines = [spice.header(), spice.cells(feedback_path.BLOCKS)]
    for line in feedback_path.path_subckt():
        name = line.split()[0].lower()
        if name.startswith(follower) or (name.startswith("x") and cells is not None and name not in cells):
            continue
        lines.append(line)
    lines += [f"vdd33 VDD33 0 {vdd33}", f"vdd VDD 0 {vdd}", f"vbn VBN 0 {vbn:.5f}", f"vs S 0 {vdd}", "vref REF 0 0",
              *[f"vpt{k} PT{k} 0 {b}" for k, b in enumerate(bits)],
              "x0 tankp0 tankn0 REF fbck0 PT0 PT1 PT2 PT3 S VBN VDD33 VDD fbpath",
              "rtp tankp0 0 1g noisy=0", "rtn tankn0 0 1g noisy=0"]
    return lines


def feedback_noise(waves, vbn, code, folder, pool=None):
    """Stages of the feedback path at the last FB edge of the path run."""
    c = spice.corner()
    fb = phase.edges(waves["time"], feedback_path.vector(waves, "fbck0"), c["vdd"] / 2)
    if fb.size == 0:
        raise EdgeError("no FB edge in the path run's kept part")

    def circuit(item):
        return path_circuit(c["vdd33"], c["vdd"], vbn, code, item["cells"] if item else None)
    return run_chain(waves, FB_CHAIN, float(fb[-1]), circuit, ["x0.", "fbck0"], folder, pool, "feedback path",
                     {"x0": "fbpath"})


def front_circuit(code):
    """refbuf into the PFD into the pump, fed from the bias block, as the top level wires them."""
    c = spice.corner()
    vdd = c["vdd"]
    icp = [vdd if (code >> k) & 1 else 0.0 for k in range(4)]
    return [spice.header(), spice.cells(["refbuf", "pfd", "cp", "bias"]),
            f"vcc vcc 0 {c['vdd33']}", f"vdd vdd 0 {vdd}",
            "xrefbuf refin refck vdd 0 refbuf",
            "xpfd refck fb up upb dn dnb vdd 0 pfd",
            "xcp up upb dn dnb i0 i1 i2 i3 preset vmid ibcp out vcc vdd 0 cp",
            *[f"vi{k} i{k} 0 {level}" for k, level in enumerate(icp)], "vpre preset 0 0", "vout out 0 0.575",
            "cw_refck refck 0 15f $ wire", "cw_fb fb 0 15f $ wire", "cw_up up 0 5f $ wire",
            "cw_dn dn 0 5f $ wire", "cw_upb upb 0 5f $ wire", "cw_dnb dnb 0 5f $ wire"]


def front_deck(code, options=""):
    """The reference sine through refbuf and FB from an inverter pair into the PFD and pump, from the
    operating point, with every node kept over the last cycles."""
    c = spice.corner()
    vdd = c["vdd"]
    period = 1 / F_REF
    lines = ["* front end edges", *front_circuit(code),
             "xbias vbn ibcp vmid vbvar vcc vdd 0 bias",
             f"vrefsrc refsrc 0 sin(0 {REF_AMPLITUDE} {F_REF:g})", "rref refsrc refin 50",
             f"vfbsrc sfb 0 pulse(0 {vdd} {FB_LEAD:.3e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
             "rfb sfb fb1 100",
             "xfb1n fb2 fb1 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u",
             "xfb1p fb2 fb1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u",
             "xfb2n fb fb2 0 0 sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u",
             "xfb2p fb fb2 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u",
             f".options method=trap {options}".rstrip(), ".control", f"tran 2p {FRONT_STOP:.4e} {FRONT_KEEP:.4e} 2p",
             "set filetype=binary", "write front.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def front_noise(code, folder, pool=None):
    """Stages of refbuf and the PFD at the last UP and DNB edges of the front-end run."""
    folder = Path(folder)
    for attempt, options in enumerate(FRONT_OPTIONS):
        try:
            spice.run(front_deck(code, options), folder / "run", name="front.sp")
            break
        except spice.SimulationError:
            if attempt == len(FRONT_OPTIONS) - 1:
                raise
    waves = feedback_path.read_raw(folder / "run" / "front.raw")
    vdd = spice.corner()["vdd"]
    t = waves["time"]
    up = phase.edges(t, feedback_path.vector(waves, "up"), vdd / 2)
    dnb = phase.edges(t, feedback_path.vector(waves, "dnb"), vdd / 2, rising=False)
    if up.size == 0 or dnb.size == 0:
        raise EdgeError("no UP or DNB edge in the front-end run's kept part")
    lines = front_circuit(code)

    def circuit(item):
        return lines
    prefixes = ["xrefbuf.", "xpfd.", "xcp.", "refin", "refck", "fb", "up", "upb", "dn", "dnb", "vbn", "ibcp",
                "vmid", "vbvar"]
    top = {"xrefbuf": "refbuf", "xpfd": "pfd", "xcp": "cp"}
    ref = run_chain(waves, REF_CHAIN, float(up[-1]), circuit, prefixes, folder / "ref", pool, "front end", top)
    dn = run_chain(waves, DN_CHAIN, float(dnb[-1]), circuit, prefixes, folder / "dn", pool, "front end", top)
    return ref + dn
