import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lockcheck  # noqa: E402
import ring  # noqa: E402

STEP = 0.5e-12
STOP = 400e-12
EDGE = 8e-12


def square(time, crossings, start_high=False):
    """Differential level of 0.3 V swing that crosses zero at the given times, with tanh edges."""
    level = np.full_like(time, 0.3 if start_high else -0.3)
    for k, moment in enumerate(crossings):
        sign = (-1) ** k * (-1 if start_high else 1)
        level = level + sign * 0.3 * (1 + np.tanh((time - moment) / EDGE))
    return level


def axis():
    return np.arange(0.0, STOP, STEP)


def test_crossings_of_a_known_square():
    time = axis()
    found = lockcheck.crossings(time, square(time, [50e-12, 120e-12, 260e-12]))
    assert np.allclose(found, [50e-12, 120e-12, 260e-12], atol=0.05e-12)


def test_margin_to_the_nearer_input():
    time = axis()
    mux_d = square(time, [60e-12, 220e-12, 380e-12])
    mux_f = square(time, [100e-12, 260e-12, 360e-12])
    select = square(time, [140e-12, 300e-12])
    margins = lockcheck.select_margins(time, select, {"d": mux_d, "f": mux_f})
    # 140 ps lies 40 ps after f and 80 ps before d, 300 ps lies 40 ps after f and 80 ps before d
    assert np.allclose(margins, [40e-12, 40e-12], atol=0.1e-12)


@pytest.mark.parametrize("order", ["df", "fd"])
def test_worst_side_in_both_orders(order):
    time = axis()
    mux_d = square(time, [50e-12, 200e-12, 350e-12])
    mux_f = square(time, [90e-12, 240e-12, 390e-12])
    # the first select crossing is nearest an edge after it, the second one an edge before it
    select = square(time, [185e-12, 255e-12])
    inputs = {"d": mux_d, "f": mux_f} if order == "df" else {"f": mux_f, "d": mux_d}
    margins = lockcheck.select_margins(time, select, inputs)
    assert np.allclose(margins, [15e-12, 15e-12], atol=0.1e-12)
    select = square(time, [178e-12, 262e-12])
    margins = lockcheck.select_margins(time, select, inputs)
    assert np.allclose(margins, [22e-12, 22e-12], atol=0.1e-12)
    assert margins.min() == pytest.approx(22e-12, abs=0.1e-12)


def test_margin_is_not_doubled_or_halved():
    time = axis()
    mux_d = square(time, [100e-12, 300e-12])
    mux_f = square(time, [100e-12, 300e-12])
    select = square(time, [130e-12])
    assert lockcheck.select_margins(time, select, {"d": mux_d, "f": mux_f})[0] == pytest.approx(30e-12, abs=0.1e-12)


def test_judged_span_only():
    time = axis()
    mux_d = square(time, [20e-12, 150e-12, 390e-12])
    select = square(time, [25e-12, 200e-12])
    margins = lockcheck.select_margins(time, select, {"d": mux_d}, begin=100e-12)
    assert np.allclose(margins, [50e-12], atol=0.1e-12)


def test_flat_input_fails():
    time = axis()
    select = square(time, [140e-12])
    with pytest.raises(lockcheck.WaveformError):
        lockcheck.select_margins(time, select, {"d": square(time, [60e-12, 220e-12]), "f": np.full_like(time, 0.3)})


def test_input_edge_on_one_side_only_fails():
    time = axis()
    select = square(time, [140e-12])
    with pytest.raises(lockcheck.WaveformError):
        lockcheck.select_margins(time, select, {"d": square(time, [60e-12])})


def test_select_that_never_moves_fails():
    time = axis()
    mux_d = square(time, [60e-12, 220e-12])
    with pytest.raises(lockcheck.WaveformError):
        lockcheck.select_margins(time, np.full_like(time, -0.3), {"d": mux_d})
    with pytest.raises(lockcheck.WaveformError):
        lockcheck.select_margins(time, square(time, [140e-12]), {"d": mux_d}, begin=200e-12)


def test_no_inputs_fail():
    time = axis()
    with pytest.raises(lockcheck.WaveformError):
        lockcheck.select_margins(time, square(time, [140e-12]), {})


@pytest.mark.parametrize("case", ["nan", "length", "backwards"])
def test_garbled_waveform_fails(case):
    time = axis()
    mux_d = square(time, [60e-12, 220e-12])
    select = square(time, [140e-12])
    if case == "nan":
        mux_d[300] = np.nan
    elif case == "length":
        mux_d = mux_d[:-1]
    else:
        time = time[::-1].copy()
    with pytest.raises(lockcheck.WaveformError):
        lockcheck.select_margins(time, select, {"d": mux_d})


def swallow_record(select_delay):
    """A swallow pattern of six frames at 12.4 GHz, with the select moving select_delay after every fifteenth output edge."""
    fin = 12.4e9
    ratios = np.tile([3] + [2] * 14, 6)
    edges = np.concatenate([[0.0], np.cumsum(ratios)]) / fin
    time = np.arange(0.0, edges[-1], 1 / (fin * 25))
    phase = np.interp(time, edges, 2 * np.pi * np.arange(edges.size))
    output = 0.3 * np.sin(phase - 0.5)
    ups = lockcheck.rising_edges(time, output)
    mux_d = square(time, ups + 60e-12)
    mux_f = square(time, ups + 100e-12)
    moves = []
    for first, second in zip(ups[::15], ups[1::15]):
        moves += [first + select_delay, second + select_delay]
    select = square(time, moves)
    return {"time": time, "input": 0.3 * np.sin(2 * np.pi * fin * time), "output": output,
            "select": select, "mux_d": mux_d, "mux_f": mux_f}


def test_bench_verdict_of_a_known_swallow():
    locked, margin = ring.swallow_verdict(swallow_record(80e-12))
    assert locked
    assert margin == pytest.approx(20e-12, abs=0.5e-12)


def test_bench_verdict_without_a_select_fails():
    record = swallow_record(80e-12)
    del record["select"]
    with pytest.raises(KeyError):
        ring.swallow_verdict(record)
    record = swallow_record(80e-12)
    record["select"] = np.full_like(record["time"], -0.3)
    with pytest.raises(lockcheck.WaveformError):
        ring.swallow_verdict(record)


def test_repeated_stop_time_is_dropped():
    data = {"time": np.array([0.0, 1.0, 2.0, 2.0]), "output": np.array([0.0, 1.0, 2.0, 3.0])}
    kept = ring.drop_repeats(data)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["output"]) == [0.0, 1.0, 2.0]


def test_time_going_backwards_is_kept_and_fails():
    data = {"time": np.array([0.0, 2.0, 1.0, 3.0]), "output": np.array([-1.0, 1.0, -1.0, 1.0])}
    kept = ring.drop_repeats(data)
    assert list(kept["time"]) == [0.0, 2.0, 1.0, 3.0]
    with pytest.raises(lockcheck.WaveformError):
        lockcheck.crossings(kept["time"], kept["output"])
