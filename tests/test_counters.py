import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import counters  # noqa: E402


def square(t, period, duty, delay=0.0, low=-0.3, high=0.3):
    phase = np.mod(t - delay, period) / period
    return np.where(phase < duty, high, low)


def test_edges_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * np.pi * 1e9 * t - 0.1)
    up = counters.edges(t, v)
    down = counters.edges(t, v, rising=False)
    assert up.size == 10
    assert np.allclose(np.diff(up), 1e-9, atol=1e-13)
    assert up[0] == pytest.approx(0.1 / (2 * np.pi) * 1e-9, abs=1e-13)
    assert down[0] - up[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_edges_at_a_level():
    t = np.linspace(0, 1e-9, 1001)
    v = 1.2 * t / 1e-9
    assert counters.edges(t, v, 0.6)[0] == pytest.approx(0.5e-9, abs=1e-15)
    assert counters.edges(t, v, 0.6, rising=False).size == 0


def test_fifteen_clocks_a_frame():
    clock = np.arange(200) * 1e-9
    marks = np.arange(0.5, 180, 15) * 1e-9
    assert np.all(counters.counts_between(clock, marks) == 15)
    marks = np.arange(0.5, 180, 30) * 1e-9
    assert np.all(counters.counts_between(clock, marks) == 30)


def test_high_times_of_a_sixty_percent_clock():
    t = np.linspace(0, 25e-9, 50001)
    v = square(t, 2.5e-9, 0.6, delay=0.1e-9)
    widths = counters.high_times(t, v)
    assert widths.size >= 9
    assert np.allclose(widths, 1.5e-9, atol=2e-12)
    assert np.allclose(counters.high_times(t, -v), 1.0e-9, atol=2e-12)


def test_delay_between_edges():
    start = np.array([1e-9, 3.5e-9, 6e-9])
    finish = start + 80e-12
    assert np.allclose(counters.delays(start, finish), 80e-12)
    assert np.allclose(counters.delays(finish, start + 2.5e-9), 2.42e-9)


def test_pulse_cycles_counts_clock_edges_inside():
    t = np.linspace(0, 20e-9, 40001)
    clock = np.arange(40) * 0.5e-9 + 0.01e-9
    pulse = np.where((t > 5.2e-9) & (t < 5.7e-9), 0.3, -0.3)
    pulse = np.where((t > 12.2e-9) & (t < 13.2e-9), 0.3, pulse)
    marks = np.array([1e-9, 19e-9])
    assert counters.pulse_cycles(t, pulse, clock, marks) == (1, 2)


def test_worst_in_both_orders():
    assert counters.worst_low([1.4, 1.1]) == 1.1
    assert counters.worst_low([1.1, 1.4]) == 1.1
    assert counters.worst_high([98.0, 123.0]) == 123.0
    assert counters.worst_high([123.0, 98.0]) == 123.0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
])
def test_garbled_trace_fails(t, v):
    with pytest.raises(ValueError):
        counters.edges(t, v)


def test_missing_values_fail():
    with pytest.raises(ValueError):
        counters.worst_low([])
    with pytest.raises(ValueError):
        counters.counts_between(np.arange(10.0), [1.0])
    with pytest.raises(ValueError):
        counters.delays([], [1.0])


def test_analysis_fails_without_feedback_edges():
    t = np.linspace(0, 10e-9, 1001)
    flat = np.zeros_like(t)
    waves = {"time": t, "v(ckp)": np.sin(2 * np.pi * 6.2e9 * t), "v(ckn)": flat,
             "v(fbp)": flat, "v(fbn)": flat}
    with pytest.raises(ValueError):
        counters.analyse(waves, "tt", 0)
    del waves["v(fbp)"]
    with pytest.raises(KeyError):
        counters.analyse(waves, "tt", 0)


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        counters.header("nokit")


def good_frame():
    return {"fb_cycles_min": 15, "fb_cycles_max": 15, "fb_high_ns_min": 1.45,
            "fr_per_frame_min": 1, "fr_per_frame_max": 1, "fr_clock_edges_min": 1, "fr_clock_edges_max": 1,
            "mc_per_frame_min": 1, "mc_per_frame_max": 1, "mc_clock_edges_min": 1, "mc_clock_edges_max": 1,
            "fbck_low_v": -0.04, "fbck_high_v": 1.24, "fbck_per_frame_min": 1, "fbck_per_frame_max": 1,
            "fb_vco_cycles_min": 31, "fb_vco_cycles_max": 31}


def test_problems_pass_a_good_run():
    assert counters.problems(good_frame(), "tt", 1, vco_cycles=31) == []


@pytest.mark.parametrize("key, value", [
    ("fb_cycles_max", 30), ("fb_cycles_min", 7), ("fb_high_ns_min", 0.95), ("fr_clock_edges_max", 2),
    ("mc_per_frame_min", 0), ("fbck_high_v", 0.7), ("fbck_per_frame_max", 2), ("fb_vco_cycles_max", 30),
])
def test_problems_catch_each_miss(key, value):
    found = good_frame()
    found[key] = value
    assert len(counters.problems(found, "tt", 1, vco_cycles=31)) == 1


def test_problems_want_no_swallow_at_s0():
    found = good_frame()
    assert len(counters.problems(found, "tt", 0)) == 1
    found["mc_per_frame_max"] = 0
    assert counters.problems(found, "tt", 0) == []


def test_problems_flag_a_missing_figure():
    found = good_frame()
    del found["fr_per_frame_min"]
    assert counters.problems(found, "tt", 1) == ["fr_per_frame_min missing"]
