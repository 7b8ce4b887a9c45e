import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402
import wholedeck  # noqa: E402

VDD = 1.2
STEP = 2e-12
STOP = 80e-9
RELEASE = 50e-9


def decay(t, final, size, tau):
    return final + size * np.exp(-t / tau)


def test_exponential_settles_at_its_known_time():
    t = np.arange(0, STOP, 1e-12)
    v = decay(t, 1.09, 0.1, 8e-9)
    expected = 8e-9 * math.log(0.1 / 2e-3)
    assert wholedeck.settle_time(t, v, 2e-3, 1.09) == pytest.approx(expected, abs=2e-12)


def test_rising_and_falling_approach_give_the_same_time():
    t = np.arange(0, STOP, 1e-12)
    up = wholedeck.settle_time(t, decay(t, 1.0, -0.05, 5e-9), 1e-3, 1.0)
    down = wholedeck.settle_time(t, decay(t, 1.0, 0.05, 5e-9), 1e-3, 1.0)
    assert up == pytest.approx(down, abs=1e-12)
    assert up == pytest.approx(5e-9 * math.log(50), abs=2e-12)


def test_a_late_excursion_moves_the_time():
    t = np.arange(0, STOP, 1e-12)
    v = decay(t, 0.575, 0.02, 2e-9)
    v[(t > 60e-9) & (t < 61e-9)] += 0.01
    assert wholedeck.settle_time(t, v, 2e-3, 0.575) == pytest.approx(61e-9, abs=2e-12)
    assert wholedeck.settle_time(t, v, 2e-3, 0.575, until=55e-9) < 20e-9


def test_a_settled_waveform_settles_at_its_start_and_a_drifting_one_at_its_end():
    t = np.arange(0, STOP, 1e-12)
    assert wholedeck.settle_time(t, np.full_like(t, 0.6), 1e-3, 0.6) == 0.0
    ramp = 0.5 + t * 1e6
    assert wholedeck.settle_time(t, ramp, 1e-3, 0.5) == pytest.approx(t[-1])


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "tolerance"])
def test_garbled_waveform_fails(change):
    t = np.arange(0, 10e-9, 1e-12)
    v = decay(t, 1.0, 0.1, 1e-9)
    tolerance = 1e-3
    if change == "nan":
        v[100] = np.nan
    elif change == "short":
        v = v[:-1]
    elif change == "backwards":
        t = t[::-1]
    else:
        tolerance = 0.0
    with pytest.raises(ValueError):
        wholedeck.settle_time(t, v, tolerance, 1.0)


def settled_at(size, tau, tolerance, end):
    """Settling time of an exponential judged against its mean over the last reference cycle."""
    period = wholedeck.PERIOD
    residual = size * tau / period * (math.exp(-(end - period) / tau) - math.exp(-end / tau))
    return tau * math.log(size / (tolerance + residual))


def clock(t, rising, high):
    v = np.zeros_like(t)
    for start in rising:
        v[(t >= start) & (t < start + high)] = VDD
    return v


def run_waves(vbn_tau=9e-9, frequency_tau=6e-9, amplitude_tau=3e-9):
    """A start whose slow nodes, tank frequency and tank amplitude settle exponentially."""
    t = np.arange(0, STOP, STEP)
    f0, df = 12.4e9, 200e6
    cycles = f0 * t + df * frequency_tau * (1 - np.exp(-t / frequency_tau))
    amplitude = 0.3 * (1 + 0.5 * np.exp(-t / amplitude_tau))
    tank = amplitude * np.sin(2 * np.pi * cycles)
    count = np.arange(1, int(cycles[-1]))
    rising = np.interp(count, cycles, t)
    fb = rising[wholedeck.N - 1::wholedeck.N] + 30e-12
    ref = 1.0e-9 + wholedeck.PERIOD * np.arange(int(STOP * wholedeck.F_REF))
    waves = {"time": t, "v(xdut.tankp)": tank / 2, "v(xdut.tankn)": -tank / 2,
             "v(xdut.fbck)": clock(t, fb, 1.0e-9), "v(xdut.refck)": clock(t, ref, 1.25e-9)}
    for k, name in enumerate(wholedeck.SLOW):
        waves[name] = decay(t, 0.5 + 0.1 * k, 0.05, vbn_tau if name == "v(xdut.vbn)" else 1e-9)
    return waves, df, frequency_tau, amplitude_tau


def test_start_settles_when_its_slowest_part_does():
    waves, df, frequency_tau, amplitude_tau = run_waves()
    latest, each = wholedeck.start_settle(waves, {"vdd": VDD}, RELEASE)
    end = waves["time"][-1]
    assert each["v(xdut.vbn)"] == pytest.approx(settled_at(0.05, 9e-9, 2e-3, end), abs=2 * STEP)
    assert each["v(xdut.vmid)"] == pytest.approx(1e-9 * math.log(0.05 / 2e-3), abs=2 * STEP)
    # the tank is judged by FB frames of about 2.5 ns, so within two frames of the exact time
    frequency = frequency_tau * math.log(df / wholedeck.FREQUENCY_TOLERANCE)
    assert frequency <= each["frequency"] <= frequency + 5.1e-9
    amplitude = amplitude_tau * math.log(0.5 / wholedeck.AMPLITUDE_TOLERANCE)
    assert amplitude <= each["amplitude"] <= amplitude + 5.1e-9
    assert latest == max(each.values()) == each["frequency"]


def test_slow_bias_node_decides_the_start():
    waves, *_ = run_waves(vbn_tau=12e-9)
    latest, each = wholedeck.start_settle(waves, {"vdd": VDD}, RELEASE)
    assert latest == each["v(xdut.vbn)"] == pytest.approx(settled_at(0.05, 12e-9, 2e-3, waves["time"][-1]),
                                                          abs=2 * STEP)


def test_start_without_a_slow_node_fails():
    waves, *_ = run_waves()
    del waves["v(xdut.ibcp)"]
    with pytest.raises(spice.SimulationError, match="ibcp"):
        wholedeck.start_settle(waves, {"vdd": VDD}, RELEASE)


def test_release_outside_the_run_fails():
    waves, *_ = run_waves()
    with pytest.raises(ValueError):
        wholedeck.start_settle(waves, {"vdd": VDD}, STOP + 1e-9)


def test_vmid_and_taps_moving_after_the_release_do_not_count():
    waves, *_ = run_waves()
    t = waves["time"]
    waves["v(xdut.vmid)"] = decay(t, 0.575, 0.05, 1e-9) + np.where(t > RELEASE, 0.03, 0.0)
    waves["v(xdut.xvco.vb1)"] = decay(t, 0.9, 0.05, 1e-9) + np.where(t > RELEASE, 0.03, 0.0)
    waves["v(xdut.ibcp)"] = decay(t, 0.8, 0.05, 1e-9) + np.where(t > RELEASE, 0.03, 0.0)
    _, each = wholedeck.start_settle(waves, {"vdd": VDD}, RELEASE)
    assert each["v(xdut.vmid)"] == pytest.approx(1e-9 * math.log(25), abs=2 * STEP)
    assert each["v(xdut.xvco.vb1)"] == pytest.approx(1e-9 * math.log(25), abs=2 * STEP)
    assert each["v(xdut.ibcp)"] == pytest.approx(RELEASE, abs=2 * STEP)
