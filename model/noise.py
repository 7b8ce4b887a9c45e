"""Phase noise budget of the loop from a simulated ISF and .noise at the VCO's bias points (an estimate)."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "tools") not in sys.path:
    sys.path.append(str(ROOT / "tools"))

import isf  # noqa: E402

F_LOW, F_HIGH = 10e3, 200e6


class NoiseError(ValueError):
    pass


def read_raw(path):
    """Frequencies and every output-noise density (V/sqrt(Hz)) of an ngspice ascii noise raw file."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise NoiseError(f"{path}: noise file missing or empty")
    text = path.read_text(errors="replace")
    head, found, body = text.partition("\nValues:\n")
    if not found:
        raise NoiseError(f"{path}: garbled noise file (no Values section)")
    names, points, real = [], None, False
    lines = head.splitlines()
    for k, line in enumerate(lines):
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        if line.startswith("Flags:"):
            real = "real" in line
        if line.startswith("Variables:"):
            names = [row.split("\t")[2] for row in lines[k + 1:] if row.startswith("\t")]
    if not names or names[0] != "frequency" or not points or not real:
        raise NoiseError(f"{path}: garbled noise file (not a real noise plot over frequency)")
    try:
        values = np.array([float(word) for word in body.split()])
    except ValueError:
        raise NoiseError(f"{path}: garbled noise file (a value is not a number)") from None
    width = len(names) + 1
    if values.size != points * width:
        raise NoiseError(f"{path}: garbled noise file ({values.size} numbers for {points} points of {width})")
    table = values.reshape(points, width)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: garbled noise file (point index out of order)")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: garbled noise file (frequency or density not usable)")
    return data[:, 0], {name: data[:, i] for i, name in enumerate(names) if i}


def devices(densities):
    """Each device's total output noise density, by instance path (xvco.xq1, rin)."""
    if "onoise_spectrum" not in densities:
        raise NoiseError("noise data has no onoise_spectrum")
    names = [name for name in densities if name.startswith("onoise_") and name != "onoise_spectrum"]

    # a device's parts carry its total's name with a suffix
    totals = [name for name in names
              if not any(name != other and name.startswith(other) and name[len(other)] in "_ "
                         for other in names)]
    result = {}
    for name in totals:
        parts = name[len("onoise_"):].split(".")
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]
        key = ".".join(parts[:-1]) if len(parts) > 1 else parts[0]
        result[key] = result.get(key, 0.0) + densities[name] ** 2
    total = densities["onoise_spectrum"] ** 2
    if not np.allclose(sum(result.values()), total, rtol=0.02, atol=1e-40):
        raise NoiseError("device noise does not add up to the total output noise")
    return {key: np.sqrt(value) for key, value in result.items()}


def grouped(device_noise, classify):
    """Power densities summed by group; classify maps an instance path to a group name or None to leave it out."""
    groups = {}
    for instance, density in device_noise.items():
        name = classify(instance)
        if name is not None:
            groups[name] = groups.get(name, 0.0) + density ** 2
    return groups


def log_interp(f_new, f, values):
    """Interpolation of a positive spectrum in log-log, held flat beyond its ends."""
    f, values = np.asarray(f, float), np.asarray(values, float)
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(floor)))


def vco_phase_noise(offsets, bias_phases, isf_phases, isf_values, f, psd, f0, steering=None):
    """One-sided phase noise S_phi (rad^2/Hz) of a free-running VCO from one noise source.

    psd[k] is the source's differential noise current (A^2/Hz) into the tank over f, with the
    tank held at bias point k, whose phase is bias_phases[k]. The ISF is in rad per coulomb of
    differential charge. Noise near the carrier and its harmonics is weighted by the mean of
    ISF squared times the density at f0. Noise near dc (flicker) converts through the mean of
    the ISF times the source's modulation, whose sign .noise does not give: it is taken as
    fixed (a device on one side of the tank) or, where steering holds the sign of the tank's
    difference at each bias point, as following the pair (a common-mode source), whichever
    converts more.
    """
    coefficients = isf.fourier_fit(isf_phases, isf_values)
    order = (coefficients.size - 1) // 2
    k = np.arange(-order, order + 1)
    bias_phases = np.asarray(bias_phases, float)
    gamma = np.real(np.exp(1j * np.outer(bias_phases, k)) @ coefficients)
    psd = np.asarray(psd, float)
    if psd.shape != (bias_phases.size, np.size(f)):
        raise NoiseError("one noise spectrum a bias point is needed")

    at_carrier = np.array([log_interp([f0], f, row)[0] for row in psd])
    white = np.mean(gamma ** 2 * at_carrier)
    near = np.array([log_interp(offsets, f, row) for row in psd])
    amplitude = np.sqrt(np.maximum(near - at_carrier[:, None], 0.0))
    upconverted = np.mean(gamma[:, None] * amplitude, axis=0) ** 2
    if steering is not None:
        steering = np.asarray(steering, float)
        if steering.shape != bias_phases.shape:
            raise NoiseError("one steering sign a bias point is needed")
        steered = np.mean((gamma * steering)[:, None] * amplitude, axis=0) ** 2
        upconverted = np.maximum(upconverted, steered)
    return (white + upconverted) / (2 * np.pi * np.asarray(offsets, float)) ** 2


def integrate(f, s_phi, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a one-sided phase noise density from f_low to f_high, piecewise power law between points."""
    f, s_phi = np.asarray(f, float), np.asarray(s_phi, float)
    if f.ndim != 1 or f.shape != s_phi.shape or f.size < 2:
        raise NoiseError("frequency and density must be matching 1-d arrays")
    if not (np.all(np.isfinite(s_phi)) and np.all(s_phi >= 0)):
        raise NoiseError("density must be finite and not negative")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise NoiseError(f"density covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g} Hz")
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate([[f_low], f[inside], [f_high]])
    values = log_interp(grid, f, s_phi)
    total = 0.0
    for a, b, ya, yb in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if ya <= 0 or yb <= 0:
            total += 0.5 * (ya + yb) * (b - a)
            continue
        slope = math.log(yb / ya) / math.log(b / a)
        if abs(slope + 1) < 1e-9:
            total += ya * a * math.log(b / a)
        else:
            total += ya * a * ((b / a) ** (slope + 1) - 1) / (slope + 1)
    return total


def jitter(f, s_phi, f0, f_low=F_LOW, f_high=F_HIGH):
    """Rms jitter in seconds of a carrier at f0 from its one-sided phase noise."""
    if not (math.isfinite(f0) and f0 > 0):
        raise NoiseError(f"carrier frequency must be positive, got {f0!r}")
    return math.sqrt(integrate(f, s_phi, f_low, f_high)) / (2 * math.pi * f0)


def edge_phase_noise(f, f_noise, psd, slew, f_ref, f_out, closed):
    """One-sided output phase noise S_phi (rad^2/Hz) on the grid f from one stage's noise on an edge
    that reaches the PFD.

    psd is the stage's output noise density (V^2/Hz) over f_noise with the stage held at the bias point
    of its switching instant, and slew its output's slew there (V/s), so an edge moves by the noise
    voltage over the slew. The PFD samples the edge once a reference period: the white part of the
    noise (its level at half the reference frequency), over its whole band, folds flat into 0 to
    f_ref/2, while the excess below f_ref/2 (flicker) is slow and passes unfolded. A timing error dt
    at the PFD is an output phase of 2 pi f_out dt through the closed loop (closed, output phase over
    N times the reference phase, on f).
    """
    f, f_noise, psd = (np.asarray(x, float) for x in (f, f_noise, psd))
    closed = np.asarray(closed, complex)
    for name, value in (("slew", slew), ("f_ref", f_ref), ("f_out", f_out)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} must be a positive number, got {value!r}")
    if f_noise.ndim != 1 or f_noise.shape != psd.shape or f_noise.size < 2:
        raise NoiseError("noise frequencies and density must be matching 1-d arrays")
    if not (np.all(np.isfinite(f_noise)) and np.all(f_noise > 0) and np.all(np.diff(f_noise) > 0)):
        raise NoiseError("noise frequencies must be positive and rise")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise NoiseError("noise density must be finite and not negative")
    if f.ndim != 1 or closed.shape != f.shape or not np.all(np.isfinite(closed)):
        raise NoiseError("the closed-loop transfer must be finite and on the output grid")
    nyquist = f_ref / 2
    if f_noise[0] > F_LOW * (1 + 1e-9) or f_noise[-1] < nyquist:
        raise NoiseError(f"noise covers {f_noise[0]:.3g} to {f_noise[-1]:.3g} Hz, not {F_LOW:.3g} Hz to f_ref/2")

    floor = log_interp([nyquist], f_noise, psd)[0]
    excess = np.where(f_noise <= nyquist, np.maximum(psd - floor, 0.0), 0.0)
    total = integrate(f_noise, psd, f_noise[0], f_noise[-1])
    slow = integrate(f_noise, excess, f_noise[0], f_noise[-1])
    folded = max(total - slow, 0.0) / nyquist
    timing = (folded + log_interp(f, f_noise, excess)) / slew ** 2
    return (2 * np.pi * f_out) ** 2 * timing * np.abs(closed) ** 2


def write(path, f, sources):
    """Single-sideband phase noise L(f) in dBc/Hz by source, one column each."""
    names = list(sources)
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["offset_hz"] + names)
        for i, offset in enumerate(f):
            row = [f"{offset:.6e}"]
            row += [f"{10 * math.log10(max(sources[name][i] / 2, 1e-300)):.3f}" for name in names]
            out.writerow(row)


def read(path):
    """Offsets and L(f) columns of a file written by write()."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise NoiseError(f"{path}: phase noise table missing or empty")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or not rows[0] or rows[0][0] != "offset_hz" or len(rows[0]) < 2:
        raise NoiseError(f"{path}: garbled phase noise table (header)")
    try:
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path}: garbled phase noise table (a value is not a number)") from None
    if data.ndim != 2 or data.shape[1] != len(rows[0]) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: garbled phase noise table (rows of unequal length or not finite)")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: garbled phase noise table (offsets do not rise)")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(rows[0][1:])}


def plot(table, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, sources = read(table)
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=90)
    for name, level in sources.items():
        axes.semilogx(f, level, linewidth=2.0 if name == "total" else 1.0,
                      color="black" if name == "total" else None, label=name.replace("_", " "))
    axes.axvspan(f[0], F_LOW, color="0.9")
    axes.axvspan(F_HIGH, f[-1], color="0.9")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("output phase noise by simulated source (model estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(image)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise.py")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("plot", help="draw a phase noise table written by the model bench")
    drawing.add_argument("table")
    drawing.add_argument("image")
    options = parser.parse_args(argv)
    try:
        plot(options.table, options.image)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
