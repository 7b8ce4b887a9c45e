import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402

PERIOD = 2.5e-9


def clock(t, delay, vdd=1.2, edge=40e-12):
    phase = np.mod(t - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def bench_waves(lag, step, cycles=10):
    t = np.arange(0, cycles * PERIOD, 1e-12)
    ref = clock(t, 0.3e-9)
    fb = clock(t, 0.3e-9 + lag)
    out = 0.575 + step * np.floor((t - 0.3e-9) / PERIOD)
    return t, ref, fb, out


def test_measure_lag_and_charge():
    offset, step = pump.measure(*bench_waves(30e-12, 1e-3), vdd=1.2, start=5e-9)
    assert offset == pytest.approx(30e-12, abs=0.5e-12)
    assert step == pytest.approx(1e-3, rel=1e-6)


def test_measure_lead_has_the_other_sign():
    offset, step = pump.measure(*bench_waves(-30e-12, -2e-3), vdd=1.2, start=5e-9)
    assert offset == pytest.approx(-30e-12, abs=0.5e-12)
    assert step == pytest.approx(-2e-3, rel=1e-6)


def test_measure_needs_feedback_edges():
    t, ref, fb, out = bench_waves(0, 0)
    with pytest.raises(ValueError):
        pump.measure(t, ref, np.zeros_like(fb), out, vdd=1.2, start=5e-9)


def test_zero_offset_between_the_closest_bracket():
    offsets = [-30e-12, -10e-12, 12e-12, 5e-12]
    steps = [2e-5 * (x - 9e-12) / 1e-12 for x in offsets]
    assert pump.zero_offset(offsets, steps) == pytest.approx(9e-12, abs=1e-16)
    order = [2, 0, 3, 1]
    assert pump.zero_offset([offsets[k] for k in order], [steps[k] for k in order]) == pytest.approx(9e-12, abs=1e-16)


def test_zero_offset_ignores_a_distant_pair():
    # a soft response far out must not pull the answer when a close pair brackets the zero
    offsets = [-160e-12, 3e-12, 24e-12, -20e-12]
    steps = [-5e-3, 2e-3, 2.3e-3, -1e-3]
    assert pump.zero_offset(offsets, steps) == pytest.approx(-20e-12 + 1e-3 * 23e-12 / 3e-3, abs=1e-16)


def test_zero_offset_rejects_a_falling_line():
    with pytest.raises(ValueError):
        pump.zero_offset([-10e-12, 10e-12, 0], [1e-4, -1e-4, 0.5e-4])


def test_zero_offset_needs_a_bracket():
    with pytest.raises(ValueError):
        pump.zero_offset([-10e-12, 10e-12, 20e-12], [1e-4, 2e-4, 3e-4])


def test_zero_offset_just_outside_two_close_runs():
    offsets = [3e-12, 24e-12, -4.85e-12, -5.0e-12]
    steps = [3e-4, 1.1e-3, 6.9e-6, 0.3e-6]
    root = -5.0e-12 - 0.3e-6 * 0.15e-12 / (6.6e-6)
    assert pump.zero_offset(offsets, steps) == pytest.approx(root, abs=1e-17)
    assert pump.zero_offset(offsets[::-1], steps[::-1]) == pytest.approx(root, abs=1e-17)


def test_zero_offset_rejects_missing_runs():
    with pytest.raises(ValueError):
        pump.zero_offset([5e-12], [1e-4])
    with pytest.raises(ValueError):
        pump.zero_offset([5e-12, 6e-12, np.nan], [-1e-4, 2e-4, 0])


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert pump.worst([3e-12, -7e-12]) == -7e-12
    assert pump.worst([-7e-12, 3e-12]) == -7e-12
    assert pump.worst([7e-12, -3e-12]) == 7e-12
    assert pump.worst([-3e-12, 7e-12]) == 7e-12


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        pump.worst([])
