import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import wholedeck  # noqa: E402

PERIOD = 2.5e-9
CAPS = {"n1": 17e-12, "vcp": 0.19e-12, "vtune": 0.15e-12}


def run(errors, current=300e-6, zero=10e-12, start=0.5):
    """A pump that moves current times (error - zero) of charge into the filter at each REF edge, shared
    between the capacitors as the filter would after the pulse."""
    errors = np.asarray(errors, dtype=float)
    times = 10e-9 + np.arange(errors.size) * PERIOD
    t = np.linspace(0, times[-1] + 1e-9, 20001)
    charge = sum(CAPS.values()) * start + current * np.sum(
        [(e - zero) * (t > edge + 0.3e-9) for edge, e in zip(times, errors)], axis=0)
    total = sum(CAPS.values())
    nodes = {name: charge / total for name in CAPS}
    return times, errors, t, nodes


ERRORS = [48, 47, 45, -4, -8, -10, -9, -8, -6, -3, -1, 1]


def test_known_pump_is_read_back():
    times, errors, t, nodes = run(np.array(ERRORS) * 1e-12)
    gain, zero, fit = wholedeck.pump_charge(times, errors, t, nodes, CAPS)
    assert gain == pytest.approx(300e-6, rel=1e-3)
    assert zero == pytest.approx(10e-12, abs=0.05e-12)
    assert fit == pytest.approx(1.0, abs=1e-6)


def test_half_the_current_and_a_swapped_sign_are_told_apart():
    times, errors, t, nodes = run(np.array(ERRORS) * 1e-12, current=150e-6)
    assert wholedeck.pump_charge(times, errors, t, nodes, CAPS)[0] == pytest.approx(150e-6, rel=1e-3)
    times, errors, t, nodes = run(np.array(ERRORS) * 1e-12, current=-300e-6)
    gain, _, fit = wholedeck.pump_charge(times, errors, t, nodes, CAPS)
    assert gain < 0 and fit < 0


def test_errors_in_either_order():
    forward = run(np.array(ERRORS) * 1e-12)
    backward = run(np.array(ERRORS[::-1]) * 1e-12)
    for times, errors, t, nodes in (forward, backward):
        assert wholedeck.pump_charge(times, errors, t, nodes, CAPS)[0] == pytest.approx(300e-6, rel=1e-3)


def test_charge_moving_between_capacitors_is_not_counted():
    times, errors, t, nodes = run(np.array(ERRORS) * 1e-12)
    # vcp carries a ripple that decays long before the sample half a period ahead of the next edge
    shift = 0.2 * np.exp(-np.maximum(t - 10e-9, 0) / 0.2e-9) * (t > 10e-9)
    nodes = dict(nodes, vcp=nodes["vcp"] + shift, n1=nodes["n1"] - shift * CAPS["vcp"] / CAPS["n1"])
    assert wholedeck.pump_charge(times, errors, t, nodes, CAPS)[0] == pytest.approx(300e-6, rel=1e-3)


def test_too_little_spread_is_not_judged():
    times, errors, t, nodes = run(np.linspace(10, 15, 12) * 1e-12)
    with pytest.raises(spice.SimulationError, match="spread"):
        wholedeck.pump_charge(times, errors, t, nodes, CAPS)


@pytest.mark.parametrize("damage", ["short", "nan", "missing", "uncovered"])
def test_garbled_input_fails(damage):
    times, errors, t, nodes = run(np.array(ERRORS) * 1e-12)
    caps = CAPS
    if damage == "short":
        times, errors = times[:3], errors[:3]
    elif damage == "nan":
        errors = errors.copy()
        errors[4] = np.nan
    elif damage == "missing":
        caps = {k: v for k, v in CAPS.items() if k != "vcp"}
    else:
        t = t[t > 12e-9]
        nodes = {k: v[-t.size:] for k, v in nodes.items()}
    with pytest.raises(spice.SimulationError):
        wholedeck.pump_charge(times, errors, t, nodes, caps)


def test_tank_ripple_on_vtune_is_averaged_out():
    times, errors, t, nodes = run(np.array(ERRORS) * 1e-12)
    # 40 mV at 12.4 GHz on VTUNE, as the varactors couple the tank's swing onto it
    rippled = dict(nodes, vtune=nodes["vtune"] + 0.04 * np.sin(2 * np.pi * 12.4e9 * t + 1.0))
    gain, zero, fit = wholedeck.pump_charge(times, errors, t, rippled, CAPS)
    assert gain == pytest.approx(300e-6, rel=0.02) and zero == pytest.approx(10e-12, abs=1e-12) and fit > 0.99


def test_window_mean_of_a_known_signal():
    t = np.linspace(0, 10e-9, 100001)
    ramp = 2.0 * t / 1e-9
    assert wholedeck.window_mean(t, ramp, [3e-9, 5e-9]) == pytest.approx([6.0, 10.0], rel=1e-6)
    # a whole number of periods of a sine averages to its offset, whatever its phase
    sine = 0.5 + np.sin(2 * np.pi * 10e9 * t + 0.7)
    assert wholedeck.window_mean(t, sine, [4e-9], width=0.4e-9)[0] == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(spice.SimulationError):
        wholedeck.window_mean(t, ramp, [0.1e-9])
