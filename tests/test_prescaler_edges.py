import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring  # noqa: E402


def locks_between(low, high, calls=None):
    def check(fin):
        if calls is not None:
            calls.append(fin)
        return low <= fin <= high
    return check


@pytest.mark.parametrize("direction, edge", [(-1, 7.83), (1, 16.41)])
def test_edge_known_answer(direction, edge):
    check = locks_between(7.83, 16.41)
    locked, unlocked, runs = ring.find_edge(check, 12.2, direction)
    assert check(locked) and not check(unlocked)
    assert abs(unlocked - locked) <= 0.05 + 1e-9
    assert abs(locked - edge) <= 0.05
    assert (unlocked - locked) * direction > 0
    assert runs <= ring.MAX_RUNS


def test_edge_inside_first_step():
    calls = []
    locked, unlocked, _ = ring.find_edge(locks_between(11.0, 12.5, calls), 12.2, 1)
    assert calls[0] == pytest.approx(13.2)
    assert 12.45 <= locked <= 12.5 < unlocked


def test_edge_beyond_bound():
    locked, unlocked, _ = ring.find_edge(locks_between(0.0, 100.0), 12.2, 1, bound=20.0)
    assert locked == 20.0
    assert unlocked is None


def test_edge_run_limit():
    with pytest.raises(ring.EdgeError, match="3 runs"):
        ring.find_edge(locks_between(7.83, 16.41), 12.2, -1, max_runs=3)


@pytest.mark.parametrize("settings", [
    {"direction": 0},
    {"direction": 1, "bound": 11.0},
    {"direction": -1, "step": 0.0},
    {"direction": 1, "resolution": -0.05},
])
def test_edge_bad_settings(settings):
    with pytest.raises(ValueError):
        ring.find_edge(locks_between(7.83, 16.41), 12.2, **settings)
