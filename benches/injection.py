"""Impulse sensitivity of the prescaler ring at its candidate injection nodes, and the lock range it predicts,
shared by the prescaler bench and the ISF run outside CI."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "tools"))

import isf  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

TAILS = ["eb", "ec", "ed", "ee", "ef"]
LOADS = ["ap", "bp", "cp", "dp", "ep", "fp"]
STAGES = {2: "abcd", 3: "abcdef"}
TARGET = 12.2e9
KICKS = 20
SETTLE = 2
GOLDEN = 0.618
START_CYCLES = 16
CLOSING_CYCLES = SETTLE + 4
CHARGE = 0.02
STEPS = 200
FEMTO = 1e-15
VBN = {}


def mirror(node):
    return node[:-1] + {"p": "n", "n": "p"}[node[-1]]


def candidates(divide):
    stages = STAGES[divide]
    tails = [node for node in TAILS if node[1] in stages]
    loads = [node for node in LOADS if node[0] in stages]
    return tails + loads


def probe_cell(cells_text, nodes):
    """The prescaler subcircuit renamed prescaler_probe, with the given internal nodes added as ports."""
    match = re.search(r"^\.subckt\s+prescaler\s((?:.*\n)(?:\+.*\n)*)", cells_text, re.I | re.M)
    end = re.search(r"^\.ends\s+prescaler\s*$", cells_text, re.I | re.M)
    if not match or not end:
        raise isf.IsfError("no .subckt prescaler ... .ends prescaler in the netlist")
    body = cells_text[match.end():end.start()]
    for node in nodes:
        if not re.search(rf"\s{node}(\s|$)", body, re.M | re.I):
            raise isf.IsfError(f"prescaler has no node {node}")
    ports = " ".join(match.group(1).replace("\n+", " ").split())
    head = f".subckt prescaler_probe {ports} {' '.join(nodes)}\n"
    return cells_text[:match.start()] + head + body + ".ends prescaler_probe\n" + cells_text[end.end():]


def injection_sites(cells_text):
    """Ring nodes fed from INP or INN through a cap_cmim and a resistor, with the capacitor's instance name."""
    lines = [line.lower().split() for line in cells_text.splitlines() if line.strip() and line[0] in "xX"]
    sites = {}
    for words in lines:
        if "cap_cmim" in words and words[1] in ("inp", "inn"):
            middle = words[2]
            for other in lines:
                if other is not words and "rppd" in other and middle in other[1:3]:
                    node = other[2] if other[1] == middle else other[1]
                    sites[node] = (words[0], words[1].upper())
    return sites


def levels(divide, ptrim):
    c = spice.corner()
    high, low = c["vdd33"] - 0.85, c["vdd33"] - 1.15
    mcp, mcn = (high, low) if divide == 3 else (low, high)
    bits = [c["vdd"] if (ptrim >> i) & 1 else 0.0 for i in range(4)]
    return c, mcp, mcn, bits


def bias_vbn(folder):
    """VBN at the bias block's operating point, as the prescaler bench's decks take it, once a corner."""
    key = tuple(sorted(spice.corner().items()))
    if key not in VBN:
        VBN[key] = ring.bias_vbn(folder)
    return VBN[key]


def deck(header, cells_text, divide, ptrim, nodes, stop, step, kick=None, drive=None, saves=(), ac=None):
    c, mcp, mcn, bits = levels(divide, ptrim)
    vdd33 = c["vdd33"]
    probes = " ".join(f"p_{node}" for node in nodes)
    lines = [
        f"* prescaler ring, divide by {divide}, ptrim {ptrim}",
        header,
        probe_cell(cells_text, nodes),
        "",
        "* supplies and codes",
        f"vvdd33 VDD33 0 {vdd33}",
        f"vvdd VDD 0 {c['vdd']}",
        f"vmcp MCP 0 {mcp:.4f}",
        f"vmcn MCN 0 {mcn:.4f}",
    ]
    lines += [f"vpt{i} PT{i} 0 {bit}" for i, bit in enumerate(bits)]
    lines += [
        "",
        "* tail bias, a stiff level because the trim switches draw base current from VBN",
        f"vbn VBN 0 {bias_vbn(spice.folder('isf_ring/vbn')):.5f}",
        "",
        "* follower copy of the vco's prescaler outputs",
    ]
    if drive and drive[1] is None:
        raise isf.IsfError(f"no tank swing for corner {c['corner']}")
    # the tank sits at vdd33 through the coil's centre tap, as in the prescaler bench
    for side, sign in (("p", 1), ("n", -1)):
        if drive:
            source = f"dc {vdd33:.4f} sin({vdd33:.4f} {sign * drive[1]:.4f} {drive[0]:.6g} 0 0 0)"
        else:
            source = f"dc {vdd33:.4f}"
        lines += [f"vtank{side} tank{side} 0 {source}"] + ring.follower(side)
    lines += [
        "",
        "* next stages, copies of the pcount buffer and the three scount clock pairs",
    ]
    lines += ring.clock_loads()
    lines += [
        "cwoutp OUTP 0 10f $ wire",
        "cwoutn OUTN 0 10f $ wire",
        "",
        f"xps INP INN MCP MCN PT0 PT1 PT2 PT3 OUTP OUTN VBN VDD33 VDD 0 {probes} prescaler_probe",
        "",
        "* start-up nudge",
        "istart 0 p_ap pwl(0 0 5p 200u 30p 200u 35p 0)",
    ]
    if kick:
        schedule, width, charge = kick
        current = charge / (0.9 * width)
        edge = 0.1 * width
        lines += ["", "* kicks"]
        for node, times in schedule.items():
            points = []
            for t in times:
                start = t - width / 2
                points += [start, 0, start + edge, current, start + width - edge, current, start + width, 0]
            pwl = " ".join(f"{value:.6e}" for value in points)
            lines.append(f"ikick_{node} 0 p_{node} pwl(0 0 {pwl})")
    if ac:
        lines += ["", "* node impedance"]
        lines += [f"iac{node} 0 p_{node} dc 0 ac 0" for node in nodes]
    signals = " ".join(["out"] + [f"v(p_{node})" for node in nodes] + list(saves))
    saved = " ".join(["v(OUTP) v(OUTN)"] + [f"v(p_{node})" for node in nodes] + list(saves))
    control = [
        "",
        f".save {saved}",
        ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if ac:
        # every AC point repeats the operating point, so the deck quits at the first one that fails
        # rather than spend minutes failing it at each node before the next set of options is tried
        for node in nodes:
            control += [
                f"alter @iac{node}[acmag] = 1",
                f"ac lin 1 {ac:.6g} {ac:.6g}",
                f"if length(v(p_{node})) > 0",
                f"  let cap_{node} = imag(1 / v(p_{node})) / (2 * pi * {ac:.6g})",
                f"  print cap_{node}",
                "else",
                f"  echo AC operating point failed at p_{node}",
                "  quit 1",
                "end",
                f"alter @iac{node}[acmag] = 0",
            ]
    control += [
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "let out = v(OUTP) - v(OUTN)",
        f"wrdata wave.txt {signals}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


# the ring's balanced operating point sits at the edge of convergence, and which netlists reach it
# changes with small edits. Decks start with a 1 Tohm shunt on every node, far below any conductance
# that the ring sees at its frequency, and without the plain first Newton attempt, which gives NaN in
# the HBT self-heating. The other sets are tried only where that operating point fails; a 100 Gohm
# shunt is the only one that brings in the divide-by-3 probe at PTRIM 10 on the four-bit ring at tt. The
# KLU solver, last, is the only one that brings in the divide-by-2 probe at PTRIM 8 at tt with VBN at the
# bias block's operating point; there its node capacitances lie within 0.002% of a 10 Gohm shunt's.
OPERATING_POINT_AIDS = (".options rshunt=1e12 noopiter", ".options rshunt=1e11 noopiter", "", ".options rshunt=1e12",
                        ".options klu")
OPERATING_POINT_FAILED = ("operating point could not be simulated", "transient op failed",
                          "ac operating point failed")


def run(text, folder, minutes=30, first=0):
    """Log of a deck run with the first option set that finds its operating point."""
    return run_aided(text, folder, minutes, first)[0]


def run_aided(text, folder, minutes=30, first=0):
    """Log of a deck run and the index of the option set that found its operating point, trying the set
    first first and then the others in order."""
    order = [first] + [k for k in range(len(OPERATING_POINT_AIDS)) if k != first]
    for index in order:
        aid = OPERATING_POINT_AIDS[index]
        try:
            aided = text.replace("\n.control\n", f"\n{aid}\n.control\n", 1) if aid else text
            return spice.run(aided, folder, minutes=minutes), index
        except spice.SimulationError as error:
            failure = error
            log = Path(folder) / "deck.sp.log"
            if not (log.exists() and any(mark in log.read_text().lower() for mark in OPERATING_POINT_FAILED)):
                raise
    raise failure


def frequency(times, voltage, skip=0.5):
    crossings = isf.rising_crossings(times, voltage)
    crossings = crossings[crossings > skip * times[-1]]
    if crossings.size < 4:
        raise isf.IsfError("ring does not oscillate")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def probe(header, cells_text, divide, ptrim, folder, nodes):
    """Free-running frequency, node swings, node capacitances and the option set that served, at one code."""
    guess = 6e9 if divide == 2 else 4e9
    stop = (START_CYCLES + 10) / guess
    ac = 3 * guess
    text = deck(header, cells_text, divide, ptrim, nodes, stop, 1 / (STEPS * guess), ac=ac)
    log, aid = run_aided(text, folder)
    data = spice.table(Path(folder) / "wave.txt")
    times = data[next(iter(data))]
    f0 = frequency(times, data["out"])
    late = times > 0.6 * times[-1]
    found = spice.figures(log)
    swings, caps = {}, {}
    for node in nodes:
        values = data[f"v(p_{node})"][late]
        swings[node] = 0.5 * (values.max() - values.min())
        # an emitter node can look inductive, and then has no capacitance to normalize by
        cap = found.get(f"cap_{node}")
        caps[node] = cap if cap is not None and cap > 0 else None
    return f0, swings, caps, aid


def spacing(count, settle=None):
    """Cycles between successive kicks when count nodes are kicked in turn.

    Each gap holds the settle cycles and two output crossings that the extraction needs, with a tenth of a
    cycle to spare. The kicks at any one node then lie a whole number of cycles and a golden fraction
    apart, so that its kicks fill the cycle evenly.
    """
    if count < 1:
        raise isf.IsfError(f"{count} kicked nodes")
    least = (SETTLE if settle is None else settle) + 2.1
    return (np.ceil(count * least - GOLDEN) + GOLDEN) / count


def schedule(nodes, f0, kicks=KICKS):
    """Kick times and the node each is aimed at, the nodes taken in turn from START_CYCLES."""
    nodes = list(nodes)
    if not nodes or len(set(nodes)) != len(nodes):
        raise isf.IsfError(f"kicked nodes must be distinct and at least one, not {nodes}")
    count = kicks * len(nodes)
    times = (START_CYCLES + spacing(len(nodes)) * np.arange(count)) / f0
    owners = [nodes[k % len(nodes)] for k in range(count)]
    return times, owners


def kick_run(header, cells_text, divide, ptrim, folder, nodes, kicked_nodes, f0, charge, first=0):
    """ISF in rad/fC at each kicked node, from one transient that kicks the nodes in turn, KICKS kicks each."""
    period = 1 / f0
    times, owners = schedule(kicked_nodes, f0)
    owners = np.array(owners)
    aimed = {node: times[owners == node] for node in kicked_nodes}
    stop = times[-1] + CLOSING_CYCLES * period
    text = deck(header, cells_text, divide, ptrim, nodes, stop, period / STEPS, kick=(aimed, period / 60, charge))
    run(text, folder, minutes=60, first=first)
    data = spice.table(Path(folder) / "wave.txt")
    scale = data[next(iter(data))]
    # the kicks are close enough that the drift term needs the crossings of the neighbouring gaps as well
    phases, values = isf.kick_response(scale, data["out"], times, charge, FEMTO, settle=SETTLE, reach=1)
    measured = {}
    for node in kicked_nodes:
        mine = owners == node
        order = np.argsort(phases[mine])
        measured[node] = phases[mine][order], values[mine][order]
        np.savetxt(Path(folder) / f"isf_{node}.txt", np.column_stack(measured[node]), fmt="%.6e")
    return measured


def injection(header, cells_text, divide, ptrim, folder, nodes, f0, sites, amplitude, periods=12, first=0):
    """Current into each injection node, folded over one input period, with the ring driven at divide times f0."""
    f_in = divide * f0
    saves = [f"@r.xps.{cap}.r1[i]" for cap, _ in sites.values()]
    stop = (20 * divide + periods) / f_in
    text = deck(header, cells_text, divide, ptrim, nodes, stop, 1 / (STEPS * f_in / divide),
                drive=(f_in, amplitude), saves=saves)
    run(text, folder, first=first)
    data = spice.table(Path(folder) / "wave.txt")
    scale = data[next(iter(data))]
    waveforms = {}
    for node, (cap, _) in sites.items():
        name = f"@r.xps.{cap}.r1[i]"
        path = Path(folder) / f"current_{node}.txt"
        np.savetxt(path, np.column_stack([scale, data[name]]), fmt="%.9e")
        waveforms[node] = isf.injection_waveform(path, f_in, periods=periods)
    return waveforms


def pick_ptrim(header, cells_text, folder, nodes):
    """The sequencer's rule by ring.search_code, on the probe deck's free-running divide-by-2 ring."""
    def free_ghz(code):
        return probe(header, cells_text, 2, code, Path(folder) / f"pick{code}", nodes)[0] / 1e9

    code, free = ring.search_code(free_ghz)
    return code, {run: ghz * 1e9 for run, ghz in free.items()}


def sites_for(cells_text, divide):
    sites = injection_sites(cells_text)
    stages = STAGES[divide]
    inside = {node: site for node, site in sites.items()
              if (node in TAILS and node[1] in stages) or (node[:-1] + "p" in LOADS and node[0] in stages)}
    if not inside:
        raise isf.IsfError(f"no injection node inside the divide-by-{divide} ring")
    return inside


def isf_at(node, measured):
    """ISF of a node, from its own run or from the mirror node half a cycle later."""
    if node in measured:
        return measured[node]
    phases, values = measured[mirror(node)]
    return np.mod(phases + np.pi, 2 * np.pi), values


def predict_sites(header, cells_text, divide, ptrim, folder, jobs=1, extra=(), *, amplitude):
    """Kicks at every injection node of the ring (and extra nodes), then the predicted input edges."""
    folder = Path(folder)
    sites = sites_for(cells_text, divide)
    kick_nodes = sorted({node if node in TAILS or node in LOADS else mirror(node) for node in sites} | set(extra))
    nodes = sorted(set(candidates(divide)) | set(sites) | set(kick_nodes))
    # the ratio's other decks try the probe's option set first, since a failed set costs each of them
    # a failed operating point
    f0, swings, caps, aid = probe(header, cells_text, divide, ptrim, folder / f"probe{divide}", nodes)
    q_swing = {node: caps[node] * swings[node] for node in nodes if caps[node]}
    # one charge for every node, so that the tails, with a small swing of their own, still move the phase well
    # above the simulator's crossing noise
    charge = CHARGE * max(q_swing[node] for node in candidates(divide) if node in q_swing and node in LOADS)

    # every kicked node of the ratio in one transient, so the ring settles and closes once a ratio
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        driven = pool.submit(injection, header, cells_text, divide, ptrim, folder / f"inject{divide}", nodes, f0,
                             sites, amplitude, first=aid)
        kicks = pool.submit(kick_run, header, cells_text, divide, ptrim, folder / f"kick{divide}", nodes,
                            tuple(kick_nodes), f0, charge, first=aid)
        measured = kicks.result()
        waveforms = driven.result()
    chosen = []
    for node in sites:
        phases, values = isf_at(node, measured)
        inject_phases, current = waveforms[node]
        chosen.append(isf.Site(phases, values, inject_phases, current, FEMTO, 1.0))
    low, high = isf.lock_range(f0, divide, sites=chosen)
    return {"f0": f0, "q_swing": q_swing, "charge": charge, "swings": swings, "caps": caps, "isf": measured,
            "sites": sorted(sites), "low": low, "high": high}


def predict(ptrim, divide, header_text, cells_text, folder, jobs=1, *, amplitude):
    result = predict_sites(header_text, cells_text, divide, ptrim, folder, jobs=jobs, amplitude=amplitude)
    return result["low"] / 1e9, result["high"] / 1e9
