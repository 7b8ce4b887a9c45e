"""Runs of single blocks at the corner that more than one bench takes its codes and parameters from: the
band and VTUNE preset by the sequencer's search, the pump's trim code and currents, the PFD's reset pulse, and
the node voltages that ngspice's wrnodev writes."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import oscillator  # noqa: E402
import phase  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402

# the PFD's reset-pulse run, whose waveforms the loop bench also reads for the PFD's delay
PFD_FOLDER = "model/pfd"


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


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


def preset_band(target):
    """Band nearest the target at VMID by the sequencer's binary search and a neighbour count,
    then VTUNE for the target and the local gain from three points of that band."""
    mid = 0.575
    found = {}

    def at_mid(band):
        if band not in found:
            found[band] = oscillator.measure(band, [mid], name=f"loop_vco_band{band}")[0][0] * 1e9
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
    freqs = np.array(oscillator.measure(band, points, name="loop_vco_curve")[0]) * 1e9
    slope = np.polyfit(points, freqs, 2)
    roots = [r.real for r in np.roots(slope - np.array([0, 0, target]))
             if abs(r.imag) < 1e-9 and 0.2 < r.real < 0.95]
    if not roots:
        raise spice.SimulationError(f"band {band} cannot reach {target / 1e9:.3f} GHz in the window")
    vtune = min(roots, key=lambda r: abs(r - mid))
    kvco = float(np.polyval(np.polyder(slope), vtune))
    return band, float(vtune), kvco, float(slope[0])


# Icp x Kvco x |Z| in Hz, with |Z| lf's own transimpedance at CROSSOVER, that centres the crossover of the
# serving bands on 8 MHz with the loads on VCP and VTUNE at N of 30 or 31 (model bench block runs at tt, slow
# and fast, schematic). lf's gain moves by -10% to +12% from fast to slow, so it is part of the product.
LOOP_GAIN = 1.61e9
CROSSOVER = 8e6
PUMP_CODES = 16
PUMP_POINTS = (0.30, tuning.MID, 0.85)


def pump_code(gains, currents, filter_ohms, target=LOOP_GAIN):
    """ICP code whose measured current times the geometric mean of the band's local gains over the window
    and the filter's gain lies nearest the target on a log scale."""
    gains = np.asarray(gains, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if gains.ndim != 1 or gains.size == 0 or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("the local gains must be finite and positive")
    if currents.shape != (PUMP_CODES,) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError(f"the pump needs a finite positive current for each of its {PUMP_CODES} codes")
    if np.any(np.diff(currents) <= 0):
        raise ValueError("the pump's current does not rise with its code")
    for name, value in (("filter gain", filter_ohms), ("target", target)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"the {name} must be a finite positive number, got {value!r}")
    gain = math.exp(float(np.mean(np.log(gains))))
    return int(np.argmin(np.abs(np.log(currents * gain * filter_ohms / target))))


def filter_deck(frequency):
    """lf alone with a unit current into VCP, for its transimpedance to VTUNE at one frequency."""
    return "\n".join(["* loop filter gain", spice.header(), spice.cells(["lf"]),
                      "xlf vcp vtune 0 lf", "* a dc path for the operating point, open at the frequency",
                      "rhold vcp 0 1e12", "iac 0 vcp dc 0 ac 1", ".control", f"ac lin 1 {frequency:g} {frequency:g}",
                      "let gain = mag(v(vtune))", 'echo "filter_gain = $&gain"', ".endc", ".end", ""])


def filter_gain(frequency=CROSSOVER, name="loop_filter_gain"):
    """Magnitude of lf's transimpedance in ohms at the crossover, at the present corner."""
    log = spice.run(filter_deck(frequency), spice.folder(name))
    return read_filter_gain(spice.figures(log))


def read_filter_gain(found):
    value = found.get("filter_gain")
    if value is None or not (math.isfinite(value) and value > 0):
        raise spice.SimulationError("the filter deck gave no gain")
    return value


def window_gains(band):
    """Local gain in Hz/V at each window point of one band at the present corner."""
    freqs = np.array(oscillator.measure(band, oscillator.WINDOW, name=f"loop_vco_window{band}")[0]) * 1e9
    return tuning.slopes((oscillator.WINDOW, freqs))[1]


def pump_deck(codes, points):
    """The pump fed from the bias block with OUT held at each point, up then down, at each code, in one deck."""
    c = spice.corner()

    def level(bit):
        return c["vdd"] if bit else 0.0

    lines = ["* pump currents", spice.header(), spice.cells(["cp", "bias"]),
             f"vdd33 vdd33 0 {c['vdd33']}", f"vdd vdd 0 {c['vdd']}",
             "vup up 0 0", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 0", "vpre preset 0 0", f"vout out 0 {points[0]}"]
    lines += [f"vi{k} i{k} 0 0" for k in range(4)]
    lines += ["xbias vbn ibcp vmid vbvar vdd33 vdd 0 bias",
              "xcp up upb dn dnb i0 i1 i2 i3 preset vmid ibcp out vdd33 vdd 0 cp", ".control"]
    step = (points[-1] - points[0]) / (len(points) - 1)
    if not np.allclose(np.diff(points), step):
        raise ValueError("the pump's points must be evenly spaced for one dc sweep")
    for code in codes:
        lines += [f"alter vi{k} dc = {level(b)}" for k, b in enumerate(bits(code, 4))]
        for direction, up in (("up", 1), ("down", 0)):
            lines += [f"alter vup dc = {level(up)}", f"alter vupb dc = {level(1 - up)}",
                      f"alter vdn dc = {level(1 - up)}", f"alter vdnb dc = {level(up)}",
                      f"dc vout {points[0]:.6g} {points[-1] + step / 2:.6g} {step:.6g}"]
            for k in range(len(points)):
                lines += [f"let current = i(vout)[{k}]", f'echo "{direction}{code}_{k} = $&current"']
    return "\n".join(lines + [".endc", ".end", ""])


def pump_table(codes=range(PUMP_CODES), points=PUMP_POINTS, name="loop_pump_codes"):
    """Up and down currents of the pump at each VCP point, for each code."""
    log = spice.run(pump_deck(codes, points), spice.folder(name))
    found = spice.figures(log)
    try:
        return {code: np.array([[abs(found[f"{direction}{code}_{k}"]) for direction in ("up", "down")]
                                for k in range(len(points))]) for code in codes}
    except KeyError as missing:
        raise spice.SimulationError(f"{name}: no pump current {missing}") from None


def currents_at(table, vtune=tuning.MID, points=PUMP_POINTS):
    """Mean of the up and down current at one of the table's points, for every code in order."""
    k = points.index(vtune)
    return np.array([table[code][k].mean() for code in sorted(table)])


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


def pfd_deck():
    """The PFD driving the pump, with REF and FB rising together, for the width of its reset pulse."""
    c = spice.corner()
    vdd, vdd33 = c["vdd"], c["vdd33"]
    inverters = []
    for name in ("ref", "fb"):
        inverters += [
            f"v{name} s{name} 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)",
            f"r{name} s{name} {name}1 100",
            f"x{name}1n {name}2 {name}1 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u",
            f"x{name}1p {name}2 {name}1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u",
            f"x{name}2n {name} {name}2 0 0 sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u",
            f"x{name}2p {name} {name}2 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u",
            f"cw{name} {name} 0 15f $ wire",
        ]
    return "\n".join(["* pfd reset pulse", spice.header(), spice.cells(["pfd", "cp", "bias"]),
                      f"vcc vcc 0 {vdd33}", f"vdd vdd 0 {vdd}",
                      "* clocks through inverters, as refbuf and cml2cmos drive them"] + inverters + [
        "xbias vbn ibcp vmid vbvar vcc vdd 0 bias",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb i0 i1 i2 i3 preset vmid ibcp out vcc vdd 0 cp",
        "vi0 i0 0 0", "vi1 i1 0 0", "vi2 i2 0 0", f"vi3 i3 0 {vdd}", "vpre preset 0 0",
        "vout out 0 0.575",
        "cwup up 0 5f $ wire", "cwdn dn 0 5f $ wire",
        ".options method=trap",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "tran 2p 8.5n 0 2p",
        "wrdata pfd.txt v(up) v(dn) v(ref) v(fb)",
        ".endc", ".end", ""])


def reset_pulse():
    """Mean width of the UP and DN pulses in the second and third cycles, with REF and FB in phase."""
    path = spice.folder(PFD_FOLDER)
    spice.run(pfd_deck(), path)
    waves = spice.table(path / "pfd.txt")
    half = spice.corner()["vdd"] / 2
    t = waves["time"]
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = phase.edges(t, waves[name], half)
        falls = phase.edges(t, waves[name], half, rising=False)
        for rise in rises[(rises > 3e-9) & (rises < 7e-9)]:
            after = falls[falls > rise]
            if after.size == 0 or after[0] - rise > 1.25e-9:
                raise spice.SimulationError("a PFD output pulse does not end within half a cycle")
            widths.append(after[0] - rise)
    if len(widths) != 4:
        raise spice.SimulationError(f"{len(widths)} PFD output pulses where 4 were expected")
    return float(np.mean(widths))
