"""Short runs of the feedback path at the corner: its delay from the tank to FB at the PFD, and the node
voltages at its stages' edges. Shared by the model and loop benches."""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import phase  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
import tank_swing  # noqa: E402

BLOCKS = ["prescaler", "pcount", "scount", "cml2cmos", "pfd", "div4"]
N = 31

# ring response: two copies of the prescaler at divide-by-2 behind the follower, one with its drive
# delayed in small steps. A step this small keeps the ring's response linear and is still about
# twenty times the difference of the two copies' edges between the steps.
STEP = 4e-12
STEP_WIDTH = 3e-12
FIRST_STEP = 3e-9
STEPS = 4
# the ring settles within about 0.5 ns of a step at tt; each later step lands a quarter of a ring
# half-period further into its cycle, so that the samples of the four responses interleave
STEP_SPACING = 1.2e-9
SETTLED = 0.1

# whole path: the cml2cmos coupling node centres itself within about 20 ns of the first FB edge, which
# comes near 7 ns, so the latency is read on the last two FB edges of a 32 ns run
PATH_STOP = 32e-9
KEEP_FRAMES = 2.3
DRIFT = 2e-12

# a moved edge is matched to a base edge within this share of an input period
MATCH = 0.4


class PathError(spice.SimulationError):
    pass


def tank_peak(temp=None):
    """The loaded VCO's tank swing a side at this corner, with the die at temp when one is given, and the
    corner whose band a crossing borrows for it."""
    _, near = tank_swing.band()
    return tank_swing.peak(temp), near


def step_times(fin, count=STEPS):
    """Centres of the drive's delay steps."""
    spacing = (round(STEP_SPACING * fin) + 0.25) / fin
    return [FIRST_STEP + k * spacing for k in range(count)]


def drive(name, fin, peak, steps):
    """Tank voltages of one copy: the corner's swing around VDD33, delayed by STEP at each step time."""
    delay = " + ".join(f"0.5*(1+tanh((time-{t:.6e})/{STEP_WIDTH:.3e}))" for t in steps) or "0"
    phase_arg = f"{2 * math.pi * fin:.9e}*(time - {STEP:.3e}*({delay}))" if steps else \
        f"{2 * math.pi * fin:.9e}*time"
    return [f"b{name}p tankp{name} tank v = {peak:.4f}*sin({phase_arg})",
            f"b{name}n tankn{name} tank v = {-peak:.4f}*sin({phase_arg})"]


def supplies(vbn, code, swallow):
    """Ramped supplies, tail bias and codes, from zero, since the operating point of these decks fails at
    some corners."""
    c, high, low = ring.levels()
    bits = [c["vdd"] if (code >> k) & 1 else 0.0 for k in range(4)]

    def level(value):
        return f"pwl(0 0 {ring.RAMP_NS}n {value})"

    lines = [f"vdd33 VDD33 0 {level(c['vdd33'])}", f"vdd VDD 0 {level(c['vdd'])}",
             f"vbn VBN 0 {level(f'{vbn:.5f}')}", f"vtank tank 0 {level(c['vdd33'])}"]
    lines += [f"vpt{k} PT{k} 0 {level(b)}" for k, b in enumerate(bits)]
    if swallow:
        lines += [f"vs S 0 {level(c['vdd'])}", "vref REF 0 0"]
    else:
        lines += [f"vmcp MCP 0 {level(f'{low:.4f}')}", f"vmcn MCN 0 {level(f'{high:.4f}')}"]
    return lines


def transient(fin, stop, keep_from=0.0):
    step = float(f"{ring.OUTPUT_RATIO / (ring.STEPS * fin):.4e}")
    stop = (np.ceil(stop / step) + 0.5) * step
    return [".options method=trap", ".control", f"tran {step:.4e} {stop:.6e} {keep_from:.6e} {step:.4e} uic",
            "set filetype=binary", "write path.raw", ".endc", ".end", ""]


def ring_deck(vbn, code, fin, steps, stop):
    """Two copies of the prescaler at divide-by-2 behind the follower with the counters' clock loads, the
    second with its drive delayed at each step."""
    peak, _ = tank_peak()
    lines = [f"* ring response, ptrim {code}, input {fin:.6g} Hz, drive delayed {STEP * 1e12:g} ps a step",
             spice.header(), spice.cells(["prescaler"]),
             ".subckt ring tankp tankn OUTP OUTN MCP MCN PT0 PT1 PT2 PT3 VBN VDD33 VDD",
             *ring.follower("p"), *ring.follower("n"),
             "xps INP INN MCP MCN PT0 PT1 PT2 PT3 OUTP OUTN VBN VDD33 VDD 0 prescaler",
             "cwoutp OUTP 0 10f $ wire", "cwoutn OUTN 0 10f $ wire",
             *ring.clock_loads(), ".ends ring", "",
             *supplies(vbn, code, False)]
    for k, times in enumerate(([], steps)):
        lines += drive(str(k), fin, peak, times)
        lines += [f"x{k} tankp{k} tankn{k} outp{k} outn{k} MCP MCN PT0 PT1 PT2 PT3 VBN VDD33 VDD ring",
                  f".ic v(x{k}.xps.ap)=0.2 v(x{k}.xps.an)=0"]
    lines.append(".save time v(outp0) v(outn0) v(outp1) v(outn1)")
    return "\n".join(lines + transient(fin, stop))


def path_subckt():
    """The feedback path as the top level wires it, behind the VCO's follower copy, into the PFD's FB input."""
    lines = [".subckt fbpath tankp tankn REF FBCK PT0 PT1 PT2 PT3 S VBN VDD33 VDD"]
    lines += ring.follower("p") + ring.follower("n")
    lines += [
        "xps INP INN MCP MCN PT0 PT1 PT2 PT3 PCKP PCKN VBN VDD33 VDD 0 prescaler",
        "xpc PCKP PCKN FBP FBN FRP FRN VBN VDD33 0 pcount",
        "xsc PCKP PCKN FRP FRN S MCP MCN VBN VDD33 VDD 0 scount",
        "xc2c FBP FBN FBCK VBN VDD33 VDD 0 cml2cmos",
        "xpfd REF FBCK UP UPB DN DNB VDD 0 pfd",
        "xd4fb FBCK FBQ0 FBQ1 VDD 0 div4",
        "cw_pckp PCKP 0 10f $ wire",
        "cw_pckn PCKN 0 10f $ wire",
        "cw_mcp MCP 0 5f $ wire",
        "cw_mcn MCN 0 5f $ wire",
        "cw_frp FRP 0 5f $ wire",
        "cw_frn FRN 0 5f $ wire",
        "cw_fbp FBP 0 10f $ wire",
        "cw_fbn FBN 0 10f $ wire",
        "cw_fbck FBCK 0 15f $ wire",
        "cw_up UP 0 5f $ wire",
        "cw_dn DN 0 5f $ wire",
        "cw_upb UPB 0 5f $ wire",
        "cw_dnb DNB 0 5f $ wire",
        "clq0 FBQ0 0 5f",
        "clq1 FBQ1 0 5f",
        ".ends fbpath",
    ]
    return lines


def path_deck(vbn, code, fin, stop, keep_from):
    """The whole path in the swallow mode with REF held low, every node kept from keep_from on."""
    peak, _ = tank_peak()
    lines = [f"* feedback path, ptrim {code}, input {fin:.6g} Hz", spice.header(), spice.cells(BLOCKS),
             *path_subckt(), "", *supplies(vbn, code, True), *drive("0", fin, peak, []),
             "x0 tankp0 tankn0 REF fbck0 PT0 PT1 PT2 PT3 S VBN VDD33 VDD fbpath",
             ".ic v(x0.xps.ap)=0.2 v(x0.xps.an)=0"]
    return "\n".join(lines + transient(fin, stop, keep_from))


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise PathError(f"{path}: raw file missing or empty")
    data = path.read_bytes()
    head, found, body = data.partition(b"Binary:\n")
    if not found:
        raise PathError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    names, points, count, flags = [], None, None, ""
    for k, line in enumerate(lines):
        if line.startswith("Flags:"):
            flags = line
        elif line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in lines[k + 1:k + 1 + (count or 0)]]
    if "real" not in flags or not names or len(names) != count or not points:
        raise PathError(f"{path}: garbled raw header")
    values = np.frombuffer(body, dtype="<f8")
    if values.size != points * count:
        raise PathError(f"{path}: {values.size} values for {points} points of {count}")
    table = values.reshape(points, count)
    keep = np.concatenate([[True], np.diff(table[:, 0]) > 0])
    return {name: table[keep, i] for i, name in enumerate(names)}


def vector(waves, node):
    for name in (node.lower(), f"v({node.lower()})"):
        if name in waves:
            return waves[name]
    raise PathError(f"no vector for node {node}")


def crossings(t, v, rising=None):
    """Zero crossings of a difference, rising, falling or both."""
    if rising is None:
        return np.sort(np.concatenate([phase.edges(t, v, 0.0), phase.edges(t, v, 0.0, rising=False)]))
    return phase.edges(t, v, 0.0, rising=rising)


def matched(base, moved, tolerance):
    """Each base edge and the moved copy's nearest edge, where one lies within tolerance."""
    base, moved = np.asarray(base, float), np.asarray(moved, float)
    if moved.size == 0:
        raise PathError("the stepped copy has no edges")
    index = np.clip(np.searchsorted(moved, base), 1, max(moved.size - 1, 1))
    nearer = np.where(np.abs(moved[index - 1] - base) <= np.abs(moved[np.minimum(index, moved.size - 1)] - base),
                      index - 1, np.minimum(index, moved.size - 1))
    shift = moved[nearer] - base
    if np.any(np.abs(shift) > tolerance):
        raise PathError("an edge of the stepped copy is not within tolerance of the base copy's")
    return shift


def judged(base, steps, end, fin):
    """The base copy's edges from half a step spacing ahead of the first step, less those so near the run's
    end that the moved copy's edge may fall after it."""
    base = np.asarray(base, float)
    return base[(base > steps[0] - STEP_SPACING / 2) & (base < end - MATCH / fin)]


def response(ring_base, ring_moved, steps, step, spacing):
    """The ring output's share of each delay step against the time from the step to each base edge.

    Each edge carries the steps that came before it in full, less the part of the last one that has
    not yet reached it."""
    ring_base = np.asarray(ring_base, float)
    shift = matched(ring_base, ring_moved, MATCH * spacing) / step
    lags, shares = [], []
    steps = np.asarray(steps, float)
    for k, at in enumerate(steps):
        end = steps[k + 1] if k + 1 < steps.size else np.inf
        mine = (ring_base > at) & (ring_base < end)
        lags.append(ring_base[mine] - at)
        shares.append(shift[mine] - k)
    return np.concatenate(lags), np.concatenate(shares)


def mean_lag(lags, shares, settled=SETTLED):
    """Mean latency of a step response: the area above it, from zero lag to where it has settled.

    The response is taken as zero at zero lag and linear between samples. It must reach within settled
    of one, and stay there, or the run was too short or the path is not linear."""
    lags, shares = np.asarray(lags, float), np.asarray(shares, float)
    if lags.ndim != 1 or lags.shape != shares.shape or lags.size < 4:
        raise PathError("a step response needs four or more samples")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(shares))) or np.any(lags <= 0):
        raise PathError("step response samples must be finite and after the step")
    order = np.argsort(lags)
    lags, shares = lags[order], shares[order]
    late = np.abs(shares - 1) <= settled
    if not late[-1]:
        raise PathError(f"the step response ends at {shares[-1]:.3f}, not settled at 1")
    last_out = np.nonzero(~late)[0]
    end = lags[last_out[-1] + 1] if last_out.size else lags[0]
    inside = lags <= end
    x = np.concatenate([[0.0], lags[inside]])
    y = np.concatenate([[0.0], shares[inside]])
    return float(np.sum(0.5 * ((1 - y[:-1]) + (1 - y[1:])) * np.diff(x)))


def clocking_edge(ring_rising, clock_rising, latch_edges, fb_edge):
    """The ring's rising edge that clocks the retiming latch into a given FB edge: the last latch output
    edge before FB, the last rising latch clock before that, and the last rising ring edge before that."""
    def last_before(edges, at):
        edges = np.asarray(edges, float)
        earlier = edges[edges < at]
        if earlier.size == 0:
            raise PathError("no edge ahead of the FB edge's cause")
        return float(earlier[-1])
    latch = last_before(latch_edges, fb_edge)
    return last_before(ring_rising, last_before(clock_rising, latch))


def ring_lag(vbn, code, fin, folder):
    """Mean latency of the ring's output edges after a delay of the tank, and its step response."""
    steps = step_times(fin)
    path = Path(folder)
    spice.run(ring_deck(vbn, code, fin, steps, steps[-1] + STEP_SPACING), path, name="ring.sp")
    waves = read_raw(path / "path.raw")
    t = waves["time"]
    base = crossings(t, vector(waves, "outp0") - vector(waves, "outn0"))
    moved = crossings(t, vector(waves, "outp1") - vector(waves, "outn1"))
    base = judged(base, steps, t[-1], fin)
    if base.size < 8:
        raise PathError(f"{path}: the ring does not run")
    lags, shares = response(base, moved, steps, STEP, 1 / fin)
    return mean_lag(lags, shares), lags, shares


def path_run(vbn, code, fin, folder):
    """Waveforms of the whole path over its last frames, with every node."""
    path = Path(folder)
    keep_from = PATH_STOP - KEEP_FRAMES * N / fin
    spice.run(path_deck(vbn, code, fin, PATH_STOP, keep_from), path, name="path.sp")
    return read_raw(path / "path.raw")


def counter_latency(waves, fin, vdd):
    """Time from the ring's rising edge that clocks FB's retiming latch to FB at the PFD, on the last
    two FB edges, which must agree within DRIFT."""
    t = waves["time"]
    fb = phase.edges(t, vector(waves, "fbck0"), vdd / 2)
    if fb.size < 2 or abs(fb[-1] - fb[-2] - N / fin) > 0.25 / fin:
        raise PathError(f"FB does not come every {N} tank cycles at the end of the path run")
    ring_edges = crossings(t, vector(waves, "x0.pckp") - vector(waves, "x0.pckn"), True)
    clock = crossings(t, vector(waves, "x0.xpc.clkp") - vector(waves, "x0.xpc.clkn"), True)
    latch = crossings(t, vector(waves, "x0.xpc.fbsp") - vector(waves, "x0.xpc.fbsn"), True)
    latency = [edge - clocking_edge(ring_edges, clock, latch, edge) for edge in fb[-2:]]
    if abs(latency[1] - latency[0]) > DRIFT:
        raise PathError(f"the counters' latency still moves by {abs(latency[1] - latency[0]) * 1e12:.1f} ps "
                        "a frame at the end of the path run")
    return float(latency[1]), fb


def path_delay(vbn, code, fin, folder, pool=None):
    """Mean latency from the tank to FB at the PFD's input: the ring's own, from the step runs, and the
    counters' and cml2cmos's from the whole path's run. Returns the figures and the path run's waveforms."""
    folder = Path(folder)
    ring_job = pool.submit(ring_lag, vbn, code, fin, folder / "ring") if pool else None
    waves = path_run(vbn, code, fin, folder / "path")
    counters, fb = counter_latency(waves, fin, spice.corner()["vdd"])
    ring_mean, lags, shares = ring_job.result() if ring_job else ring_lag(vbn, code, fin, folder / "ring")
    return {"path_delay": ring_mean + counters, "ring": ring_mean, "counters": counters,
            "lags": lags, "shares": shares, "fb": fb}, waves
