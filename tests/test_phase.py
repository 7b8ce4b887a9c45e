import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import phase  # noqa: E402

F = 400e6
T = 1 / F


def sine(phase_rad=0.3, offset=0.0, cycles=10, points=50):
    t = np.arange(cycles * points + 1) * (T / points)
    return t, offset + np.sin(2 * np.pi * F * t + phase_rad)


# edges

def test_rising_edges_of_a_known_sine():
    t, v = sine(0.3)
    found = phase.edges(t, v, 0.0)
    expected = (np.arange(1, 11) - 0.3 / (2 * np.pi)) * T
    assert found.size == 10
    assert np.max(np.abs(found - expected)) < 1e-4 * T


def test_falling_edges_are_half_a_cycle_away():
    t, v = sine(0.3)
    rising = phase.edges(t, v, 0.0)
    falling = phase.edges(t, v, 0.0, rising=False)
    expected = (np.arange(0, 10) + 0.5 - 0.3 / (2 * np.pi)) * T
    assert np.max(np.abs(falling - expected)) < 1e-4 * T
    assert np.min(np.abs(falling[:, None] - rising[None, :])) > 0.4 * T


def test_edges_at_a_level_away_from_zero():
    t, v = sine(0.0, offset=0.6)
    found = phase.edges(t, v, 0.6 + np.sin(np.pi / 6))
    expected = (np.arange(0, 10) + 1 / 12) * T
    assert np.max(np.abs(found - expected)) < 1e-3 * T


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([], []),
    ([0.0, "x"], [0.0, 1.0]),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(ValueError):
        phase.edges(t, v, 0.5)


# phase error

def test_phase_error_sign_and_size():
    ref = np.arange(20) * T + 1e-9
    times, late = phase.phase_error(ref, ref + 30e-12)
    assert np.allclose(late, 30e-12, atol=1e-16)
    assert np.allclose(times, ref)
    _, early = phase.phase_error(ref, ref - 30e-12)
    assert np.allclose(early, -30e-12, atol=1e-16)


def test_phase_error_pairs_with_nearest_ref():
    ref = np.arange(10) * T
    fb = np.delete(ref, 4) + np.where(np.arange(9) % 2 == 0, 0.3 * T, -0.3 * T)
    times, errors = phase.phase_error(ref, fb)
    assert np.allclose(np.abs(errors), 0.3 * T)
    assert np.allclose(times, np.delete(ref, 4))


def test_phase_error_missing_input_raises():
    with pytest.raises(ValueError):
        phase.phase_error([], [1e-9])
    with pytest.raises(ValueError):
        phase.phase_error([1e-9, 2e-9], [3e-9, 2e-9])


# cycle counts

def test_cycle_counts_known_ratio():
    vco = np.arange(1, 31 * 12) / 12.4e9
    fb = vco[::31][:10] + 0.4e-9
    counts = phase.cycle_counts(fb, vco)
    assert counts.size == 9
    assert np.all(counts == 31)


def test_cycle_counts_show_a_missing_edge():
    vco = np.arange(1, 31 * 12) / 12.4e9
    fb = vco[::31][:10] + 0.4e-9
    counts = phase.cycle_counts(fb, np.delete(vco, 100))
    assert list(counts).count(30) == 1 and list(counts).count(31) == 8


def test_cycle_counts_need_coverage():
    with pytest.raises(ValueError):
        phase.cycle_counts([1e-9, 3.5e-9], [2e-9, 3e-9])
    with pytest.raises(ValueError):
        phase.cycle_counts([1e-9], [0.5e-9, 2e-9])


# lock

def test_locked_with_small_wander():
    errors = 10e-12 + 2e-12 * np.sin(np.arange(40))
    assert phase.locked(errors, np.full(39, 31), 31) == 1


def test_slip_of_one_cycle_is_caught():
    errors = np.full(40, 3e-12)
    counts = np.full(39, 31)
    counts[12] = 32
    assert phase.locked(errors, counts, 31) == 0
    counts[12] = 30
    assert phase.locked(errors, counts, 31) == 0


def test_wander_beyond_tolerance_is_not_lock():
    errors = np.zeros(40)
    errors[-3] = 6e-12
    assert phase.locked(errors, np.full(39, 31), 31) == 0
    errors[-3] = 4e-12
    assert phase.locked(errors, np.full(39, 31), 31) == 1


def test_locked_needs_a_full_window():
    with pytest.raises(ValueError):
        phase.locked(np.zeros(10), np.full(9, 31), 31, window=20)
    with pytest.raises(ValueError):
        phase.locked(np.zeros(30), [], 31)


# agreement

def responses():
    t_a = np.arange(60) * T
    e_a = 100e-12 * np.exp(-t_a / 40e-9)
    t_b = np.arange(55) * T + 0.3 * T
    e_b = 100e-12 * np.exp(-t_b / 40e-9)
    e_b[20] += 8e-12
    return t_a, e_a, t_b, e_b


def test_agreement_known_difference():
    t_a, e_a, t_b, e_b = responses()
    assert phase.agreement_pct(t_a, e_a, t_b, e_b, 100e-12) == pytest.approx(8.0, abs=0.1)


def test_agreement_is_the_same_in_both_orders():
    t_a, e_a, t_b, e_b = responses()
    forward = phase.agreement_pct(t_a, e_a, t_b, e_b, 100e-12)
    backward = phase.agreement_pct(t_b, e_b, t_a, e_a, 100e-12)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert phase.agreement_pct(t_a, e_a, t_b, e_b, -50e-12) == pytest.approx(2 * forward)


def test_agreement_bad_input_raises():
    t_a, e_a, t_b, e_b = responses()
    with pytest.raises(ValueError):
        phase.agreement_pct(t_a, e_a, t_b, e_b, 0.0)
    with pytest.raises(ValueError):
        phase.agreement_pct(t_a, e_a[:-1], t_b, e_b, 100e-12)
    with pytest.raises(ValueError):
        phase.agreement_pct(t_a, e_a, t_b + 1e-6, e_b, 100e-12)
    with pytest.raises(ValueError):
        phase.agreement_pct(t_a, np.where(t_a > 0, e_a, np.nan), t_b, e_b, 100e-12)
