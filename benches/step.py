"""Phase step of the reference in the loop bench, and the comparison with the behavioural loop."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import charge  # noqa: E402
import feedback_path  # noqa: E402
import oscillator  # noqa: E402
import phase  # noqa: E402
import presets  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

SIZE = 50e-12
AMPLITUDE = 0.4

# The step comes before the third REF edge after the first valid one, when the kicked tank has
# reached its amplitude, and leaves ten responses in a run of twelve cycles.
CYCLES = 3
LEAST = 5

# the model starts this long before the first valid pair of edges, with the pump off
LEAD = 0.5e-9

PUMP_BLOCKS = ["refbuf", "pfd", "cp", "lf", "bias"]
PUMP_POINT = re.compile(r"^pump_charge\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def quiet_time(ref_delay, before, f_ref, start_phase=-90.0):
    """The last minimum of the reference sine ahead of the given time."""
    period = 1 / f_ref
    first = ref_delay + ((-90.0 - start_phase) / 360.0) % 1.0 * period
    count = math.floor((before - first) / period)
    if count < 0:
        raise ValueError("no minimum of the reference before the requested edge")
    return first + count * period


def values(ref_delay, at, size, f_ref, start_phase=-90.0, amplitude=AMPLITUDE):
    """Amplitude and phase in degrees of the series sine that delays the reference sine by size from
    time at on.

    The sum of the two sines is exactly the delayed sine after at. It is continuous only where at
    lies half the step after a peak or a trough, which quiet_time gives."""
    omega = 2 * math.pi * f_ref
    theta = omega * (at - ref_delay) + math.radians(start_phase) - omega * size / 2 - math.pi / 2
    if abs(math.sin(theta)) > 1e-6:
        raise ValueError("the step would jump the reference: place it half the step after a peak or trough")
    return 2 * amplitude * math.sin(omega * size / 2), math.degrees(theta) % 360


def source(ref_delay, at, size, f_ref, start_phase=-90.0, amplitude=AMPLITUDE):
    """Series source line of the step."""
    height, theta = values(ref_delay, at, size, f_ref, start_phase, amplitude)
    return f"vstep refstep refsrc sin(0 {height:.9g} {f_ref:g} {at:.9e} 0 {theta:.6f})"


def placed(ref_delay, ref_edge, f_ref, size=SIZE, cycles=CYCLES):
    """Time of the step for a run whose first valid REF edge is ref_edge."""
    return quiet_time(ref_delay, ref_edge + cycles / f_ref, f_ref) + size / 2


# comparison

def _run(name, times, errors):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or errors.ndim != 1 or times.size != errors.size:
        raise ValueError(f"{name}: REF times and errors must be 1-D and of equal length")
    if times.size == 0:
        raise ValueError(f"{name}: no edges")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError(f"{name}: contains NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: REF times must increase")
    return times, errors


def paired(transistor, model, at, period, least=LEAST):
    """Errors of the two runs at the REF edges after time at that both runs reached."""
    t_a, e_a = _run("transistor", *transistor)
    t_b, e_b = _run("model", *model)
    if not (math.isfinite(at) and math.isfinite(period) and period > 0):
        raise ValueError("step time and period must be finite, the period positive")
    end = min(t_a[-1], t_b[-1])
    keep_a = (t_a > at) & (t_a <= end + period / 4)
    keep_b = (t_b > at) & (t_b <= end + period / 4)
    t_a, e_a, t_b, e_b = t_a[keep_a], e_a[keep_a], t_b[keep_b], e_b[keep_b]
    if t_a.size != t_b.size or np.any(np.abs(t_a - t_b) > period / 4):
        raise ValueError("the two runs do not give the same REF edges after the step")
    if t_a.size < least:
        raise ValueError(f"{t_a.size} responses after the step, {least} needed")
    return t_a, e_a, e_b


def agreement_pct(transistor, model, at, size, period, least=LEAST):
    """Largest difference of the two phase-error responses after the step, in percent of the step.

    Each run is given as its REF edge times and the FB minus REF error at each."""
    if not (math.isfinite(size) and size != 0):
        raise ValueError("the step must be finite and not zero")
    _, e_a, e_b = paired(transistor, model, at, period, least)
    return float(100 * np.max(np.abs(e_a - e_b)) / abs(size))


def state(waves, at):
    """Filter node voltages of the transistor run at time at."""
    t = waves["time"]
    if not t[0] <= at <= t[-1]:
        raise spice.SimulationError("the model's start lies outside the transistor run")
    found = {}
    for name, column in (("vcp", "v(xdut.vcp)"), ("n1", "v(xdut.xlf.n1)"), ("vtune", "v(xdut.vtune)")):
        if column not in waves:
            raise spice.SimulationError(f"{column} was not saved in the transistor run")
        found[name] = float(np.interp(at, t, waves[column]))
    return found


# VCO with lf on VTUNE

# The tank's swing reaches VTUNE through the varactor, and lf leaves tens of millivolts of it there,
# where the vco bench's 1 pF leaves almost none. The ripple moves the tank about 14 MHz at tt, so
# the model's VCO is measured with lf between the set voltage and VTUNE, and run long enough for
# the tank's bias to settle.
TUNE_SPAN = 0.05
VCO_SETTLE, VCO_STOP = "6n", "8n"


def vco_deck(band, vtunes, options="", nodeset=None):

    text = oscillator.deck(band, vtunes, options, nodeset=nodeset)
    swaps = [("rset vset vtune 1k\nctune vtune VSS 1p\n", "xlfset vset vtune VSS lf\n", 1),
             (f"tran {oscillator.STEP} {oscillator.STOP} {oscillator.SETTLE}\n", f"tran {oscillator.STEP} {VCO_STOP} {VCO_SETTLE}\n",
              len(vtunes))]
    for old, new, count in swaps:
        if text.count(old) != count:
            raise spice.SimulationError(f"the vco bench's deck no longer holds {old.strip()!r} {count} times")
        text = text.replace(old, new)
    if not re.search(r"^\.subckt lf\b", text, re.M | re.I):
        title, rest = text.split("\n", 1)
        text = "\n".join([title, spice.cells(["lf"]), rest])
    return text


def vco_curve(band, vtune, name="loop_vco_lf"):
    """Settled frequency at VTUNE and a span either side, with every attempt of the vco bench."""
    import tuning

    vtunes = [vtune - TUNE_SPAN, vtune, vtune + TUNE_SPAN]
    stop = float(VCO_STOP[:-1]) * 1e-9
    path = spice.folder(name)
    for old in path.glob("point*.txt"):
        old.unlink()
    seed = None
    for attempt, (seeded, options) in enumerate(oscillator.ATTEMPTS):
        if seeded and seed is None:
            seed = oscillator.operating_point(band, vtune, path) or {}
        try:
            spice.run(vco_deck(band, vtunes, options, seed if seeded else None), path, name=f"deck{attempt}.sp")
        except spice.SimulationError:
            if attempt == len(oscillator.ATTEMPTS) - 1:
                raise
        if all(oscillator.complete(path / f"point{i}.txt", stop) for i in range(len(vtunes))):
            break
        for old in path.glob("point*.txt"):
            old.unlink()
    freqs = []
    for i in range(len(vtunes)):
        wave = spice.table(path / f"point{i}.txt")
        names = list(wave)
        freqs.append(tuning.frequency(wave["time"], wave[names[1]]))
    fit = np.polyfit(vtunes, freqs, 2)
    return {"f0": float(np.polyval(fit, vtune)), "kvco": float(np.polyval(np.polyder(fit), vtune)),
            "kvco2": float(fit[0]), "v0": float(vtune)}


# small-signal loads on the filter's two ends

LOAD_FREQUENCY = 100e6


def load_capacitance(log):
    """Capacitance from the real and imaginary parts of the AC current that a deck prints."""
    found = spice.figures(log)
    if "iload_im" not in found or "iload_re" not in found:
        raise spice.SimulationError("the load run printed no AC current")
    current = complex(found["iload_re"], found["iload_im"])
    if not math.isfinite(abs(current)) or current.imag <= 0:
        raise spice.SimulationError(f"the load run gave no capacitive current ({current})")
    return current.imag / (2 * math.pi * LOAD_FREQUENCY)


AC_CONTROL = [".control", f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}",
              "let iload_re = real(-i(vload))", "let iload_im = imag(-i(vload))",
              'echo "iload_re = $&iload_re"', 'echo "iload_im = $&iload_im"', ".endc", ".end", ""]


def pump_load(corner, code, vtune, name="loop_pump_load"):
    """Capacitance that the idle pump adds on VCP at the loop's code and VTUNE."""
    vdd, vdd33 = corner["vdd"], corner["vdd33"]
    lines = ["* pump output capacitance", spice.header(), spice.cells(["cp", "bias"]),
             f"vdd33 vdd33 0 {vdd33}", f"vdd vdd 0 {vdd}",
             "vup UP 0 0", f"vupb UPB 0 {vdd}", "vdn DN 0 0", f"vdnb DNB 0 {vdd}", "vpre PRESET 0 0",
             f"vload OUT 0 dc {vtune} ac 1"]
    lines += [f"vi{k} I{k} 0 {vdd * ((code >> k) & 1)}" for k in range(4)]
    lines += ["xbias VBN IBCP VMID VBVAR vdd33 vdd 0 bias",
              "xcp UP UPB DN DNB I0 I1 I2 I3 PRESET VMID IBCP OUT vdd33 vdd 0 cp"]
    return load_capacitance(spice.run("\n".join(lines + AC_CONTROL), spice.folder(name)))


def vtune_load(band, vtune, name="loop_vtune_load"):
    """Capacitance of the VCO's VTUNE input at its operating point, tank at rest."""

    text = oscillator.deck(band, [vtune], prescaler=False)
    swaps = [(f"vset vset VSS {vtune}\nrset vset vtune 1k\nctune vtune VSS 1p\ncw1 vtune VSS 20f $ wire\n",
              f"vload vtune VSS dc {vtune} ac 1\n"),
             (".control\nop\nprint all\n.endc\n.end\n", "\n".join(AC_CONTROL))]
    for old, new in swaps:
        if text.count(old) != 1:
            raise spice.SimulationError(f"the vco bench's deck no longer holds {old.splitlines()[0]!r}")
        text = text.replace(old, new)
    return load_capacitance(spice.run(text, spice.folder(name)))


def wire(node):
    """Estimated wire load on a top-level node of clockgen."""
    text = (spice.ROOT / "ip" / "clockgen.spice").read_text()
    found = re.findall(rf"^cw_\w+\s+{node}\s+VSS\s+(\d+(?:\.\d+)?)f\s+\$ wire", text, re.M)
    if len(found) != 1:
        raise spice.SimulationError(f"ip/clockgen.spice: {len(found)} wire loads on {node}, one expected")
    return float(found[0]) * 1e-15


# pump offset from the pump bench's own deck at the loop's code and VTUNE

def pump_deck(corner, code, vtune, path=spice.ROOT / "benches" / "pump.sp"):
    text = Path(path).read_text()
    lines = text.splitlines()
    title, body = lines[0], [line for line in lines[1:] if not line.startswith((".lib ", ".include "))]
    blocks = re.findall(r"^\.include \S*/(\w+)\.spice$", text, re.M)
    if sorted(blocks) != sorted(PUMP_BLOCKS) or not re.search(r"^\.lib ", text, re.M):
        raise spice.SimulationError(f"{path}: the deck no longer includes the kit and {', '.join(PUMP_BLOCKS)}")
    text = "\n".join([title, spice.header(), spice.cells(PUMP_BLOCKS)] + body) + "\n"

    vdd = corner["vdd"]
    swaps = [(r"^\.param vdd=\S+ vdd33=\S+$", f".param vdd={vdd} vdd33={corner['vdd33']}")]
    swaps += [(rf"^vi{k} i{k} 0 \S+$", f"vi{k} i{k} 0 {vdd * ((code >> k) & 1)}") for k in range(4)]
    swaps.append((r"^foreach level [\d. ]+$", f"foreach level {vtune:.4f}"))
    for pattern, line in swaps:
        text, found = re.subn(pattern, line, text, flags=re.M)
        if found != 1:
            raise spice.SimulationError(f"{path}: no single line matches {pattern}")
    return text


def pump_offset(corner, code, vtune, name="loop_pump_offset"):
    """Static phase error of refbuf, PFD and pump at one VTUNE, FB minus REF at zero charge."""
    log = spice.run(pump_deck(corner, code, vtune), spice.folder(name), minutes=10)
    runs = [(float(lag), float(charge)) for _, lag, charge in PUMP_POINT.findall(log)]
    if len(runs) != charge.OFFSETS:
        raise spice.SimulationError(f"{len(runs)} pump offsets where {charge.OFFSETS} were expected")
    try:
        return charge.zero_lag(runs)
    except ValueError as error:
        raise spice.SimulationError(f"pump offset: {error}") from None


def residual_current(offset, up, down, reset, f_ref):
    """Constant current into VCP that moves the model's lock point from the one its pump currents
    and reset pulse give to the measured static offset."""
    own = reset * (down / up - 1)
    return -(offset - own) * up * f_ref


def pfd_delay(waves, vdd, start=3e-9, stop=7e-9):
    """Mean delay from REF to UP and from FB to DN in the PFD's own run, edges between start and stop."""
    t = waves["time"]
    delays = []
    for clock, output in (("v(ref)", "v(up)"), ("v(fb)", "v(dn)")):
        if clock not in waves or output not in waves:
            raise spice.SimulationError(f"the PFD run saved no {clock} or {output}")
        clocks = phase.edges(t, waves[clock], vdd / 2)
        outputs = phase.edges(t, waves[output], vdd / 2)
        for edge in clocks[(clocks > start) & (clocks < stop)]:
            after = outputs[outputs > edge]
            if after.size == 0 or after[0] - edge > 1e-9:
                raise spice.SimulationError(f"no {output} edge within 1 ns of its clock")
            delays.append(after[0] - edge)
    if len(delays) != 4:
        raise spice.SimulationError(f"{len(delays)} PFD delays where 4 were expected")
    return float(np.mean(delays))


def path_delay(n, f_ref, ptrim):
    """The feedback path's mean latency from the tank to FB at the PFD, at the given PTRIM code."""
    vbn = ring.bias_vbn(spice.folder("loop_path_vbn"))
    found, _ = feedback_path.path_delay(vbn, ptrim, n * f_ref, spice.folder("loop_path"))
    _, near = feedback_path.tank_peak()
    print(f"run loop_path: the feedback path at PTRIM {ptrim}, {found['ring'] * 1e12:.1f} ps in the ring and "
          f"{found['counters'] * 1e12:.1f} ps from the ring to FB at the PFD"
          + (f", driven at the tank swing measured here in the {near} corner's band" if near else ""))
    return found["path_delay"]


def model_values(corner, band, vtune, code, up, down, f_ref, path_delay_s):
    """Parameters of the behavioural loop from the blocks' own runs at this corner, with the feedback
    path's delay from its own run."""

    values = vco_curve(band, vtune)
    reset = presets.reset_pulse()
    delay = pfd_delay(spice.table(spice.folder(presets.PFD_FOLDER) / "pfd.txt"), corner["vdd"])
    offset = pump_offset(corner, code, vtune)
    values.update({
        "up": up, "down": down, "reset": reset, "offset": residual_current(offset, up, down, reset, f_ref),
        "pump_load": pump_load(corner, code, vtune) + wire("VCP"),
        "load": vtune_load(band, vtune) + wire("VTUNE"), "path_delay": path_delay_s,
        "pfd_delay": delay,
    })
    return values, offset


def start_drifts(times, errors, vco, size, period):
    """How far REFCK's edges and the feedback path's delay move over a run, apart from the step.

    The feedback delay is FB minus the last tank edge before it, so its change is known only
    within a tank period."""
    times, errors = _run("transistor", times, errors)
    vco = np.asarray(vco, dtype=float)
    fb = times + errors
    if times.size < 2 or vco.size < 2 or vco[0] >= fb[0] or vco[-1] < fb[-1]:
        raise ValueError("the tank edges do not cover the FB edges")
    ref = times[-1] - times[0] - (times.size - 1) * period - size
    delay = fb - vco[np.searchsorted(vco, fb) - 1]
    tank = float(np.median(np.diff(vco)))
    change = delay[-1] - delay[0]
    return float(ref), float(change - tank * round(change / tank))
