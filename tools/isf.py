"""Impulse sensitivity function of an oscillator from kicked transients, and the lock range it predicts."""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

TWO_PI = 2.0 * np.pi
MIN_KICKS = 20


class IsfError(ValueError):
    pass


class Site(NamedTuple):
    """One injection node: its ISF, the current injected into it, its charge swing and the sign of the current."""
    isf_phases: np.ndarray
    isf: np.ndarray
    injection_phases: np.ndarray
    injection: np.ndarray
    q_swing: float = 1.0
    sign: float = 1.0


def _vector(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise IsfError(f"{name}: not a numeric array") from None
    if array.size < minimum:
        raise IsfError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise IsfError(f"{name}: contains NaN or infinite values")
    return array


def rising_crossings(times, voltage, level=None):
    """Times at which the voltage rises through its mid level (or the given level), by linear interpolation."""
    times = _vector(times, "times")
    voltage = _vector(voltage, "voltage")
    if times.size != voltage.size:
        raise IsfError(f"times and voltage differ in length ({times.size} and {voltage.size})")
    if np.any(np.diff(times) <= 0):
        raise IsfError("times do not increase monotonically")
    if level is None:
        low, high = np.percentile(voltage, [1, 99])
        level = 0.5 * (low + high)
    below = voltage[:-1] < level
    above = voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def extract_isf(times, voltage, kick_times, kick_charge, q_swing, settle=3, window=8, tolerance=2e-3,
                min_kicks=MIN_KICKS):
    """Phases (rad, 0 at the output's rising mid crossing) of the kicks and the normalized ISF, phase shift over kick_charge/q_swing."""
    phases, isf = kick_response(times, voltage, kick_times, kick_charge, q_swing, settle, window, tolerance,
                                min_kicks)
    order = np.argsort(phases)
    return phases[order], isf[order]


def kick_response(times, voltage, kick_times, kick_charge, q_swing, settle=3, window=8, tolerance=2e-3,
                  min_kicks=MIN_KICKS, reach=0):
    """Phase and normalized ISF of each kick, in the order of kick_times.

    Each kick needs two crossings between the end of its own settling and the next kick, and two after the
    previous kick's. With reach above 0 the fit also spans up to reach kicks on each side within the window,
    with a step of its own at each of them, so that closely spaced kicks still leave enough crossings for
    the drift term.
    """
    crossings = rising_crossings(times, voltage)
    kicks = _vector(kick_times, "kick times", minimum=1)
    if kicks.size < min_kicks:
        raise IsfError(f"{kicks.size} kicks, at least {min_kicks} needed")
    charge = np.broadcast_to(np.asarray(kick_charge, dtype=float), kicks.shape).copy()
    if not np.all(np.isfinite(charge)) or np.any(charge == 0):
        raise IsfError("kick charge must be finite and nonzero")
    if not np.isfinite(q_swing) or q_swing <= 0:
        raise IsfError(f"charge swing {q_swing} must be positive")
    if crossings.size < 8:
        raise IsfError(f"output has {crossings.size} rising crossings, no steady oscillation")

    order = np.argsort(kicks)
    kicks, charge = kicks[order], charge[order]
    period_guess = np.median(np.diff(crossings))
    previous = np.concatenate([[-np.inf], kicks[:-1]])
    following = np.concatenate([kicks[1:], [np.inf]])
    count = np.arange(crossings.size)
    phases = np.empty(kicks.size)
    shifts = np.empty(kicks.size)
    guard = 0.05 * period_guess

    for k, kick in enumerate(kicks):
        start = max(previous[k] + settle * period_guess, kick - window * period_guess)
        stop = min(following[k], kick + (settle + window) * period_guess)
        before = (crossings > start) & (crossings < kick - guard)
        after = (crossings > kick + settle * period_guess) & (crossings < stop - guard)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise IsfError(f"kick {k} at {kick:.6g} s: too few output crossings before or after it "
                           f"({np.count_nonzero(before)} and {np.count_nonzero(after)}), "
                           "so its phase shift cannot be measured")
        used = before | after

        # neighbouring kicks within the window, each with its own step, and no crossing of their settling
        steps = []
        if reach:
            first = max(0, k - reach - 1)
            start = max(kicks[first] + settle * period_guess if first < k - reach else -np.inf,
                        kick - window * period_guess)
            stop = min(kicks[k + reach + 1] if k + reach + 1 < kicks.size else np.inf,
                       kick + (settle + window) * period_guess)
            near = [j for j in range(k - reach, k + reach + 1) if j != k and 0 <= j < kicks.size]
            wide = (crossings > start) & (crossings < stop - guard)
            for j in near:
                wide &= ~((crossings > kicks[j] - guard) & (crossings < kicks[j] + settle * period_guess))
            wide &= ~((crossings > kick - guard) & (crossings < kick + settle * period_guess))
            used = wide
            for j in near:
                # earlier segments carry the earlier kicks' steps, so that the intercept stays the one
                # just before this kick
                side = crossings[used] < kicks[j] if j < k else crossings[used] > kicks[j]
                if 0 < np.count_nonzero(side) < used.sum():
                    steps.append(side.astype(float))
        after = after | (used & (crossings > kick))

        # common period and drift, separate intercepts before and after the kick
        cycles = count[used] - count[used].mean()
        columns = [cycles, np.ones(used.sum()), after[used].astype(float)] + steps
        if used.sum() >= len(columns) + 3:
            columns.append(cycles ** 2)
        design = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(design, crossings[used], rcond=None)
        period, intercept, delay = solution[:3]
        drift = solution[-1] if len(columns) > 3 + len(steps) else 0.0
        residual = crossings[used] - design @ solution
        if np.sqrt(np.mean(residual ** 2)) > tolerance * period:
            raise IsfError(f"kick {k} at {kick:.6g} s: output period not steady around the kick "
                           f"(fit residual {np.sqrt(np.mean(residual ** 2)) / period:.2e} cycle), "
                           "so its phase shift cannot be measured")
        landed = (kick - intercept) / period
        landed = (kick - intercept - drift * landed ** 2) / period
        local = period + 2 * drift * landed
        phases[k] = TWO_PI * np.mod(landed + count[used].mean(), 1.0)
        shifts[k] = -TWO_PI * delay / local

    given = np.empty(kicks.size, dtype=int)
    given[order] = np.arange(kicks.size)
    isf = shifts * q_swing / charge
    return phases[given], isf[given]


def fourier_fit(phases, values, order=None):
    """Exponential Fourier coefficients c[-order..order] of a least-squares periodic fit, as an array indexed from 0."""
    phases = _vector(phases, "phases")
    values = _vector(values, "values")
    if phases.size != values.size:
        raise IsfError(f"phases and values differ in length ({phases.size} and {values.size})")
    if order is None:
        order = max(1, min(12, (phases.size - 1) // 4))
    if phases.size < 2 * order + 1:
        raise IsfError(f"{phases.size} samples cannot fit {order} harmonics")
    k = np.arange(-order, order + 1)
    design = np.exp(1j * np.outer(phases, k))
    coefficients, *_ = np.linalg.lstsq(design, values.astype(complex), rcond=None)
    # a real function has conjugate-symmetric coefficients
    coefficients = 0.5 * (coefficients + np.conj(coefficients[::-1]))
    return coefficients


def harmonics(phases, isf, count, order=None):
    """Complex ISF harmonics Gamma_0..Gamma_count, so that isf = Gamma_0/2 + sum |Gamma_n| cos(n x + arg Gamma_n)."""
    if count < 1:
        raise IsfError(f"harmonic count {count} must be at least 1")
    order = max(count, order or max(1, min(12, (np.size(phases) - 1) // 4)))
    coefficients = fourier_fit(phases, isf, order)
    return 2.0 * coefficients[order:order + count + 1]


def _spectrum(phases, values, size=4096):
    phases = _vector(phases, "injection phases")
    values = _vector(values, "injection")
    if phases.size != values.size:
        raise IsfError(f"injection phases and values differ in length ({phases.size} and {values.size})")
    wrapped = np.mod(phases, TWO_PI)
    order = np.argsort(wrapped)
    grid = np.arange(size) * TWO_PI / size
    uniform = np.interp(grid, wrapped[order], values[order], period=TWO_PI)
    return np.fft.rfft(uniform) / size


def lock_characteristic(isf_phases, isf, injection_phases, injection, n, points=3600, order=None):
    """Theta and the average of isf(x) * injection(n x + theta) over x, in rad/s for an ISF in rad/C and a current in A."""
    if int(n) != n or n < 1:
        raise IsfError(f"injection harmonic {n} must be a positive integer")
    n = int(n)
    isf_phases = _vector(isf_phases, "ISF phases")
    if order is None:
        order = max(n, min(12, (isf_phases.size - 1) // 4))
    gamma = fourier_fit(isf_phases, isf, order)
    current = _spectrum(injection_phases, injection)
    theta = np.arange(points) * TWO_PI / points
    omega = np.full(points, (current[0] * gamma[order]).real)
    for m in range(1, order // n + 1):
        term = current[m] * np.conj(gamma[order + n * m])
        omega += 2.0 * (term * np.exp(1j * m * theta)).real
    return theta, omega


def lock_range(f0, n, isf_phases=None, isf=None, injection_phases=None, injection=None, q_swing=1.0,
               sign=1.0, sites=()):
    """Input frequency edges (low, high) in Hz for injection at n times f0, summed over the given node and sites."""
    if not np.isfinite(f0) or f0 <= 0:
        raise IsfError(f"free-running frequency {f0} must be positive")
    sites = list(sites)
    if isf is not None:
        sites.insert(0, Site(isf_phases, isf, injection_phases, injection, q_swing, sign))
    if not sites:
        raise IsfError("no injection site given")
    total = 0.0
    for site in sites:
        if not np.isfinite(site.q_swing) or site.q_swing <= 0:
            raise IsfError(f"charge swing {site.q_swing} must be positive")
        scaled = np.asarray(site.isf, dtype=float) * site.sign / site.q_swing
        _, omega = lock_characteristic(site.isf_phases, scaled, site.injection_phases, site.injection, n)
        total = total + omega
    low = n * (f0 + np.min(total) / TWO_PI)
    high = n * (f0 + np.max(total) / TWO_PI)
    return low, high


def range_error_pct(predicted, simulated):
    """Larger edge difference of a predicted (low, high) range from a simulated one, in percent of the simulated range."""
    try:
        low, high = (float(x) for x in predicted)
        sim_low, sim_high = (float(x) for x in simulated)
    except (TypeError, ValueError):
        raise IsfError("a lock range must be a pair of numbers") from None
    if not np.all(np.isfinite([low, high, sim_low, sim_high])):
        raise IsfError("lock edges must be finite")
    if low >= high:
        raise IsfError(f"predicted range {low:g} to {high:g} is empty")
    if sim_low >= sim_high:
        raise IsfError(f"simulated range {sim_low:g} to {sim_high:g} is empty")
    return 100.0 * max(abs(low - sim_low), abs(high - sim_high)) / (sim_high - sim_low)


def worst_error_pct(predicted, simulated):
    """Worst range error over the ratios of a {ratio: (low, high)} prediction, every one of them simulated."""
    if not predicted:
        raise IsfError("no predicted range")
    missing = sorted(set(predicted) - set(simulated))
    if missing:
        raise IsfError(f"no simulated range for ratio {missing[0]}")
    return max(range_error_pct(predicted[key], simulated[key]) for key in predicted)


def read_table(path, columns=2):
    """Numeric columns of a waveform file (ngspice wrdata, optionally with a name line), checked."""
    path = Path(path)
    if not path.exists():
        raise IsfError(f"{path}: waveform file missing")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith(("#", "*"))]
    if not lines:
        raise IsfError(f"{path}: waveform file empty")
    try:
        float(lines[0].split()[0])
    except ValueError:
        lines = lines[1:]
    if not lines:
        raise IsfError(f"{path}: waveform file has a name line and no data")
    try:
        rows = [[float(word) for word in line.split()] for line in lines]
    except ValueError as error:
        raise IsfError(f"{path}: garbled waveform file ({error})") from None
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() < columns:
        raise IsfError(f"{path}: garbled waveform file (rows of unequal length or fewer than {columns} columns)")
    data = np.array(rows)
    if data.shape[0] < 4:
        raise IsfError(f"{path}: waveform file has only {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise IsfError(f"{path}: garbled waveform file (NaN or infinite values)")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise IsfError(f"{path}: garbled waveform file (time does not increase)")
    return data


def injection_waveform(path, frequency, column=1, periods=None, size=512):
    """Phases (rad of the input period, 0 at file time 0) and the current of a waveform file, averaged over its last whole periods."""
    data = read_table(path, columns=column + 1)
    times, current = data[:, 0], data[:, column]
    if not np.isfinite(frequency) or frequency <= 0:
        raise IsfError(f"{path}: input frequency {frequency} must be positive")
    whole = int(np.floor((times[-1] - times[0]) * frequency))
    if whole < 1:
        raise IsfError(f"{path}: waveform shorter than one input period")
    if periods:
        whole = min(whole, periods)
    start = np.ceil((times[-1] - whole / frequency) * frequency) / frequency
    while start + whole / frequency > times[-1] * (1 + 1e-12):
        whole -= 1
    if whole < 1:
        raise IsfError(f"{path}: waveform shorter than one input period")
    grid = start + np.arange(whole * size) / (size * frequency)
    folded = np.interp(grid, times, current).reshape(whole, size).mean(axis=0)
    phases = np.mod(TWO_PI * frequency * grid[:size], TWO_PI)
    return phases, folded


def read_isf(path):
    """Phase and ISF columns of a file written by this tool."""
    data = read_table(path)
    return data[:, 0], data[:, 1]


def predict_prescaler(ptrim, divide, header_text, cells_text, folder, jobs=1, amplitude=None):
    """Predicted (low, high) input lock edges in GHz of the prescaler at a PTRIM code and ratio, from kicked ring runs."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import injection
    if amplitude is None:
        import tank_swing
        amplitude = tank_swing.peak()
    return injection.predict(ptrim, divide, header_text, cells_text, folder, jobs=jobs, amplitude=amplitude)


def _command(arguments=None):
    parser = argparse.ArgumentParser(prog="isf.py")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="ISF from a kicked transient (time and voltage columns)")
    extract.add_argument("waveform")
    extract.add_argument("kicks", help="file of kick times, one a line")
    extract.add_argument("--charge", type=float, required=True)
    extract.add_argument("--q-swing", type=float, required=True)
    extract.add_argument("--count", type=int, default=4)
    extract.add_argument("--out")

    lock = commands.add_parser("lock", help="input lock edges from ISF and injection waveform files")
    lock.add_argument("--f0", type=float, required=True, help="free-running frequency in Hz")
    lock.add_argument("--n", type=int, required=True)
    lock.add_argument("--frequency", type=float, help="input frequency of the waveforms, n f0 when omitted")
    lock.add_argument("--site", nargs=4, action="append", required=True,
                      metavar=("ISF", "WAVEFORM", "Q_SWING", "SIGN"))

    prescaler = commands.add_parser("prescaler", help="predicted lock edges of ip/prescaler.spice at typical")
    prescaler.add_argument("--ptrim", type=int, required=True)
    prescaler.add_argument("--divide", type=int, choices=(2, 3), default=2)
    prescaler.add_argument("--folder", default="isf_prescaler")

    options = parser.parse_args(arguments)

    if options.command == "extract":
        data = read_table(options.waveform)
        kicks = read_kicks(options.kicks)
        try:
            phases, isf = extract_isf(data[:, 0], data[:, 1], kicks, options.charge, options.q_swing)
        except IsfError as error:
            raise IsfError(f"{options.waveform}: {error}") from None
        lines = [f"{p:.6f} {g:.6e}" for p, g in zip(phases, isf)]
        if options.out:
            Path(options.out).write_text("\n".join(lines) + "\n")
        for n, value in enumerate(harmonics(phases, isf, options.count)):
            if n:
                print(f"gamma{n} = {abs(value):.4g}")
        return 0

    if options.command == "lock":
        frequency = options.frequency or options.n * options.f0
        sites = []
        for isf_path, waveform_path, q_swing, sign in options.site:
            phases, isf = read_isf(isf_path)
            injection_phases, current = injection_waveform(waveform_path, frequency)
            sites.append(Site(phases, isf, injection_phases, current, float(q_swing), float(sign)))
        low, high = lock_range(options.f0, options.n, sites=sites)
        print(f"lock_low_ghz = {low / 1e9:.4f}")
        print(f"lock_high_ghz = {high / 1e9:.4f}")
        return 0

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import spice
    low, high = predict_prescaler(options.ptrim, options.divide, spice.header(), spice.cells(["prescaler"]),
                                  spice.folder(options.folder))
    print(f"lock_low_ghz = {low:.4f}")
    print(f"lock_high_ghz = {high:.4f}")
    return 0


def read_kicks(path):
    path = Path(path)
    if not path.exists():
        raise IsfError(f"{path}: kick time file missing")
    words = path.read_text().split()
    if not words:
        raise IsfError(f"{path}: kick time file empty")
    try:
        return np.array([float(word) for word in words])
    except ValueError as error:
        raise IsfError(f"{path}: garbled kick time file ({error})") from None


def main(arguments=None):
    # the ring runs import this file again as a module, so their errors are matched by base class
    try:
        return _command(arguments)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"isf: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
