import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lockcheck  # noqa: E402

FIN = 12.2e9
GRID = (11.1, 11.4, 11.7, 12.2, 12.7, 13.0, 13.3)
STEP = 1 / (FIN * 50)


def sine(frequency, phase=None, stop=10e-9):
    time = np.arange(0.0, stop, STEP)
    if phase is None:
        phase = 2 * np.pi * frequency * time
    else:
        phase = phase(time)
    return time, 0.3 * np.sin(phase + 0.3)


def divided(ratio, stop=10e-9, shift=0.0):
    """Input and output of an ideal divider, the output rising once every ratio input cycles."""
    time, vin = sine(FIN, stop=stop)
    vout = 0.3 * np.sin(2 * np.pi * FIN * time / ratio + shift)
    return time, vin, vout


def swallowed(frames=20, cycles=15, shift=0.7):
    """Output of a divider by 2 that divides by 3 once in every frame."""
    ratios = np.tile([3] + [2] * (cycles - 1), frames)
    edges = np.concatenate([[0.0], np.cumsum(ratios)]) / FIN
    time = np.arange(0.0, edges[-1], STEP)
    phase = np.interp(time, edges, 2 * np.pi * np.arange(edges.size))
    vin = 0.3 * np.sin(2 * np.pi * FIN * time)
    vout = 0.3 * np.sin(phase - shift)
    return time, vin, vout


def test_edges_of_a_known_sine():
    time = np.arange(0.0, 1e-9, 1e-13)
    edges = lockcheck.rising_edges(time, np.sin(2 * np.pi * 5e9 * time - np.pi / 2))
    assert np.allclose(np.diff(edges), 200e-12, rtol=1e-4)
    assert edges[0] == pytest.approx(50e-12, abs=0.1e-12)


def test_edges_are_rising_only():
    time = np.arange(0.0, 1e-9, 1e-13)
    edges = lockcheck.rising_edges(time, -np.sin(2 * np.pi * 5e9 * time))
    assert edges[0] == pytest.approx(100e-12, abs=0.1e-12)


@pytest.mark.parametrize("ratio", [2, 3])
def test_locked_divider(ratio):
    time, vin, vout = divided(ratio)
    verdict = lockcheck.judge(time, vin, vout, ratio)
    assert verdict["locked"]
    assert verdict["ratio"] == pytest.approx(ratio, rel=1e-3)
    assert verdict["spread"] < 0.01


def test_wrong_ratio_is_not_locked():
    time, vin, vout = divided(2)
    assert not lockcheck.judge(time, vin, vout, 3)["locked"]
    time, vin, vout = divided(3)
    verdict = lockcheck.judge(time, vin, vout, 2)
    assert not verdict["locked"]
    assert verdict["ratio"] == pytest.approx(3, rel=1e-3)


def test_pulled_output_is_not_locked():
    # a ring that runs 1% slow of fin/2 drifts by a cycle in 100 output cycles
    time, vin = sine(FIN)
    vout = 0.3 * np.sin(2 * np.pi * FIN / 2 * 0.99 * time)
    verdict = lockcheck.judge(time, vin, vout, 2)
    assert not verdict["locked"]
    assert verdict["spread"] > 0.25


def test_one_slip_is_not_locked():
    # output loses one input cycle at 7.5 ns, inside the judged half
    slip = 7.5e-9
    time, vin = sine(FIN)
    phase = 2 * np.pi * FIN / 2 * time - np.pi * np.clip((time - slip) / 0.2e-9, 0, 1)
    vout = 0.3 * np.sin(phase)
    assert lockcheck.judge(time, vin, vout, 2)["locked"] is False
    early = time < 7e-9
    assert lockcheck.judge(time[early], vin[early], vout[early], 2)["locked"]


def test_slip_before_the_window_is_ignored():
    slip = 2e-9
    time, vin = sine(FIN)
    phase = 2 * np.pi * FIN / 2 * time - np.pi * np.clip((time - slip) / 0.2e-9, 0, 1)
    assert lockcheck.judge(time, vin, 0.3 * np.sin(phase), 2)["locked"]


def test_swapped_input_and_output_is_not_locked():
    time, vin, vout = divided(2)
    assert not lockcheck.judge(time, vout, vin, 2)["locked"]


def test_swallow_pattern_locked():
    time, vin, vout = swallowed()
    verdict = lockcheck.judge(time, vin, vout, 31, period=15, start=0.2)
    assert verdict["locked"]
    assert verdict["ratio"] == pytest.approx(31, rel=1e-3)


def test_swallow_pattern_is_not_static():
    time, vin, vout = swallowed()
    assert not lockcheck.judge(time, vin, vout, 2, start=0.2)["locked"]
    assert not lockcheck.judge(time, vin, vout, 30, period=15, start=0.2)["locked"]


def test_swallow_pattern_with_a_missed_swallow():
    ratios = np.tile([3] + [2] * 14, 20)
    ratios[15 * 12] = 2
    edges = np.concatenate([[0.0], np.cumsum(ratios)]) / FIN
    time = np.arange(0.0, edges[-1], STEP)
    phase = np.interp(time, edges, 2 * np.pi * np.arange(edges.size))
    vin = 0.3 * np.sin(2 * np.pi * FIN * time)
    assert not lockcheck.judge(time, vin, 0.3 * np.sin(phase), 31, period=15, start=0.2)["locked"]


def test_dead_output_is_not_locked():
    time, vin, _ = divided(2)
    verdict = lockcheck.judge(time, vin, np.full_like(time, 0.2), 2)
    assert not verdict["locked"]
    assert verdict["groups"] == 0


@pytest.mark.parametrize("case", ["empty", "short", "nan", "length", "backwards", "matrix"])
def test_garbled_input_raises(case):
    time, vin, vout = divided(2)
    if case == "empty":
        time, vin, vout = np.array([]), np.array([]), np.array([])
    elif case == "short":
        time, vin, vout = time[:2], vin[:2], vout[:2]
    elif case == "nan":
        vout = vout.copy()
        vout[100] = np.nan
    elif case == "length":
        vout = vout[:-1]
    elif case == "backwards":
        time = time[::-1].copy()
    elif case == "matrix":
        vin = np.vstack([vin, vin])
    with pytest.raises(lockcheck.WaveformError):
        lockcheck.judge(time, vin, vout, 2)


def test_missing_input_raises():
    with pytest.raises((lockcheck.WaveformError, TypeError)):
        lockcheck.judge(None, None, None, 2)


def test_bad_criterion_raises():
    time, vin, vout = divided(2)
    for kwargs in ({"cycles": 0}, {"cycles": 2, "period": 0}, {"cycles": 2, "start": 1.0},
                   {"cycles": 2, "tolerance": 0}):
        with pytest.raises(ValueError):
            lockcheck.judge(time, vin, vout, **kwargs)


def test_locked_run_around_the_centre():
    grid = [11.1, 11.4, 11.7, 12.2, 12.7, 13.0, 13.3]
    assert lockcheck.locked_run(grid, [False, True, True, True, True, False, True], 12.2) == (11.4, 12.7)
    assert lockcheck.locked_run(grid, [True] * 7, 12.2) == (11.1, 13.3)
    assert lockcheck.locked_run(grid, [True, True, True, False, True, True, True], 12.2) is None
    assert lockcheck.locked_run(grid, [False, False, False, True, False, False, False], 12.2) == (12.2, 12.2)


def test_locked_run_rejects_bad_grids():
    with pytest.raises(ValueError):
        lockcheck.locked_run([11.1, 12.2], [True], 12.2)
    with pytest.raises(ValueError):
        lockcheck.locked_run([12.2, 11.1], [True, True], 12.2)
    with pytest.raises(ValueError):
        lockcheck.locked_run([11.1, 12.7], [True, True], 12.2)
    with pytest.raises(ValueError):
        lockcheck.locked_run([], [], 12.2)


def test_worst_edges_in_both_orders():
    narrow_low = (11.7, 13.3)
    narrow_high = (11.1, 12.7)
    assert lockcheck.worst_edges([narrow_low, narrow_high]) == (11.7, 12.7)
    assert lockcheck.worst_edges([narrow_high, narrow_low]) == (11.7, 12.7)
    assert lockcheck.worst_edges([(11.4, 13.0), (11.1, 13.3), (11.7, 12.7)]) == (11.7, 12.7)


def test_worst_edges_with_a_failed_case():
    assert lockcheck.worst_edges([(11.1, 13.3), None]) is None
    with pytest.raises(ValueError):
        lockcheck.worst_edges([])


def test_edge_error_known_answer():
    # 0.1 GHz off at the low edge of a 1.0 GHz range
    assert lockcheck.edge_error_pct((11.6, 12.7), (11.7, 12.7), GRID) == pytest.approx(10.0)
    assert lockcheck.edge_error_pct((11.7, 12.5), (11.7, 12.7), GRID) == pytest.approx(20.0)
    assert lockcheck.edge_error_pct((11.7, 12.7), (11.7, 12.7), GRID) == pytest.approx(0.0)


def test_edge_error_takes_the_worse_edge_in_both_orders():
    assert lockcheck.edge_error_pct((11.5, 12.6), (11.7, 12.7), GRID) == pytest.approx(20.0)
    assert lockcheck.edge_error_pct((11.8, 12.3), (11.7, 12.7), GRID) == pytest.approx(40.0)


def test_edge_error_clips_at_the_grid_ends():
    assert lockcheck.edge_error_pct((10.0, 14.0), (11.1, 13.3), GRID) == pytest.approx(0.0)
    assert lockcheck.edge_error_pct((10.0, 14.0), (11.4, 13.3), GRID) == pytest.approx(100 * 0.3 / 1.9)


@pytest.mark.parametrize("predicted, simulated", [
    ((12.7, 11.7), (11.7, 12.7)),
    ((11.7, 12.7), (12.2, 12.2)),
    ((float("nan"), 12.7), (11.7, 12.7)),
    ((11.7,), (11.7, 12.7)),
])
def test_edge_error_rejects_bad_ranges(predicted, simulated):
    with pytest.raises(ValueError):
        lockcheck.edge_error_pct(predicted, simulated, GRID)
