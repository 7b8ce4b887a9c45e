"""Lock of a frequency divider, judged from its continuous input and output nodes."""

import numpy as np


class WaveformError(ValueError):
    pass


def rising_edges(time, signal, level=0.0):
    """Times where signal rises through level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.ndim != 1 or time.shape != signal.shape:
        raise WaveformError("time and signal must be one-dimensional and of equal length")
    if time.size < 3:
        raise WaveformError("waveform has fewer than three samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveformError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def crossings(time, signal, level=0.0):
    """Times where signal crosses level in either direction, in order."""
    rising = rising_edges(time, signal, level)
    falling = rising_edges(time, -np.asarray(signal, dtype=float), -level)
    return np.sort(np.concatenate([rising, falling]))


def select_margins(time, select, inputs, begin=None, end=None):
    """Time from every select crossing inside begin to end to the nearest crossing of any input.

    inputs are the differential mux inputs. Each of them must cross on both sides of every
    judged select crossing, because a flat input is a broken ring, not a wide margin.
    """
    moves = crossings(time, select)
    first = time[0] if begin is None else begin
    last = time[-1] if end is None else end
    moves = moves[(moves >= first) & (moves <= last)]
    if moves.size == 0:
        raise WaveformError("select never crosses inside the judged span")
    if not inputs:
        raise WaveformError("no mux inputs")
    nearest = np.full(moves.size, np.inf)
    for name, signal in inputs.items():
        edges = crossings(time, signal)
        after = np.searchsorted(edges, moves)
        if np.any(after == 0) or np.any(after == edges.size):
            raise WaveformError(f"mux input {name} has no crossing on one side of a select crossing")
        gap = np.minimum(moves - edges[after - 1], edges[after] - moves)
        nearest = np.minimum(nearest, gap)
    return nearest


def input_phase(edges_in, times):
    """Input cycles elapsed at each of times, counted from the first input edge."""
    return np.interp(times, edges_in, np.arange(edges_in.size, dtype=float))


def judge(time, vin, vout, cycles, period=1, start=0.5, tolerance=0.25):
    """Lock of a divider over the part of the run after start (a fraction of its length).

    The divider is locked when every group of period output cycles spans exactly
    cycles input cycles and the output phase, sampled once per group, stays within
    tolerance input cycles. cycles is 2 or 3 for a static modulus and 31 with period 15
    for the swallow pattern.
    """
    if cycles <= 0 or period < 1 or not 0 <= start < 1 or tolerance <= 0:
        raise ValueError("bad lock criterion")
    time = np.asarray(time, dtype=float)
    edges_in = rising_edges(time, vin)
    edges_out = rising_edges(time, vout)
    begin = time[0] + start * (time[-1] - time[0])
    edges_out = edges_out[(edges_out >= max(begin, edges_in[0] if edges_in.size else np.inf))
                          & (edges_out <= (edges_in[-1] if edges_in.size else -np.inf))]
    result = {"locked": False, "groups": 0, "spread": float("inf"), "ratio": float("nan")}
    if edges_in.size < 2 or edges_out.size < 2 * period + 1:
        return result

    phase = input_phase(edges_in, edges_out)
    span = phase[period:] - phase[:-period]
    result["groups"] = int(span.size)
    result["ratio"] = float((phase[-1] - phase[0]) / (phase.size - 1) * period)

    # output phase against the input, once per group
    spread = 0.0
    for offset in range(period):
        sampled = phase[offset::period]
        drift = sampled - cycles * np.arange(sampled.size)
        if sampled.size > 1:
            spread = max(spread, float(drift.max() - drift.min()))
    result["spread"] = spread

    counts_right = bool(np.all(np.abs(span - cycles) <= tolerance))
    result["locked"] = counts_right and spread <= tolerance
    return result


def locked_run(grid, locked, centre):
    """Lowest and highest grid point of the contiguous locked run that holds centre."""
    grid = [float(x) for x in grid]
    if len(grid) != len(locked) or not grid:
        raise ValueError("grid and lock results differ in length")
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise ValueError("grid must increase")
    if centre not in grid:
        raise ValueError("centre is not on the grid")
    i = grid.index(centre)
    if not locked[i]:
        return None
    low = high = i
    while low > 0 and locked[low - 1]:
        low -= 1
    while high < len(grid) - 1 and locked[high + 1]:
        high += 1
    return grid[low], grid[high]


def worst_edges(ranges):
    """Highest low edge and lowest high edge over several cases; None if any case failed."""
    ranges = list(ranges)
    if not ranges:
        raise ValueError("no cases")
    if any(r is None for r in ranges):
        return None
    return max(r[0] for r in ranges), min(r[1] for r in ranges)


def edge_error_pct(predicted, simulated, grid):
    """Largest edge difference of a predicted range from a simulated one, in percent of the simulated range.

    The simulation sees nothing beyond the ends of its grid, so a predicted edge past an end counts as that end.
    """
    low, high = (float(x) for x in predicted)
    sim_low, sim_high = (float(x) for x in simulated)
    first, last = float(min(grid)), float(max(grid))
    if not all(np.isfinite([low, high, sim_low, sim_high])):
        raise ValueError("lock edges must be finite")
    if low >= high:
        raise ValueError("predicted range has its low edge above its high edge")
    if sim_high <= sim_low:
        raise ValueError("simulated range is empty or a single grid point")
    low, high = min(max(low, first), last), max(min(high, last), first)
    return 100 * max(abs(low - sim_low), abs(high - sim_high)) / (sim_high - sim_low)
