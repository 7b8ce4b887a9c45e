"""The loaded VCO's decks and frequency runs, shared by the vco, loop and model benches."""

import re
import sys
import threading
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice
import tuning

ROOT = Path(__file__).resolve().parent.parent
WINDOW = (0.30, 0.4375, 0.575, 0.7125, 0.85)
# every band at the window's ends and VMID, and the bands that serve the output range at four more
# points for the local gain, because each point is a transient of the whole loaded deck
COARSE = (0.30, 0.575, 0.85)
FINE = (0.36875, 0.50625, 0.64375, 0.78125)
BANDS = 16
TARGETS = (12.0, 12.4)
PTRIM = 8
PAD = "150f"

# trap at 1.5 ps keeps about 50 steps a cycle at 13.3 GHz
STEP = "1.5p"
SETTLE = "1.0n"
STOP = "1.6n"
RAMP = "0.3n"

# start kick, measurement window, least cycles read and whether they are read in whole pairs
Run = namedtuple("Run", "kick settle stop cycles pairs")
LONG = Run("5m", SETTLE, STOP, 5, False)

# The vco bench reads its curves from a short run. Its 12 mA kick starts the tank close to its full
# swing, and because the prescaler loads alternate tank cycles, it reads one whole pair of cycles from
# the first zero crossing after 0.5 ns, which 0.78 ns holds down to 9.3 GHz. The slow nodes (varactor
# bias, VTUNE) are still settling then, so a point reads up to 7 MHz above the long run, most at the top
# of the upper bands at fast.
SHORT = Run("12m", "0.5n", "0.78n", 2, True)

# The loaded deck's operating point converges by a small margin, and which start and solver setting
# works changes with corner, band and VTUNE. A point that fails is repeated with the next pair of
# a seed (the operating point of the same deck without the prescaler, as a nodeset) and options.
ATTEMPTS = (
    (False, ""),
    (True, ""),
    (True, "rshunt=1e9 gmin=1e-11"),
    (False, "rshunt=1e9 gmin=1e-11"),
    (False, "klu rshunt=1e8 gmin=1e-10 itl1=1000 srcsteps=100"),
)

# Nodes held by .ic while a point's operating point is solved, taken from one operating point of the
# corner. VTUNE reaches only varactor gates and the band code only its switches, so these nodes take the
# same values at every point. The held solve needs far fewer iterations than a free one and converges at
# fast, where a free one fails without the seed.
# The prescaler's own tail bias is held too, at zero with its supplies: left free, it made the held
# operating point fail at fast.
# The extracted prescaler is flat, so its bias cell's nets are named xbias_a rather than xbias.a.
HELD = re.compile(r"((xvco|xbias|xdrv|xps\.xbias)\.[^.#]+|xps\.xbias_[^.#]+|xps\.vt|tankp|tankn|psp|psn|drp|drn|vbn|vbvar|"
                  r"vmid|ibcp|ckoutp|ckoutn)$")
SWITCHES = re.compile(r"xvco\.(sp|sn|g)\d$")


_vbn = {}
_vbn_lock = threading.Lock()


def unit_vbn(temp=None):
    """VBN at which a unit tail (npn13G2 over the 500 ohm rppd) sinks 0.5 mA, for the prescaler's own tails,
    with the die at temp when one is given."""
    key = "value" if temp is None else float(temp)
    with _vbn_lock:
        if key not in _vbn:
            _vbn[key] = _unit_vbn(temp)
    return _vbn[key]


def _unit_vbn(temp=None):
    path = spice.folder("vco_unit_tail" if temp is None else f"vco_unit_tail_{temp:g}c")
    spice.run(f"""* unit tail
{spice.header(temp)}
vbn base 0 1.1
vcol col 0 {spice.corner()["vdd33"] - 1.2}
xq col base emitter 0 npn13G2 Nx=1
xr emitter 0 0 rppd w=1u l=1.7u
.control
set wr_singlescale
set wr_vecnames
dc vbn 0.8 1.4 0.5m
let current = -i(vcol)
wrdata unit.txt current
.endc
.end
""", path)
    data = spice.table(path / "unit.txt")
    sweep, current = data[next(iter(data))], data["current"]
    if not current.min() < 0.5e-3 < current.max():
        raise spice.SimulationError(f"{path}: the unit tail never reaches 0.5 mA")
    return float(np.interp(0.5e-3, current, sweep))


def deck(band, vtunes, options="", indices=None, nodeset=None, prescaler=True, run=LONG, held=None, temp=None):
    """One ngspice deck that runs every VTUNE point of one band in sequence, or without the
    prescaler and its loads, the operating point that seeds it. With temp, the die is at temp and the
    prescaler's tail bias is set there too."""
    level = spice.corner()
    vdd33, vdd = level["vdd33"], level["vdd"]
    high, low = vdd33 - 0.85, vdd33 - 1.15
    bits = [vdd if band >> b & 1 else 0.0 for b in range(4)]
    trim = [vdd if PTRIM >> b & 1 else 0.0 for b in range(4)]
    lines = [f"* vco band {band}", spice.header(temp), spice.cells(["vco", "bias", "prescaler", "drv"]),
             (ROOT / "ip" / "coil.spice").read_text()]

    lines.append(f"""
xcoil tankp tankn vcc VSS coil
xvco tankp tankn vtune b0 b1 b2 b3 en vbn vbvar psp psn drp drn vcc vdd VSS vco
vcc vcc VSS {vdd33}
vdd vdd VSS {vdd}
ven en VSS {vdd}
vb0 b0 VSS {bits[0]}
vb1 b1 VSS {bits[1]}
vb2 b2 VSS {bits[2]}
vb3 b3 VSS {bits[3]}
vset vset VSS {vtunes[0]}
rset vset vtune 1k
ctune vtune VSS 1p
cw1 vtune VSS 20f $ wire
vss VSS 0 0
""")

    lines.append(f"""
xbias vbn ibcp vmid vbvar vcc_bias vdd_bias VSS bias
vcc_bias vcc_bias VSS {vdd33}
vdd_bias vdd_bias VSS {vdd}
* pump input copy, an estimate of its diode-connected mirror
xmcp ibcp ibcp VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.6p as=0.6p pd=4.6u ps=4.6u
cmid vmid VSS 0.5p
cwvbn vbn VSS 150f $ wire
""")

    # The prescaler has no operating point of its own with its supplies up, so it and its loads start
    # from zero on a tail bias of their own and come up in the first 0.3 ns, well before the measurement.
    def ramp(value):
        return f"pwl(0 0 {RAMP} {value})"

    if prescaler:
        lines.append(f"""
* prescaler held in divide-by-2
xps psp psn mcp mcn pt0 pt1 pt2 pt3 pckp pckn vbn_ps vcc_ps vdd_ps VSS prescaler
vbn_ps vbn_ps VSS {ramp(f"{unit_vbn(temp):.4f}")}
vcc_ps vcc_ps VSS {ramp(vdd33)}
vdd_ps vdd_ps VSS {ramp(vdd)}
vpt0 pt0 VSS {ramp(trim[0])}
vpt1 pt1 VSS {ramp(trim[1])}
vpt2 pt2 VSS {ramp(trim[2])}
vpt3 pt3 VSS {ramp(trim[3])}
vmcp mcp VSS {ramp(f"{low:.4f}")}
vmcn mcn VSS {ramp(f"{high:.4f}")}
cw2 psp VSS 8f $ wire
cw3 psn VSS 8f $ wire
cw4 pckp VSS 10f $ wire
cw5 pckn VSS 10f $ wire
""")

        # the pcount clock buffer and the three scount clock pairs
        for k in range(4):
            lines.append(f"""xrl{k}p vcc_ps l{k}p VSS rppd w=1u l=2.07u
xrl{k}n vcc_ps l{k}n VSS rppd w=1u l=2.07u
xql{k}p l{k}n pckp t{k} VSS npn13G2 Nx=1
xql{k}n l{k}p pckn t{k} VSS npn13G2 Nx=1
xqt{k} t{k} vbn_ps e{k} VSS npn13G2 Nx=1
xre{k} e{k} VSS VSS rppd w=1u l=1.7u""")

    lines.append(f"""
* driver into 100 ohm differential with pads
xdrv drp drn ckoutp ckoutn vbn vcc_drv VSS drv
vcc_drv vcc_drv VSS {vdd33}
rload ckoutp ckoutn 100
cpadp ckoutp VSS {PAD}
cpadn ckoutn VSS {PAD}
cw6 drp VSS 15f $ wire
cw7 drn VSS 15f $ wire

* start kick, about 0.25 V across the tank at 5 mA
* a current pulse rather than an initial condition, because a tank held apart across the coil
* made the operating point fail at some corners
ikick tankp tankn pulse(0 {run.kick} 10p 5p 5p 10p)
.options method=trap {options}
""")

    if nodeset:
        values = [f"v({node})={value}" for node, value in nodeset.items()]
        lines.append(".nodeset " + "\n+ ".join(" ".join(values[k:k + 8]) for k in range(0, len(values), 8)))
    if held:
        values = [f"v({node})={value}" for node, value in held.items()]
        lines.append(".ic " + "\n+ ".join(" ".join(values[k:k + 8]) for k in range(0, len(values), 8)))
    if not prescaler:
        control = ["op", "print all"]
    else:
        control = ["set wr_singlescale", "set wr_vecnames"]
        for i, v in zip(indices or range(len(vtunes)), vtunes):
            control += [f"alter vset dc = {v}",
                        f"tran {STEP} {run.stop} {run.settle}",
                        f"wrdata point{i}.txt v(tankp)-v(tankn) i(vcc) i(vdd)",
                        "reset"]
    lines.append(".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "\n".join(lines)


def seconds(text):
    return float(text[:-1]) * 1e-9


def complete(path, stop=seconds(STOP)):
    """True when a point's waveform file exists and reaches the end of its run."""
    if not path.exists() or path.stat().st_size == 0:
        return False
    last = path.read_text().rstrip().rsplit("\n", 1)[-1].split()
    return bool(last) and float(last[0]) > 0.99 * stop


def operating_point(band, vtune, path, temp=None):
    """Node voltages of the deck without the prescaler, or None where that fails too."""
    try:
        log = spice.run(deck(band, [vtune], prescaler=False, temp=temp), path, name="seed.sp")
    except spice.SimulationError:
        return None
    found = {}
    for match in re.finditer(r"^([a-z][\w.]*) = ([-+0-9.e]+)$", log, re.M):
        found[match.group(1)] = match.group(2)
    return found if "tankp" in found and "vbvar" in found else None


def attempts(first=0):
    return [first] + [k for k in range(len(ATTEMPTS)) if k != first]


def held_nodes(band, vtune, path, first=0):
    """Values of the HELD nodes at one operating point of the loaded deck, and the attempt that found it."""
    for attempt in attempts(first):
        seeded, options = ATTEMPTS[attempt]
        seed = (operating_point(band, vtune, path) or {}) if seeded else None
        text = deck(band, [vtune], options, nodeset=seed)
        text = text[:text.index(".control\n")] + ".control\nop\nprint all\n.endc\n.end\n"
        try:
            log = spice.run(text, path, name=f"op{attempt}.sp")
        except spice.SimulationError:
            continue
        found = {name: value for name, value in re.findall(r"^(\S+) = ([-+0-9.e]+)$", log, re.M)
                 if HELD.match(name) and not SWITCHES.match(name)}
        if "tankp" in found and "xvco.tail" in found:
            return found, attempt
    raise spice.SimulationError(f"{path}: no operating point for band {band} at VTUNE {vtune}")


def sweep(band, vtunes, name=None, run=LONG, first=0, held=None, temp=None):
    """Frequency in GHz and VCO power in mW at each VTUNE of one band at the present corner, and the
    attempt that brought in the last points (None where the held nodes served every point). The held
    nodes are tried first, then the attempts from first on and the rest in order. With temp, the die
    is at temp."""
    vtunes = [float(v) for v in vtunes]
    path = spice.folder(name or f"vco_band{band}")
    for old in path.glob("point*.txt"):
        old.unlink()

    seed = None
    pending = list(range(len(vtunes)))
    for attempt in ([None] if held else []) + attempts(first):
        seeded, options = ATTEMPTS[attempt] if attempt is not None else (False, "")
        if seeded and seed is None:
            seed = operating_point(band, vtunes[pending[0]], path, temp) or {}
        try:
            spice.run(deck(band, [vtunes[i] for i in pending], options, pending, seed if seeded else None, run=run,
                           held=held if attempt is None else None, temp=temp),
                      path, name="held.sp" if attempt is None else f"deck{attempt}.sp")
        except spice.SimulationError:
            if attempt == attempts(first)[-1]:
                raise
        pending = [i for i in pending if not complete(path / f"point{i}.txt", seconds(run.stop))]
        if not pending:
            break
    if pending:
        raise spice.SimulationError(f"{path}: no waveform for VTUNE {', '.join(str(vtunes[i]) for i in pending)}")

    level = spice.corner()
    freqs, powers = [], []
    for i in range(len(vtunes)):
        wave = spice.table(path / f"point{i}.txt")
        names = list(wave)
        if run.pairs:
            freqs.append(tuning.pair_frequency(wave["time"], wave[names[1]], run.cycles // 2) / 1e9)
        else:
            freqs.append(tuning.frequency(wave["time"], wave[names[1]], run.cycles) / 1e9)
        current = -(level["vdd33"] * wave[names[2]] + level["vdd"] * wave[names[3]])
        powers.append(tuning.average(wave["time"], current) * 1e3)
    return freqs, powers, attempt


def measure(band, vtunes, name=None):
    """Frequency in GHz and VCO power in mW at each VTUNE of one band, at the present corner."""
    freqs, powers, _ = sweep(band, vtunes, name)
    return freqs, powers


def preset(band, target_ghz, name=None):
    """VTUNE that puts one band on the target at the present corner."""
    freqs, _ = measure(band, WINDOW, name)
    return tuning.vtune_for((list(WINDOW), freqs), target_ghz)
