"""The prescaler's decks and lock runs: the follower copy, the ring's free-running and static-lock runs, the
swallow pattern, the sequencer's trim rule and the bisection of a lock edge. Shared by the prescaler, model and
loop benches and by the runs outside CI."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "tools"))

import lockcheck  # noqa: E402
import spice  # noqa: E402

GRID = (11.1, 11.4, 11.7, 12.2, 12.7, 13.0, 13.3)
TARGET = 12.2
CODES = range(16)
# steps are counted on the divide-by-2 output, the fastest signal that the judgement reads,
# which leaves 25 a cycle for the input sine
STEPS = 50
OUTPUT_RATIO = 2
FREE_NS = 4.0
STATIC_NS = 10.0
# a swallow run settles within 0.6 of a frame at every corner, so one frame is left to settle and three are
# judged. Runs of six frames with two left to settle gave the same lock and margins within 0.3 ps.
FRAMES = 4
FRAME_OUTPUTS = 15
FRAME_INPUTS = 31
SETTLE_FRAMES = 1
RAMP_NS = 1
# the swallow pattern is judged inside the specification window only, so its edges never read wider than 11.7 to 12.7 GHz
SWALLOW_GRID = tuple(round(11.7 + 0.1 * k, 1) for k in range(11))
# a code picked at either end of the temperature range is held at the other end
HOLD_TEMPS = (-40.0, 125.0)
EDGE_RUNS = 12


OPTIONS = ".options method=trap klu"
# KLU stalls on a single time point in a few runs of the drawn ring ('timestep too small'), and the default
# solver gets past it at about twice the CPU time, so a run that stalls so is made again with that solver
FALLBACK = ".options method=trap"


def levels():
    c = spice.corner()
    return c, c["vdd33"] - 0.85, c["vdd33"] - 1.15


def bias_vbn(folder, temp=None):
    """VBN at the bias block's operating point, with the die at temp when one is given.

    The ring's runs last a few nanoseconds against the bias block's start of 30 to 60 ns, and a deck with the
    prescaler powered has no operating point, so the decks hold VBN at the level that the block settles to.
    """
    c = spice.corner()
    text = f"""* bias block operating point
{spice.header(temp)}
{spice.cells(["bias"])}
xbias VBN IBCP VMID VBVAR VDD33 VDD 0 bias
vdd33 VDD33 0 {c['vdd33']}
vdd VDD 0 {c['vdd']}
xmcp IBCP IBCP 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pump input copy
.control
op
let vbn_v = v(vbn)
print vbn_v
.endc
.end
"""
    found = spice.figures(spice.run(text, folder))
    if "vbn_v" not in found:
        raise spice.SimulationError(f"{folder}: the bias block's operating point gave no VBN")
    return found["vbn_v"]


def follower(side):
    """The copy of the VCO's follower on one side, from the tank through 50 ohm to the prescaler's input."""
    return [
        f"rtank{side} tank{side} base{side} 50",
        f"xqf{side} VDD33 base{side} IN{side.upper()} 0 npn13G2 Nx=1",
        f"xrc{side} IN{side.upper()} ct{side} 0 rppd w=2u l=6.7u",
        f"xqt{side} ct{side} VBN et{side} 0 npn13G2 Nx=2",
        f"xrt{side} et{side} 0 0 rppd w=2u l=1.7u",
        f"cwin{side} IN{side.upper()} 0 8f $ wire",
    ]


def clock_loads():
    """Copies of the pcount clock buffer and the three scount clock pairs on OUTP and OUTN."""
    lines = []
    for k in range(4):
        lines += [
            f"xrl{k}p VDD33 l{k}p 0 rppd w=1u l=2.07u",
            f"xrl{k}n VDD33 l{k}n 0 rppd w=1u l=2.07u",
            f"xql{k}p l{k}n OUTP t{k} 0 npn13G2 Nx=1",
            f"xql{k}n l{k}p OUTN t{k} 0 npn13G2 Nx=1",
            f"xqt{k} t{k} VBN b{k} 0 npn13G2 Nx=1",
            f"xrb{k} b{k} 0 0 rppd w=1u l=1.7u",
        ]
    return lines

def deck(vbn, code, divide, fin=None, stop=10e-9, swallow=False, temp=None, peak=None):
    """One transient of the prescaler behind a copy of the vco follower, its tank driven at fin with peak
    volts a side, or held at DC without fin."""
    c, high, low = levels()
    if fin and not (peak and peak > 0):
        raise spice.SimulationError(f"a driven prescaler deck needs the tank swing, not {peak}")
    vdd33 = c["vdd33"]
    bits = [c["vdd"] if (code >> k) & 1 else 0.0 for k in range(4)]
    step = float(f"{OUTPUT_RATIO / (STEPS * (fin or TARGET * 1e9)):.4e}")
    # a stop time that falls just past a whole step leaves a last step of almost nothing, which ngspice
    # can refuse with a timestep too small at the very end, so the stop is moved to half a step past one
    stop = (np.ceil(stop / step) + 0.5) * step
    names = ["prescaler", "pcount", "scount"] if swallow else ["prescaler"]

    # the operating point of these decks fails at some corners and codes (the counters at slow,
    # the prescaler alone at fast), so every supply and level ramps from zero and the run starts without one
    def level(value):
        return f"pwl(0 0 {RAMP_NS}n {value})"

    lines = [
        f"* prescaler, divide by {divide}, ptrim {code}, input {fin or 0:.4g} Hz",
        spice.header(temp),
        spice.cells(names),
        "",
        "* supplies and codes",
        f"vdd33 VDD33 0 {level(vdd33)}",
        "vps VDD33 VDD33PS 0",
        f"vdd VDD 0 {level(c['vdd'])}",
        f"vbn VBN 0 {level(f'{vbn:.5f}')}",
        f"vpt0 PT0 0 {level(bits[0])}",
        f"vpt1 PT1 0 {level(bits[1])}",
        f"vpt2 PT2 0 {level(bits[2])}",
        f"vpt3 PT3 0 {level(bits[3])}",
        "",
        "* vco follower copy, driven by the tank",
        f"vtank tank 0 {level(vdd33)}",
    ]
    for side, sign in (("p", 1), ("n", -1)):
        swing = f"sin(0 {sign * peak:.4f} {fin:.6g} 0 0 0)" if fin else "0"
        lines += [f"vtank{side} tank{side} tank {swing}"] + follower(side)
    lines += ["", "xps INP INN MCP MCN PT0 PT1 PT2 PT3 OUTP OUTN VBN VDD33PS VDD 0 prescaler",
              "cwoutp OUTP 0 10f $ wire", "cwoutn OUTN 0 10f $ wire", ""]

    if swallow:
        lines += [
            "* counters in the swallow mode",
            "xpc OUTP OUTN FBP FBN FRP FRN VBN VDD33 0 pcount",
            "xsc OUTP OUTN FRP FRN VDD MCP MCN VBN VDD33 VDD 0 scount",
            "cwmcp MCP 0 5f $ wire",
            "cwmcn MCN 0 5f $ wire",
            "cwfrp FRP 0 5f $ wire",
            "cwfrn FRN 0 5f $ wire",
        ]
    else:
        mcp, mcn = (high, low) if divide == 3 else (low, high)
        lines += [
            "* modulus level and the counters' clock inputs",
            f"vmcp MCP 0 {level(f'{mcp:.4f}')}",
            f"vmcn MCN 0 {level(f'{mcn:.4f}')}",
        ]
        # the pcount clock buffer and the three scount clock pairs
        lines += clock_loads()

    saved = "v(INP) v(INN) v(OUTP) v(OUTN) i(vps)"
    vectors = "input output supply"
    if swallow:
        saved += " v(MCP) v(MCN) v(xps.dp) v(xps.dn) v(xps.fp) v(xps.fn)"
        vectors += " select mux_d mux_f"
    lines += [
        "",
        "* a start from the ring's balanced point would wait on numerical noise",
        ".ic v(xps.ap)=0.2 v(xps.an)=0",
        f".save {saved}",
        # KLU takes a third off the extracted ring's runs and gave the same edges to the picosecond
        OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
        "let input = v(INP) - v(INN)",
        "let output = v(OUTP) - v(OUTN)",
        "let supply = abs(i(vps))",
    ]
    if swallow:
        lines += [
            "let select = v(MCP) - v(MCN)",
            "let mux_d = v(xps.dp) - v(xps.dn)",
            "let mux_f = v(xps.fp) - v(xps.fn)",
        ]
    lines += [
        f"wrdata wave.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(text, folder):
    """One deck of this module in its folder, made again with the default solver where KLU stalls."""
    try:
        spice.run(text, folder)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower() or OPTIONS not in text:
            raise
        print(f"{folder}: timestep too small, run again without KLU", file=sys.stderr)
        spice.run(text.replace(OPTIONS, FALLBACK), folder)


def simulate(name, text):
    folder = spice.folder(f"prescaler_bench/{name}")
    run(text, folder)
    return drop_repeats(spice.table(folder / "wave.txt"))


def drop_repeats(data):
    """The columns without samples that repeat the previous time point.

    ngspice can write the stop time twice. A time that goes backwards is kept, so the lock check still fails on it.
    """
    time_axis = data[next(iter(data))]
    keep = np.concatenate([[True], np.diff(time_axis) != 0])
    return {name: column[keep] for name, column in data.items()}


def free_running(vbn, code, divide, temp=None):
    """Free-running output frequency in GHz and mean supply current in A, with the follower at DC."""
    stop = FREE_NS * 1e-9
    name = f"free{divide}_code{code}" + ("" if temp is None else f"_{temp:g}c")
    data = simulate(name, deck(vbn, code, divide, stop=stop, temp=temp))
    time_axis = data[next(iter(data))]
    edges = lockcheck.rising_edges(time_axis, data["output"])
    edges = edges[edges > stop / 2]
    if edges.size < 4:
        raise spice.SimulationError(f"ring at code {code}, divide by {divide}, does not oscillate")
    late = time_axis > stop / 2
    return (edges.size - 1) / (edges[-1] - edges[0]) / 1e9, float(np.mean(data["supply"][late]))


def static_lock(vbn, code, divide, fin_ghz, peak, tag="", temp=None):
    text = deck(vbn, code, divide, fin_ghz * 1e9, STATIC_NS * 1e-9, temp=temp, peak=peak)
    data = simulate(f"div{divide}{tag}_{fin_ghz:.1f}", text)
    time_axis = data[next(iter(data))]
    return lockcheck.judge(time_axis, data["input"], data["output"], divide)["locked"]


def swallow_run(vbn, code, fin_ghz, peak, tag=""):
    """Lock of the swallow pattern and the least select margin in seconds, over the frames after settling."""
    stop = FRAMES * FRAME_INPUTS / (fin_ghz * 1e9)
    data = simulate(f"swallow{tag}_{fin_ghz:.1f}", deck(vbn, code, 2, fin_ghz * 1e9, stop, swallow=True, peak=peak))
    return swallow_verdict(data)


def swallow_verdict(data):
    time_axis = data[next(iter(data))]
    start = SETTLE_FRAMES / FRAMES
    verdict = lockcheck.judge(time_axis, data["input"], data["output"], FRAME_INPUTS, period=FRAME_OUTPUTS,
                              start=start)
    begin = time_axis[0] + start * (time_axis[-1] - time_axis[0])
    # a select crossing in the last output cycles may have no ring edge after it before the run stops
    period = np.mean(np.diff(lockcheck.rising_edges(time_axis, data["input"])))
    end = time_axis[-1] - 2 * OUTPUT_RATIO * period
    margins = lockcheck.select_margins(time_axis, data["select"], {"d": data["mux_d"], "f": data["mux_f"]},
                                       begin=begin, end=end)
    return verdict["locked"], float(margins.min())


def point_name(fin_ghz):
    return f"{fin_ghz:.1f}".replace(".", "p")


def search(check, grid, pool=None):
    """Lock on a grid, outward from the target, stopping each way at the first unlocked point."""
    centre = grid.index(TARGET)
    locked = [False] * len(grid)
    locked[centre] = check(grid[centre])
    if not locked[centre]:
        return locked
    sides = [list(range(centre - 1, -1, -1)), list(range(centre + 1, len(grid)))]
    mapper = pool.map if pool else map
    while any(sides):
        batch = [side.pop(0) for side in sides if side]
        for i, result in zip(batch, mapper(lambda i: check(grid[i]), batch)):
            locked[i] = result
            if not result:
                sides[0 if i < centre else 1].clear()
    return locked


def pick_code(free):
    """Code whose doubled free-running divide-by-2 frequency is nearest the target."""
    return min(free, key=lambda code: (abs(2 * free[code] - TARGET), code))


def neighbours(free):
    """The codes on either side of the target among a search's runs, {code: divide-by-2 GHz}. A small shift of
    the ring moves the rule's pick between these two."""
    if not free:
        raise ValueError("no free-running runs")
    above = [code for code, ghz in free.items() if 2 * ghz >= TARGET]
    below = [code for code, ghz in free.items() if 2 * ghz < TARGET]
    return sorted(({max(above)} if above else set()) | ({min(below)} if below else set()))


def search_code(free_ghz, codes=CODES):
    """The code that pick_code would take among all codes, by bisection on a ring that slows with the code.

    free_ghz(code) gives the divide-by-2 free-running frequency in GHz. Returns the code and the frequency
    of every code that was run. The bisection keeps the last code at or above the target and the first code
    below it, so the two neighbours of the target are always among the runs and about log2 of the codes
    are run. A run that does not fall with the code raises, because the bisection would then pick blind.
    """
    codes = list(codes)
    if not codes or codes != sorted(set(codes)):
        raise ValueError(f"codes must be distinct and rising, not {codes}")
    free = {}

    def run(index):
        code = codes[index]
        free[code] = float(free_ghz(code))
        if not np.isfinite(free[code]):
            raise ValueError(f"free-running frequency at code {code} is {free[code]}")
        return free[code]

    # fast is the last index at or above the target, slow the first below it; the ends stand outside
    fast, slow = -1, len(codes)
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if 2 * run(middle) >= TARGET:
            fast = middle
        else:
            slow = middle

    ran = sorted(free)
    falling = [free[a] > free[b] for a, b in zip(ran, ran[1:])]
    if not all(falling):
        table = ", ".join(f"{code}: {free[code]:.4f}" for code in ran)
        raise ValueError(f"free-running frequency does not fall with the code ({table} GHz)")
    near = {codes[i]: free[codes[i]] for i in (fast, slow) if 0 <= i < len(codes)}
    return pick_code(near), free


# bisection of a static lock edge
RESOLUTION = 0.05
FIRST_STEP = 1.0
BOUNDS = (2.0, 30.0)
MAX_RUNS = 16


class EdgeError(RuntimeError):
    pass


def find_edge(check, inside, direction, step=FIRST_STEP, resolution=RESOLUTION, bound=None, max_runs=MAX_RUNS):
    """Last locked and first unlocked input frequency (GHz) going from inside in the given direction.

    inside must be a locked frequency. The search steps out with doubling steps until a run does not lock,
    then halves the gap until it is at most resolution. None in place of the unlocked end means that every
    run out to the bound locked. Where the lock is not contiguous near its edge, the result is one boundary
    of it, set by where the search starts.
    """
    if direction not in (-1, 1):
        raise ValueError("direction must be -1 or +1")
    if step <= 0 or resolution <= 0 or max_runs < 1:
        raise ValueError("bad search settings")
    if bound is None:
        bound = BOUNDS[0] if direction < 0 else BOUNDS[1]
    if (bound - inside) * direction <= 0:
        raise ValueError(f"bound {bound} does not lie outside {inside} in direction {direction}")

    runs = 0
    locked, unlocked = inside, None

    # bracket
    while unlocked is None:
        trial = inside + direction * step
        if (trial - bound) * direction >= 0:
            trial = bound
        if runs == max_runs:
            raise EdgeError(f"no unlocked point within {max_runs} runs from {inside} GHz")
        runs += 1
        if check(round(trial, 4)):
            locked = trial
            if trial == bound:
                return round(locked, 4), None, runs
            step *= 2
        else:
            unlocked = trial

    # bisection
    while abs(unlocked - locked) > resolution * (1 + 1e-9):
        if runs == max_runs:
            raise EdgeError(f"edge between {locked:.4f} and {unlocked:.4f} GHz after {max_runs} runs")
        runs += 1
        middle = round(0.5 * (locked + unlocked), 4)
        if check(middle):
            locked = middle
        else:
            unlocked = middle
    return round(locked, 4), round(unlocked, 4), runs


def static_check(vbn, code, divide, folder, peak):
    """Lock of one static run at fin GHz, judged as the prescaler bench judges its grid points."""
    def check(fin_ghz):
        text = deck(vbn, code, divide, fin_ghz * 1e9, STATIC_NS * 1e-9, peak=peak)
        path = spice.folder(f"{folder}/div{divide}_{fin_ghz:.4f}".replace(".", "p"))
        run(text, path)
        data = drop_repeats(spice.table(path / "wave.txt"))
        time_axis = data[next(iter(data))]
        locked = lockcheck.judge(time_axis, data["input"], data["output"], divide)["locked"]
        print(f"div{divide} {fin_ghz:.4f} GHz {'locked' if locked else 'not locked'}", file=sys.stderr)
        return locked
    return check
