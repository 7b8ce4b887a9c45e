"""Cold start of the behavioural loop with the logic in Icarus through d_cosim, and a temperature ramp after lock."""

import math
import numbers
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for extra in (ROOT, ROOT / "benches", ROOT / "tools"):
    if str(extra) not in sys.path:
        sys.path.append(str(extra))

import filter_design  # noqa: E402
import phase  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402
from model import loop as model  # noqa: E402
from model import settle  # noqa: E402

MODULES = ("feedback", "pumpcode")
LOGIC = [ROOT / "model" / "coldstart_logic.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
TOP = "coldstart_logic"

F_REF = 400e6
BANDS = 16
CODES = 16
PUMP_CODES = 16
TEMP_RANGE = (-40.0, 125.0)

# reset release, and the longest wait for LOCK after it before a run gives up
RELEASE = 100e-9
LOCK_ALLOWANCE = 60e-6

# nominal points of the frequency nodes, which hold MHz from them
VCO_NOMINAL = 12.2e9
RING_NOMINAL = 6.1e9

# table keys: 10 V of key per band or pump code, with each curve held flat 3 V beyond its points
KEY_STEP = 10.0
KEY_FLAT = 3.0

# CLK100 0.3 ns after REF, FBQ 0.1 ns after FBCK and FB100 a further 0.15 ns
DIVIDER_DELAY = 100e-12
CLK100_BUFFER = 200e-12
FB100_BUFFER = 150e-12
# an output pulse of the PFD lasts the reset gate's delay plus the flip-flop's reset to output
FLOP_DELAY = 10e-12
FLOP_EDGE = 1e-12
DAC_EDGE = 20e-12
LOGIC_DELAY = 10e-12

LEAST_CYCLES = 100

OUTPUTS = ("p3 p2 p1 p0 en b3 b2 b1 b0 i3 i2 i1 i0 preset s lock lol st3 st2 st1 st0").split()
ANALOG = ("p3 p2 p1 p0 en b3 b2 b1 b0 i3 i2 i1 i0 preset s lock").split()
EVENTS = {
    "ref": ["refd"], "fb": ["fbd"], "lock": ["lock", "lol"], "state": ["st3", "st2", "st1", "st0"],
    "codes": ["b3", "b2", "b1", "b0", "p3", "p2", "p1", "p0", "i3", "i2", "i1", "i0", "preset"],
    "pfd": ["up", "dn"],
}
PTRIM_SEARCH = 2


def development_curves():
    """Tuning curves for runs outside the model bench.

    VMID frequencies are those of the logic testbench's VCO (11.35 GHz and 126.5 MHz a band),
    and the gain falls from 750 MHz/V at 0.30 V to 200 MHz/V at 0.85 V as the vco bench found
    at tt. They are not a simulation."""
    points = np.array([0.30, 0.4375, 0.575, 0.7125, 0.85])

    def rise(v):
        return 1050e6 * v - 500e6 * (v - 0.30) ** 2

    return {band: (points, 11.35e9 + 126.5e6 * band + rise(points) - rise(tuning.MID))
            for band in range(BANDS)}


def development_params():
    """Plausible block figures at tt for runs outside the model bench. Only the pump's currents follow a
    run, the pump's code deck at tt on its schematic (48 base and 4 code fingers of about 3.7 uA). The ring's
    delay runs from 0.7 to 1.5 times its nominal in equal ratios of 5.2 % a code, with PTRIM 7 at 6.1 GHz."""
    return {
        "tuning": development_curves(),
        "ring": {code: 6.1e9 * (1.5 / 0.7) ** ((7 - code) / 15) for code in range(CODES)},
        "edges": (11.7e9, 12.7e9, 7),
        "edges_far": (11.6e9, 12.6e9, 125.0),
        "pump": {code: ((0.30, 0.575, 0.85), [177e-6 + 14.5e-6 * code] * 3, [177e-6 + 14.5e-6 * code] * 3)
                 for code in range(PUMP_CODES)},
        "reset_pulse": 170e-12,
        "path_delay": 0.4e-9,
        "vco_tc": -60e-6,
        "ring_tc": -150e-6,
    }


DEFAULTS = {
    "temp": None, "preset_resistance": 2e3, "ramp_rate": 20.0, "hold": 2e-6, "max_step": 200e-12,
}
REQUIRED = ("tuning", "ring", "edges", "edges_far", "pump", "reset_pulse", "path_delay", "vco_tc", "ring_tc")


def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return float(value)


def _curve(name, vtunes, values):
    x = np.asarray(vtunes, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 1:
        raise ValueError(f"{name}: VTUNE points and values differ in shape")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: contains NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name}: VTUNE points must rise")
    return x, y


def settings(params):
    """Defaults laid under params, checked."""
    unknown = set(params) - set(DEFAULTS) - set(REQUIRED)
    if unknown:
        raise ValueError(f"unknown cold-start parameters: {sorted(unknown)}")
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise ValueError(f"cold-start parameters missing: {missing}")
    p = dict(DEFAULTS, **params)
    if p["temp"] is None:
        p["temp"] = spice.corner()["temp"]

    curves = p["tuning"]
    if not isinstance(curves, dict) or sorted(curves) != list(range(BANDS)):
        raise ValueError(f"tuning must hold bands 0 to {BANDS - 1}")
    p["tuning"] = {}
    for band in range(BANDS):
        x, y = _curve(f"band {band}", *curves[band])
        if np.any(y <= 0):
            raise ValueError(f"band {band}: frequencies must be positive")
        # the band search counts every band with VTUNE held at VMID
        if not x[0] - 1e-9 <= tuning.MID <= x[-1] + 1e-9:
            raise ValueError(f"band {band}: no point at or around VMID ({tuning.MID} V)")
        p["tuning"][band] = (x, y)

    ring = p["ring"]
    if not isinstance(ring, dict) or sorted(ring) != list(range(CODES)):
        raise ValueError(f"ring must hold PTRIM codes 0 to {CODES - 1}")
    p["ring"] = {code: _number(f"ring code {code}", ring[code], positive=True) for code in range(CODES)}

    try:
        low, high, code = p["edges"]
    except (TypeError, ValueError):
        raise ValueError("edges must be (low Hz, high Hz, PTRIM code)") from None
    low, high = _number("edges low", low, True), _number("edges high", high, True)
    if not low < high:
        raise ValueError("the low lock edge must lie below the high one")
    if code not in p["ring"]:
        raise ValueError(f"edges were measured at an unknown PTRIM code {code!r}")
    p["edges"] = (low, high, int(code))

    pump = p["pump"]
    if not isinstance(pump, dict) or not pump or not set(pump) <= set(range(PUMP_CODES)):
        raise ValueError(f"pump must map ICP codes 0 to {PUMP_CODES - 1} to currents")
    p["pump"] = {}
    for code in sorted(pump):
        try:
            vtunes, ups, downs = pump[code]
        except (TypeError, ValueError):
            raise ValueError(f"pump code {code}: expected (VTUNE points, up currents, down currents)") from None
        x, up = _curve(f"pump code {code} up", vtunes, ups)
        _, down = _curve(f"pump code {code} down", vtunes, downs)
        if np.any(up <= 0) or np.any(down <= 0):
            raise ValueError(f"pump code {code}: currents must be positive")
        p["pump"][code] = (x, up, down)

    for key in ("reset_pulse", "path_delay", "preset_resistance", "ramp_rate", "hold", "max_step"):
        p[key] = _number(key, p[key], positive=True)
    for key in ("vco_tc", "ring_tc", "temp"):
        p[key] = _number(key, p[key])
    if p["reset_pulse"] <= 2 * (FLOP_DELAY + FLOP_EDGE):
        raise ValueError(f"reset_pulse must exceed {2 * (FLOP_DELAY + FLOP_EDGE) * 1e12:.0f} ps")
    if not TEMP_RANGE[0] - 1 <= p["temp"] <= TEMP_RANGE[1] + 1:
        raise ValueError(f"temp {p['temp']} lies outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    p["edges_far"], p["edge_tc"] = far_edges(p["edges_far"], low, high, p["temp"])
    return p


def far_edges(measured, low, high, temp):
    """Checked far-temperature edges, and each edge's drift a degree on the straight line from temp."""
    try:
        far_low, far_high, far_temp = measured
    except (TypeError, ValueError):
        raise ValueError("edges_far must be (low Hz, high Hz, temperature C)") from None
    far_low, far_high = _number("edges_far low", far_low, True), _number("edges_far high", far_high, True)
    far_temp = _number("edges_far temperature", far_temp)
    if not far_low < far_high:
        raise ValueError("the low far lock edge must lie below the high one")
    if not TEMP_RANGE[0] - 1 <= far_temp <= TEMP_RANGE[1] + 1:
        raise ValueError(f"edges_far at {far_temp:g} C lies outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    if abs(far_temp - temp) <= 1.0:
        raise ValueError(f"edges_far at {far_temp:g} C is no other temperature than {temp:g} C")
    tc = ((far_low / low - 1) / (far_temp - temp), (far_high / high - 1) / (far_temp - temp))

    # the line runs on to the end of the range that was not measured, where the edges must not cross
    for end in TEMP_RANGE:
        moved_low, moved_high = low * (1 + tc[0] * (end - temp)), high * (1 + tc[1] * (end - temp))
        if not 0 < moved_low < moved_high:
            raise ValueError(f"the lock edges cross or vanish at {end:g} C on the line through the two temperatures")
    return (far_low, far_high, far_temp), tc


def edges_at(p, temp):
    """Lock edges (Hz) at the edges' PTRIM code with the die at temp, as feedback.va moves them."""
    low, high, _ = p["edges"]
    low_tc, high_tc = p["edge_tc"]
    return low * (1 + low_tc * (temp - p["temp"])), high * (1 + high_tc * (temp - p["temp"]))


def ramp_profile(temp, rate):
    """Elapsed locked time (us) and temperature at the corners of the ramp, from the corner's own temperature.

    The die goes to the far end of the range first and then to the other end, so that the band and
    PTRIM picked at the corner meet the whole range. A corner at one end needs one leg."""
    low, high = TEMP_RANGE
    far, near = (high, low) if high - temp >= temp - low else (low, high)
    stops = [temp, far] + ([near] if abs(near - temp) > 1.0 else [])
    elapsed = [0.0]
    for start, end in zip(stops, stops[1:]):
        elapsed.append(elapsed[-1] + abs(end - start) / rate)
    return np.array(elapsed), np.array(stops)


def _key_table(curves, step, scale, offset):
    """x and y arrays of one XSPICE pwl over keys of step volts a code, each curve flat beyond its points."""
    x, y = [], []
    for code in sorted(curves):
        points, values = curves[code]
        values = (np.asarray(values) - offset) / scale
        base = step * code
        x += [base + points[0] - KEY_FLAT] + [base + v for v in points] + [base + points[-1] + KEY_FLAT]
        y += [values[0]] + list(values) + [values[-1]]
    return x, y


def _array(values):
    return "[" + " ".join(f"{v:.9g}" for v in values) + "]"


def _pwl(name, x, y):
    return f".model {name} pwl(x_array={_array(x)} y_array={_array(y)} input_domain=1e-3 fraction=true)"


def deck(p, n, osdi):
    """Netlist of the cold start at ratio n, 30 or 31."""
    swallow = n - 30
    vco_x, vco_y = _key_table(p["tuning"], KEY_STEP, 1e6, VCO_NOMINAL)
    ring = [(p["ring"][code] - RING_NOMINAL) / 1e6 for code in range(CODES)]
    ring_x, ring_y = [-1.0] + list(range(CODES)) + [float(CODES)], [ring[0]] + ring + [ring[-1]]
    # codes missing from the pump table deliver nothing, and run() refuses a lock on one
    pump = {code: p["pump"].get(code, (np.array([tuning.MID]), np.zeros(1), np.zeros(1)))
            for code in range(PUMP_CODES)}
    up_x, up_y = _key_table({c: (v[0], v[1]) for c, v in pump.items()}, KEY_STEP, 1e-6, 0.0)
    down_x, down_y = _key_table({c: (v[0], v[2]) for c, v in pump.items()}, KEY_STEP, 1e-6, 0.0)
    low, high, edge_code = p["edges"]
    elapsed, temps = ramp_profile(p["temp"], p["ramp_rate"])
    hold_us = p["hold"] * 1e6
    ramp_x = [-1.0, hold_us] + list(hold_us + elapsed[1:]) + [hold_us + elapsed[-1] + 1.0]
    ramp_y = [temps[0], temps[0]] + list(temps[1:]) + [temps[-1]]
    stop = RELEASE + LOCK_ALLOWANCE + p["hold"] + elapsed[-1] * 1e-6 + 1e-6
    finish_us = hold_us + elapsed[-1] + 0.2
    dac = " ".join(f"{name}a" for name in ANALOG)
    mid = tuning.MID

    lines = [
        f"* cold start with the logic through d_cosim, N = {n}",
        spice.header(),
        spice.cells(["lf"]),
        "",
        "* reference and CLK100",
        "vzero zero 0 0",
        "aref zero refd reference",
        f".model reference d_osc(cntl_array=[0 1] freq_array=[{F_REF:g} {F_REF:g}] duty_cycle=0.5 "
        "init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        "ar0 nr1 refd NULL NULL r0 nr0 divflop",
        "ar1 r0 refd NULL NULL r1 nr1 divflop",
        "aclk100 r1 clk100 clkbuffer",
        f".model clkbuffer d_buffer(rise_delay={CLK100_BUFFER:g} fall_delay={CLK100_BUFFER:g} input_load=0)",
        "",
        "* oscillator, prescaler and counters as a rate",
        f"bband bandkey 0 v = {KEY_STEP:g} * (v(b0a) + 2 * v(b1a) + 4 * v(b2a) + 8 * v(b3a)) + v(vtune)",
        "bring ringkey 0 v = v(p0a) + 2 * v(p1a) + 4 * v(p2a) + 8 * v(p3a)",
        "avco %v(bandkey) %v(fvco) vcotable",
        _pwl("vcotable", vco_x, vco_y),
        "aring %v(ringkey) %v(fring) ringtable",
        _pwl("ringtable", ring_x, ring_y),
        "nfeedback fvco fring ena sa temp ffb 0 feedbackm",
        f".model feedbackm feedback_model fvco_nom={VCO_NOMINAL:g} fring_nom={RING_NOMINAL:g} "
        f"fref={F_REF:g} temp0={p['temp']:g} vco_tc={p['vco_tc']:g} ring_tc={p['ring_tc']:g} "
        f"edge_low={low:.6g} edge_high={high:.6g} edge_low_tc={p['edge_tc'][0]:.6g} "
        f"edge_high_tc={p['edge_tc'][1]:.6g} edge_ring={p['ring'][edge_code]:.9g} m=15",
        "afb ffb fbd feedback",
        f".model feedback d_osc(cntl_array=[0 1] freq_array=[{F_REF:g} {F_REF + 1e6:g}] duty_cycle=0.5 "
        f"init_phase=0 rise_delay={p['path_delay']:g} fall_delay={p['path_delay']:g})",
        "",
        "* feedback div4",
        "af0 nf1 fbd NULL NULL f0 nf0 divflop",
        "af1 f0 fbd NULL NULL f1 nf1 divflop",
        "afb100 f1 fb100 fbbuffer",
        f".model fbbuffer d_buffer(rise_delay={FB100_BUFFER:g} fall_delay={FB100_BUFFER:g} input_load=0)",
        f".model divflop d_dff(clk_delay={DIVIDER_DELAY:g} set_delay={DIVIDER_DELAY:g} "
        f"reset_delay={DIVIDER_DELAY:g} ic=0 rise_delay=1e-12 fall_delay=1e-12 data_load=0 clk_load=0 "
        "set_load=0 reset_load=0)",
        "",
        "* logic",
        f"vreset resetsource 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 1e-9:g} 1)",
        "areset [resetsource] [rstn] resetbridge",
        ".model resetbridge adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)",
        f"aswallow swallow {'high' if swallow else 'low'}",
        ".model high d_pullup(load=0)",
        ".model low d_pulldown(load=0)",
        f"alogic [clk100 rstn fb100 f1 f0 swallow] [{' '.join(OUTPUTS)}] logic",
        f'.model logic d_cosim(simulation="ivlng" sim_args=["{TOP}.vvp"] delay={LOGIC_DELAY:g})',
        f"acodes [{' '.join(ANALOG)}] [{dac}] codebridge",
        f".model codebridge dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=0 "
        f"t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g})",
        "",
        "* phase detector",
        "aup high refd NULL reset up upb flop",
        "adn high fbd NULL reset dn dnb flop",
        f".model flop d_dff(clk_delay={FLOP_DELAY:g} set_delay={FLOP_DELAY:g} reset_delay={FLOP_DELAY:g} "
        "ic=0 rise_delay=1e-12 fall_delay=1e-12 data_load=0 clk_load=0 set_load=0 reset_load=0)",
        "areset_and [up dn] reset resetgate",
        f".model resetgate d_and(rise_delay={p['reset_pulse'] - FLOP_DELAY - FLOP_EDGE:g} fall_delay=1e-12 "
        "input_load=0)",
        "ahigh high high",
        "aswitch [up dn] [upa dna] pumpbridge",
        f".model pumpbridge dac_bridge(out_low=0 out_high=1.2 out_undef=0 input_load=0 "
        f"t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g})",
        "",
        "* pump, preset switch and filter",
        f"bpump pumpkey 0 v = {KEY_STEP:g} * (v(i0a) + 2 * v(i1a) + 4 * v(i2a) + 8 * v(i3a)) + v(vcp)",
        "apumpup %v(pumpkey) %v(iup) uptable",
        _pwl("uptable", up_x, up_y),
        "apumpdown %v(pumpkey) %v(idn) downtable",
        _pwl("downtable", down_x, down_y),
        "npump upa dna iup idn preseta vcp vmid 0 pumpm",
        f".model pumpm pumpcode_model rpreset={p['preset_resistance']:g}",
        f"vmid vmid 0 {mid}",
        "xlf vcp vtune 0 lf",
        f"cvaractor vtune 0 {filter_design.PLAN['load']:g}",
        "* the leak only sets the operating point",
        "rleak vcp vmid 1e12",
        "",
        "* temperature, ramped over the time that LOCK has been high, in microseconds",
        "gelapsed 0 elapsed locka 0 1e-6",
        "celapsed elapsed 0 1p",
        "rleak_elapsed elapsed 0 1e15",
        "atemp %v(elapsed) %v(temp) ramp",
        _pwl("ramp", ramp_x, ramp_y),
        "",
        f".ic v(vcp)={mid} v(vtune)={mid} v(xlf.n1)={mid} v(elapsed)=0",
        ".save v(vtune) v(temp) v(elapsed) v(locka)",
        ".options method=trap",
        f".tran 10n {stop:.6g} 0 {p['max_step']:g}",
        ".control",
    ]
    lines += [f"pre_osdi {osdi[name]}" for name in MODULES]
    # a LOCK that falls during the ramp has already lost it, and the recalibration that follows would
    # run to the stop time of .tran, so the run ends there
    lines += [f"stop when v(elapsed) > {finish_us:.4f}",
              f"stop when v(elapsed) > {hold_us + 0.01:.4f} when v(locka) < 0.5", "run"]
    lines += [f"eprint {' '.join(nodes)} > {name}.txt" for name, nodes in EVENTS.items()]
    lines += [
        "let run_end = time[length(time) - 1]",
        "print run_end > end.txt",
        "linearize v(vtune) v(temp) v(elapsed)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata slow.txt v(vtune) v(temp) v(elapsed)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def build(folder):
    """OSDI files of the modules, and the logic compiled for Icarus into the run folder."""
    model.BUILD.mkdir(parents=True, exist_ok=True)
    osdi = {}
    for name in MODULES:
        source = ROOT / "model" / f"{name}.va"
        target = model.BUILD / f"{name}.osdi"
        if not target.exists() or target.stat().st_mtime < source.stat().st_mtime:
            done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
            if done.returncode != 0 or not target.exists():
                raise RuntimeError(f"openvaf failed on {source}:\n{done.stdout}{done.stderr}")
        osdi[name] = target

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, LOGIC)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        raise RuntimeError(f"the logic does not compile:\n{done.stderr}")
    return osdi


VALUE = re.compile(r"^([01UuXxZz])[a-z]?$")


def read_events(path, names):
    """Event times and levels (0, 1 or NaN) of the named nodes from an ngspice eprint listing."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise spice.SimulationError(f"{path}: missing or empty event listing")
    lines = path.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "Time or Step")
    except StopIteration:
        raise spice.SimulationError(f"{path}: no event table") from None
    header = []
    row = start + 1
    while row < len(lines) and lines[row].strip():
        header.append(lines[row].strip().lower())
        row += 1
    if header != [name.lower() for name in names]:
        raise spice.SimulationError(f"{path}: nodes {header} where {list(names)} were expected")

    times, levels = [], []
    for line in lines[row:]:
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("****"):
            break
        if len(fields) != len(names) + 1:
            raise spice.SimulationError(f"{path}: garbled row {line!r}")
        try:
            time = float(fields[0])
        except ValueError:
            raise spice.SimulationError(f"{path}: garbled row {line!r}") from None
        matches = [VALUE.match(field) for field in fields[1:]]
        if not all(matches) or not math.isfinite(time):
            raise spice.SimulationError(f"{path}: garbled row {line!r}")
        times.append(time)
        levels.append([float(m.group(1)) if m.group(1) in "01" else math.nan for m in matches])
    if not times:
        raise spice.SimulationError(f"{path}: no events")
    times = np.array(times)
    if np.any(np.diff(times) < 0):
        raise spice.SimulationError(f"{path}: event times go backwards")
    levels = np.array(levels)
    return {name: (times, levels[:, k]) for k, name in enumerate(names)}


def rises(times, levels):
    """Times at which a node goes from 0 to 1."""
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if times.shape != levels.shape:
        raise ValueError("times and levels differ in length")
    up = (levels[1:] == 1) & (levels[:-1] == 0)
    return times[1:][up]


def falls(times, levels):
    return rises(times, 1 - np.asarray(levels, dtype=float))


def word(events, names):
    """Integer value of a bus at each of its event times, most significant bit first."""
    times = events[names[0]][0]
    value = np.zeros(times.size)
    for name in names:
        value = 2 * value + events[name][1]
    return times, value


def level_at(times, values, when):
    """Value that an event series holds at a given time."""
    index = np.searchsorted(times, when, side="right") - 1
    if index < 0:
        raise ValueError("no event before the requested time")
    return values[index]


def lock_time(state_times, states, lock_times, locks):
    """Time from the start of the PTRIM search to the first assertion of LOCK after it."""
    state_times = np.asarray(state_times, dtype=float)
    states = np.asarray(states, dtype=float)
    entered = state_times[1:][(states[1:] == PTRIM_SEARCH) & (states[:-1] != PTRIM_SEARCH)]
    if states.size and states[0] == PTRIM_SEARCH:
        entered = np.concatenate([[state_times[0]], entered])
    if entered.size == 0:
        raise ValueError("the PTRIM search never starts")
    start = entered[0]
    asserted = rises(lock_times, locks)
    asserted = asserted[asserted > start]
    if asserted.size == 0:
        raise ValueError("LOCK is never asserted after the search starts")
    return float(asserted[0] - start), float(start), float(asserted[0])


def lock_error(ref_edges, fb_edges, start, stop):
    """Largest deviation of the REF to FB error from its mean over the FB edges between start and stop."""
    fb = np.asarray(fb_edges, dtype=float)
    fb = fb[(fb >= start) & (fb <= stop)]
    if fb.size < LEAST_CYCLES:
        raise ValueError(f"{fb.size} FB edges after lock, fewer than {LEAST_CYCLES}")
    _, errors = phase.phase_error(ref_edges, fb)
    return float(np.max(np.abs(errors - errors.mean()))), float(errors.mean())


def pulse_width(times, levels, start, stop):
    """Mean width of the high pulses of a node that begin between start and stop."""
    begins = rises(times, levels)
    ends = falls(times, levels)
    begins = begins[(begins >= start) & (begins <= stop)]
    if begins.size == 0:
        raise ValueError("no pulse in the window")
    index = np.searchsorted(ends, begins, side="right")
    if index[-1] >= ends.size:
        raise ValueError("the last pulse in the window never ends")
    return float(np.mean(ends[index] - begins))


def ramp_held(lock_times, locks, lol_times, lols, locked_at, ramp_end, run_end):
    """1 when LOCK stays high and LOL low from the first lock to the end of the ramp, which the run reached."""
    if run_end < ramp_end:
        return 0
    dropped = falls(lock_times, locks)
    if np.any((dropped > locked_at) & (dropped <= ramp_end)):
        return 0
    lost = rises(lol_times, lols)
    if np.any(lost <= ramp_end) or level_at(lol_times, lols, ramp_end) != 0:
        return 0
    return int(level_at(lock_times, locks, ramp_end) == 1)


def worst(results):
    """Worse lock time and lock error of the runs, and 1 only where every ramp kept lock."""
    if not results:
        raise ValueError("no runs to judge")
    return {
        "lock_time_us": max(r["lock_time_us"] for r in results),
        "lock_error_ps": max(r["lock_error_ps"] for r in results),
        "ramp_locked": min(r["ramp_locked"] for r in results),
    }


def measure(folder, p, n):
    """Figures of one run from its event listings and its slow waveform."""
    events = {name: read_events(folder / f"{name}.txt", nodes) for name, nodes in EVENTS.items()}
    flat = {node: series for group in events.values() for node, series in group.items()}
    state_times, states = word(flat, EVENTS["state"])
    lock_times, locks = flat["lock"]
    lol_times, lols = flat["lol"]
    elapsed_lock, searched, locked_at = lock_time(state_times, states, lock_times, locks)

    ref = rises(*flat["refd"])
    fb = rises(*flat["fbd"])
    spread, mean = lock_error(ref, fb, locked_at, locked_at + p["hold"])

    pulse = min(pulse_width(*flat[node], locked_at, locked_at + p["hold"]) for node in ("up", "dn"))

    code_times, band = word(flat, ["b3", "b2", "b1", "b0"])
    _, ptrim = word(flat, ["p3", "p2", "p1", "p0"])
    _, icp = word(flat, ["i3", "i2", "i1", "i0"])
    codes = {key: int(level_at(code_times, value, locked_at)) for key, value in
             (("band", band), ("ptrim", ptrim), ("icp", icp))}
    if codes["icp"] not in p["pump"]:
        raise ValueError(f"the logic locked on ICP code {codes['icp']}, which the pump table lacks")

    ended = spice.figures((folder / "end.txt").read_text() if (folder / "end.txt").exists() else "")
    if "run_end" not in ended:
        raise spice.SimulationError(f"{folder}: the run's end time is missing")
    run_end = ended["run_end"]
    slow = spice.table(folder / "slow.txt")
    # linearize pads the waveform with zeros from a paused run's end to the stop time
    slow = {name: values[slow["time"] <= run_end] for name, values in slow.items()}
    for column in ("v(vtune)", "v(temp)", "v(elapsed)"):
        if column not in slow or not np.all(np.isfinite(slow[column])):
            raise spice.SimulationError(f"{folder}: {column} missing or not finite")
    elapsed, _ = ramp_profile(p["temp"], p["ramp_rate"])
    ramp_start = locked_at + p["hold"]
    ramp_end = ramp_start + elapsed[-1] * 1e-6

    result = {
        "n": n, "lock_time_us": elapsed_lock * 1e6, "lock_error_ps": spread * 1e12,
        "error_mean_ps": mean * 1e12, "pfd_pulse_ps": pulse * 1e12,
        "search_start_us": searched * 1e6, "lock_at_us": locked_at * 1e6,
        "vtune_locked": float(np.interp(ramp_start, slow["time"], slow["v(vtune)"])),
        **codes,
    }
    during = (slow["time"] >= ramp_start) & (slow["time"] <= ramp_end)
    fb_ramp = fb[(fb >= ramp_start) & (fb <= min(ramp_end, run_end))]
    result["ramp_locked"] = ramp_held(lock_times, locks, lol_times, lols, locked_at, ramp_end, run_end)
    if during.any():
        result["ramp_vtune_low"] = float(slow["v(vtune)"][during].min())
        result["ramp_vtune_high"] = float(slow["v(vtune)"][during].max())
    if fb_ramp.size:
        _, errors = phase.phase_error(ref, fb_ramp)
        result["ramp_error_ps"] = float(np.max(np.abs(errors - mean)) * 1e12)

    # die temperatures at which VTUNE left the band's measured curve and LOCK fell
    points = p["tuning"][codes["band"]][0]
    outside = during & ((slow["v(vtune)"] < points[0]) | (slow["v(vtune)"] > points[-1]))
    if outside.any():
        result["ramp_window_c"] = float(slow["v(temp)"][outside][0])
    dropped = falls(lock_times, locks)
    dropped = dropped[(dropped > ramp_start) & (dropped <= ramp_end)]
    if dropped.size:
        result["ramp_lost_c"] = float(np.interp(dropped[0], slow["time"], slow["v(temp)"]))
    return result


REVERSAL = re.compile(r"Error: time reversal \(({0})->({0})\) in Icarus Shim VPI!".format(spice.NUMBER))


def benign(log, max_step):
    """True when every fault in an ngspice log is the pause on the stop condition or a short time reversal.

    ngspice reports the pause as an interrupted run. The Icarus shim reports a reversal when the analog
    solver rejects a step that the logic had already passed, and then waits for the analog time to
    catch up, so a reversal shorter than the largest step moves no logic event by more than that."""
    for match in spice.FATAL.finditer(log):
        line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())].strip()
        if match.group(0).lower() == "simulation interrupted":
            if "condition met: stop" not in log:
                return False
            continue
        reversal = REVERSAL.fullmatch(line)
        if not reversal or float(reversal.group(1)) - float(reversal.group(2)) > max_step:
            return False
    return True


def simulate(text, folder, max_step):
    """Run one deck, which pauses on its own stop condition once the ramp is over."""
    try:
        spice.run(text, folder, minutes=30, name="coldstart.sp")
    except spice.SimulationError:
        if not benign((folder / "coldstart.sp.log").read_text(), max_step):
            raise


def run_ratio(p, n, folder, osdi):
    folder = Path(folder)
    before = settle.cpu_seconds()
    simulate(deck(p, n, osdi), folder, p["max_step"])
    try:
        result = measure(folder, p, n)
    except ValueError as error:
        raise ValueError(f"N = {n}: {error}") from None
    result["cpu_s"] = settle.cpu_seconds() - before
    return result


def run(params, folder, workers=1):
    """Cold start at N = 30 and N = 31, each followed by the temperature ramp; the worse figures and each run's own.

    Each run's cpu_s counts the ngspice processes that ended while it ran, so it is its own only with one worker."""
    p = settings(params)
    folder = Path(folder)
    jobs = {}
    for n in (30, 31):
        path = folder / f"n{n}"
        jobs[n] = (path, build(path))
    with ThreadPoolExecutor(max(1, min(int(workers), 2))) as pool:
        futures = {n: pool.submit(run_ratio, p, n, path, osdi) for n, (path, osdi) in jobs.items()}
        runs = {n: future.result() for n, future in futures.items()}
    result = worst(list(runs.values()))
    result.update({"runs": runs, "params": p})
    return result


def report(result):
    """Figure lines for a bench log."""
    lines = []
    for n, run_result in result["runs"].items():
        lines += [
            f"lock_time_us_n{n} = {run_result['lock_time_us']:.2f}",
            f"lock_error_ps_n{n} = {run_result['lock_error_ps']:.3f}",
            f"lock_error_mean_ps_n{n} = {run_result['error_mean_ps']:.2f}",
            f"pfd_pulse_ps_n{n} = {run_result['pfd_pulse_ps']:.1f}",
            f"band_n{n} = {run_result['band']}",
            f"ptrim_n{n} = {run_result['ptrim']}",
            f"icp_code_n{n} = {run_result['icp']}",
            f"vtune_locked_v_n{n} = {run_result['vtune_locked']:.4f}",
            f"ramp_locked_n{n} = {run_result['ramp_locked']}",
        ]
        for key, name in (("ramp_vtune_low", "ramp_vtune_low_v"), ("ramp_vtune_high", "ramp_vtune_high_v"),
                          ("ramp_error_ps", "ramp_error_ps"), ("ramp_window_c", "ramp_window_c"),
                          ("ramp_lost_c", "ramp_lost_c")):
            if key in run_result:
                lines.append(f"{name}_n{n} = {run_result[key]:.3f}")
        lines.append(f"coldstart_cpu_s_n{n} = {run_result['cpu_s']:.1f}")
    lines += [
        f"lock_time_us = {result['lock_time_us']:.2f}",
        f"lock_error_ps = {result['lock_error_ps']:.3f}",
        f"ramp_locked = {result['ramp_locked']}",
    ]
    return lines


def main(argv):
    if len(argv) not in (1, 3) or (len(argv) == 3 and argv[1] != "--tuning"):
        print("usage: python3 model/coldstart.py FOLDER [--tuning tuning.csv]", file=sys.stderr)
        return 2
    params = development_params()
    source = "development parameters, not a simulation"
    if len(argv) == 3:
        curves = tuning.read(argv[2])
        params["tuning"] = {band: (np.asarray(v), np.asarray(f) * 1e9) for band, (v, f) in enumerate(curves)}
        source = f"tuning curves from {argv[2]}, other parameters for development"
    print(f"cold start from the model ({source}), corner temperature {spice.corner()['temp']:g} C")
    for line in report(run(params, argv[0])):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"cold start failed: {error}", file=sys.stderr)
        sys.exit(1)
