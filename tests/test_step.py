import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import step  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_REF = 400e6
PERIOD = 1 / F_REF


def sine(line, t):
    """Value of an ngspice sin() source line at the times t."""
    offset, amplitude, freq, delay, damping, phase = (
        float(x) for x in re.search(r"sin\(([^)]*)\)", line).group(1).split())
    assert offset == 0 and damping == 0
    after = amplitude * np.sin(2 * np.pi * freq * (t - delay) + math.radians(phase))
    return np.where(t < delay, amplitude * math.sin(math.radians(phase)), after)


def reference(t, delay):
    return np.where(t < delay, -0.4, 0.4 * np.sin(2 * np.pi * F_REF * (t - delay) - np.pi / 2))


def run(errors, first=10e-9):
    times = first + PERIOD * np.arange(len(errors))
    return times, np.asarray(errors, dtype=float) * 1e-12


# the step source

def test_step_source_delays_the_reference_exactly_and_without_a_jump():
    ref_delay = 0.624e-9
    at = step.placed(ref_delay, 3.97e-9, F_REF, 20e-12, 3)
    t = np.linspace(0, 20e-9, 400001)
    total = reference(t, ref_delay) + sine(step.source(ref_delay, at, 20e-12, F_REF), t)
    assert np.max(np.abs(total - reference(t, ref_delay + 20e-12))[t > at]) < 1e-9
    assert np.max(np.abs(total - reference(t, ref_delay))[t < at]) < 1e-12
    assert np.max(np.abs(np.diff(total))) < 2e-4


def test_step_is_placed_at_the_trough_before_the_requested_edge():
    at = step.placed(0.624e-9, 3.97e-9, F_REF, 20e-12, 3)
    assert at == pytest.approx(0.624e-9 + 4 * PERIOD + 10e-12, abs=1e-15)
    assert 3.97e-9 + 2 * PERIOD < at < 3.97e-9 + 3 * PERIOD


def test_step_away_from_a_peak_or_trough_fails():
    with pytest.raises(ValueError):
        step.source(0.624e-9, 5e-9, 20e-12, F_REF)


def test_no_trough_before_the_edge_fails():
    with pytest.raises(ValueError):
        step.quiet_time(5e-9, 1e-9, F_REF)


# comparison

def test_known_difference_after_the_step():
    transistor = run([40, 35, 11, 5, 0, -4, -8, -10])
    model = run([40, 31, 14, 6, 1, -4, -7, -10])
    at = transistor[0][1] + PERIOD / 2
    assert step.agreement_pct(transistor, model, at, 20e-12, PERIOD) == pytest.approx(15.0)


def test_difference_before_the_step_is_not_counted():
    transistor = run([40, 10, 0, 0, 0, 0, 0, 0])
    model = run([40, 30, 0, 0, 0, 1, 0, 0])
    at = transistor[0][1] + PERIOD / 2
    assert step.agreement_pct(transistor, model, at, 20e-12, PERIOD) == pytest.approx(5.0)


@pytest.mark.parametrize("where", [0, -1])
def test_largest_difference_is_found_first_or_last(where):
    model = np.zeros(8)
    transistor = np.zeros(8)
    transistor[2:] = 1.0
    transistor[2 if where == 0 else 7] = 6.0
    at = 10e-9 + 1.5 * PERIOD
    found = step.agreement_pct(run(transistor), run(model), at, 20e-12, PERIOD)
    assert found == pytest.approx(30.0)


def test_either_order_and_either_sign_gives_the_same_figure():
    a, b = run([0, 0, -3, 2, 7, 1, 0]), run([0, 0, 1, 1, 1, 1, 0])
    at = 10e-9 + 1.5 * PERIOD
    forward = step.agreement_pct(a, b, at, 20e-12, PERIOD)
    backward = step.agreement_pct(b, a, at, -20e-12, PERIOD)
    assert forward == backward == pytest.approx(30.0)


def test_too_few_responses_after_the_step_fail():
    a, b = run([0] * 6), run([0] * 6)
    with pytest.raises(ValueError):
        step.agreement_pct(a, b, a[0][3], 20e-12, PERIOD, least=5)


def test_a_missing_model_edge_fails():
    a = run([0, 0, 1, 2, 3, 4, 5, 6])
    times, errors = run([0, 0, 1, 2, 3, 4, 5, 6])
    b = (np.delete(times, 4), np.delete(errors, 4))
    with pytest.raises(ValueError):
        step.agreement_pct(a, b, a[0][1], 20e-12, PERIOD)


def test_shifted_edges_fail():
    a = run([0] * 8)
    b = (a[0] + PERIOD / 2, a[1])
    with pytest.raises(ValueError):
        step.agreement_pct(a, b, a[0][1], 20e-12, PERIOD)


@pytest.mark.parametrize("bad", ["empty", "nan", "length", "order"])
def test_garbled_run_fails(bad):
    times, errors = run([0, 0, 1, 2, 3, 4, 5, 6])
    if bad == "empty":
        times, errors = np.array([]), np.array([])
    elif bad == "nan":
        errors[4] = np.nan
    elif bad == "length":
        errors = errors[:-1]
    else:
        times = times[::-1]
    good = run([0, 0, 1, 2, 3, 4, 5, 6])
    with pytest.raises(ValueError):
        step.agreement_pct((times, errors), good, good[0][1], 20e-12, PERIOD)


@pytest.mark.parametrize("size", [0.0, math.nan])
def test_zero_or_missing_step_fails(size):
    a = run([0, 0, 1, 2, 3, 4, 5, 6])
    with pytest.raises(ValueError):
        step.agreement_pct(a, a, a[0][1], size, PERIOD)


# start state and block figures

def test_state_reads_the_filter_nodes_at_the_start():
    t = np.linspace(0, 10e-9, 101)
    waves = {"time": t, "v(xdut.vcp)": 0.5 + t * 1e7, "v(xdut.xlf.n1)": np.full_like(t, 0.55),
             "v(xdut.vtune)": 0.6 - t * 1e7}
    found = step.state(waves, 5e-9)
    assert found == pytest.approx({"vcp": 0.55, "n1": 0.55, "vtune": 0.55})


def test_state_without_the_capacitor_node_fails():
    t = np.linspace(0, 10e-9, 101)
    waves = {"time": t, "v(xdut.vtune)": np.full_like(t, 0.55), "v(xdut.xlf.n1)": np.full_like(t, 0.55)}
    with pytest.raises(spice.SimulationError):
        step.state(waves, 5e-9)


def test_residual_current_sets_the_measured_offset():
    up, down, reset = 300e-6, 330e-6, 200e-12
    assert step.residual_current(20e-12, up, down, reset, F_REF) == pytest.approx(0.0, abs=1e-15)
    current = step.residual_current(25e-12, up, down, reset, F_REF)
    assert current == pytest.approx(-5e-12 * up * F_REF)
    # the lock point of the pump with that current: net charge zero over one cycle
    lag = 25e-12
    assert up * (lag + reset) - down * reset + current / F_REF == pytest.approx(0.0, abs=1e-22)


def test_pump_deck_takes_the_code_and_the_tuning_voltage():
    corner = dict(spice.TYPICAL)
    deck = step.pump_deck(corner, 5, 0.4321)
    assert "vi0 i0 0 1.2" in deck and "vi1 i1 0 0.0" in deck and "vi2 i2 0 1.2" in deck
    assert "foreach level 0.4321" in deck
    assert not re.search(r"^\.include", deck, re.M)


def test_garbled_pump_deck_fails():
    with pytest.raises(spice.SimulationError):
        step.pump_deck(dict(spice.TYPICAL), 5, 0.5, CASES / "pump_deck_garbled.sp")


# the behavioural loop's start

def test_model_reference_rises_at_every_given_edge():
    from model import loop as model
    import phase
    text = model.reference_pwl([1e-9, 3.5e-9, 6.02e-9], F_REF)
    values = [float(x) for x in text[4:-1].split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    assert phase.edges(t, v, 0.6) == pytest.approx([1e-9, 3.5e-9, 6.02e-9], abs=1e-15)
    assert phase.edges(t, v, 0.6, rising=False) == pytest.approx([2.25e-9, 4.75e-9, 7.27e-9], abs=1e-15)


@pytest.mark.parametrize("change", [
    {"ref": None}, {"ref": [1e-9]}, {"ref": [2e-9, 1e-9]}, {"ref": [1e-9, float("nan")]},
    {"reset": 5e-12}, {"pfd_delay": 30e-12}, {"up": 0.0}, {"stop": 2e-9}, {"pump_load": -1e-15}, {"kvco": "x"}, {"unknown": 1},
])
def test_garbled_model_start_fails(change):
    from model import loop as model
    params = {"ref": [1e-9, 3.5e-9, 6e-9], "fb": 1.05e-9, "stop": 7e-9}
    params.update(change)
    with pytest.raises(ValueError):
        model.step_settings(params)


def test_model_start_takes_the_given_state():
    from model import loop as model
    p = model.step_settings({"ref": [1e-9, 3.5e-9], "fb": 1.05e-9, "stop": 4e-9, "vcp": 0.61, "n1": 0.58,
                             "vtune": 0.6, "f0": 12.4e9, "kvco": 600e6, "kvco2": -500e6, "v0": 0.55,
                             "reset": 320e-12})
    assert model.step_frequency(p) == pytest.approx(12.4e9 + 600e6 * 0.05 - 500e6 * 0.0025)
    deck = model.step_deck(p, {"vcodiv": "vcodiv.osdi", "pump": "pump.osdi"}, 29.0, 4e-9)
    assert ".ic v(vcp)=0.61 v(xlf.n1)=0.58 v(vtune)=0.6 v(ph)=0" in deck
    assert "d_and(rise_delay=3e-10 " in deck


def test_start_drifts_of_a_known_run():
    tank = 1 / 12.4e9
    times = 5e-9 + PERIOD * np.arange(8) + np.array([0, 3, 5, 26, 27, 27.5, 28, 28]) * 1e-12
    delay = np.array([8, 16, 22, 26, 29, 31, 32, 33]) * 1e-12
    vco = np.arange(0, 30e-9, tank) + 0.013e-12
    # FB edges a fixed share of a tank period after a tank edge, plus the delay
    fb = vco[np.searchsorted(vco, times) + 3] + delay
    ref, path = step.start_drifts(times, fb - times, vco, 20e-12, PERIOD)
    assert ref == pytest.approx(8e-12, abs=1e-16)
    assert path == pytest.approx(25e-12, abs=1e-16)


def test_start_drifts_without_tank_edges_fail():
    times, errors = run([0, 1, 2, 3])
    with pytest.raises(ValueError):
        step.start_drifts(times, errors, [1e-9, 2e-9], 20e-12, PERIOD)


def test_pfd_delay_of_known_pulses():
    t = np.arange(0, 8.5e-9, 1e-12)
    rising = 0.6e-9 + PERIOD * np.arange(4)

    def clock(edges, high):
        v = np.zeros_like(t)
        for edge in edges:
            v += 1.2 * (np.clip((t - edge + 25e-12) / 50e-12, 0, 1) - np.clip((t - edge - high + 25e-12) / 50e-12, 0, 1))
        return v

    waves = {"time": t, "v(ref)": clock(rising, 1.25e-9), "v(fb)": clock(rising + 5e-12, 1.25e-9),
             "v(up)": clock(rising + 290e-12, 0.33e-9), "v(dn)": clock(rising + 5e-12 + 270e-12, 0.32e-9)}
    assert step.pfd_delay(waves, 1.2) == pytest.approx(280e-12, abs=0.01e-12)
    del waves["v(dn)"]
    with pytest.raises(spice.SimulationError):
        step.pfd_delay(waves, 1.2)


def test_step_values_are_those_of_the_source_line():
    at = step.placed(0.624e-9, 3.97e-9, F_REF, 50e-12)
    height, theta = step.values(0.624e-9, at, 50e-12, F_REF)
    assert step.source(0.624e-9, at, 50e-12, F_REF) == \
        f"vstep refstep refsrc sin(0 {height:.9g} {F_REF:g} {at:.9e} 0 {theta:.6f})"
    assert height == pytest.approx(0.8 * math.sin(math.pi * 50e-12 * F_REF), rel=1e-12)


def test_model_values_keep_the_path_delay_apart_from_the_pfd_delay(monkeypatch):
    monkeypatch.setattr(step, "vco_curve", lambda band, vtune: {"f0": 12.4e9, "kvco": 650e6})
    monkeypatch.setattr(step.presets, "reset_pulse", lambda: 150e-12)
    monkeypatch.setattr(step.spice, "table", lambda path: {})
    monkeypatch.setattr(step, "pfd_delay", lambda waves, vdd: 259e-12)
    monkeypatch.setattr(step, "pump_offset", lambda corner, code, vtune: 5e-12)
    monkeypatch.setattr(step, "pump_load", lambda corner, code, vtune: 100e-15)
    monkeypatch.setattr(step, "vtune_load", lambda band, vtune: 120e-15)
    values, offset = step.model_values({"vdd": 1.2}, 10, 0.48, 7, 280e-6, 281e-6, 400e6, 186e-12)
    assert values["path_delay"] == 186e-12
    assert values["pfd_delay"] == 259e-12
    assert offset == 5e-12
