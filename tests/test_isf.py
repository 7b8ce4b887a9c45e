import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import isf  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 6.0e9
Q_SWING = 60e-15


def sampled(function, points=720):
    phases = np.arange(points) * 2 * np.pi / points
    return phases, function(phases)


def kicked_oscillator(gamma, kicks=40, spacing=9.37, charge_ratio=0.02, seed=1, drift=0.0):
    # phase model d(phi)/dt = w(t) + gamma(phi) i(t) / q_swing, pulses integrated by rk4; a list of
    # gammas is taken in turn, one kick each, as for nodes kicked in turn in one run
    gammas = gamma if isinstance(gamma, (list, tuple)) else [gamma]
    rng = np.random.default_rng(seed)
    period = 1 / F0
    omega = 2 * np.pi * F0
    width = period / 50
    current = charge_ratio * Q_SWING / width
    kick_times = (20 + spacing * np.arange(kicks)) * period
    steps = period / 200 * (1 + 0.3 * rng.uniform(-1, 1, int((kicks * spacing + 60) * 200)))
    times = np.cumsum(steps)
    times = times[times < kick_times[-1] + 20 * period]
    free = lambda t: omega * t * (1 + drift * t / times[-1])
    shifts = []
    for index, start in enumerate(kick_times - width / 2):
        aimed = gammas[index % len(gammas)]
        rate = lambda p, t: omega * (1 + 2 * drift * t / times[-1]) + aimed(p) * current / Q_SWING
        phi = free(start) + sum(shifts)
        step = width / 200
        for j in range(200):
            t = start + j * step
            k1 = rate(phi, t)
            k2 = rate(phi + step * k1 / 2, t + step / 2)
            k3 = rate(phi + step * k2 / 2, t + step / 2)
            k4 = rate(phi + step * k3, t + step)
            phi += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        shifts.append(phi - free(start + width) - sum(shifts))
    shifts = np.array(shifts)

    ramp = np.clip((times[:, None] - (kick_times - width / 2)) / width, 0, 1)
    phase = free(times) + ramp @ shifts
    voltage = np.tanh(2 * np.sin(phase))
    return times, voltage, kick_times, charge_ratio * Q_SWING


def test_adler_range_sinusoidal_isf():
    f0 = 12e9
    capacitance, amplitude, quality = 200e-15, 0.4, 10
    resistance = quality / (2 * np.pi * f0 * capacitance)
    drive = 50e-6
    isf_phases, gamma = sampled(np.cos)
    injection_phases, current = sampled(lambda x: drive * np.cos(x))

    low, high = isf.lock_range(f0, 1, isf_phases, gamma, injection_phases, current,
                               q_swing=capacitance * amplitude)

    adler = f0 / (2 * quality) * drive / (amplitude / resistance)
    assert low == pytest.approx(f0 - adler, rel=1e-6)
    assert high == pytest.approx(f0 + adler, rel=1e-6)
    assert (high - low) / 2 == pytest.approx(adler, rel=0.01)


def test_second_harmonic_division():
    drive = 100e-6
    isf_phases, gamma = sampled(lambda p: np.cos(2 * p))
    injection_phases, current = sampled(lambda x: drive * np.cos(x))

    low, high = isf.lock_range(F0, 2, isf_phases, gamma, injection_phases, current, q_swing=Q_SWING)

    offset = drive / (2 * Q_SWING) / (2 * np.pi)
    assert low == pytest.approx(2 * (F0 - offset), rel=1e-6)
    assert high == pytest.approx(2 * (F0 + offset), rel=1e-6)


def test_division_needs_matching_harmonic():
    isf_phases, gamma = sampled(np.cos)
    injection_phases, current = sampled(lambda x: 100e-6 * np.cos(x))
    low, high = isf.lock_range(F0, 2, isf_phases, gamma, injection_phases, current, q_swing=Q_SWING)
    assert low == pytest.approx(2 * F0, rel=1e-9)
    assert high == pytest.approx(2 * F0, rel=1e-9)


def test_third_harmonic_two_sites_add():
    isf_phases, gamma = sampled(lambda p: np.cos(3 * p + 0.4))
    injection_phases, current = sampled(lambda x: 80e-6 * np.cos(x))
    site = isf.Site(isf_phases, gamma, injection_phases, current, Q_SWING, 1.0)
    single = isf.lock_range(F0, 3, sites=[site])
    double = isf.lock_range(F0, 3, sites=[site, site])
    offset = 80e-6 / (2 * Q_SWING) / (2 * np.pi)
    assert single[1] == pytest.approx(3 * (F0 + offset), rel=1e-6)
    assert double[1] - 3 * F0 == pytest.approx(2 * (single[1] - 3 * F0), rel=1e-6)


def test_lock_characteristic_shape():
    isf_phases, gamma = sampled(np.cos)
    injection_phases, current = sampled(lambda x: np.cos(x))
    theta, omega = isf.lock_characteristic(isf_phases, gamma, injection_phases, current, 1)
    assert np.allclose(omega, 0.5 * np.cos(theta), atol=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, -1.0), (-1.0, 1.0)])
def test_swapped_sign_exchanges_edges(first, second):
    isf_phases, gamma = sampled(lambda p: 0.2 + np.cos(p) + 0.3 * np.cos(2 * p))
    injection_phases, current = sampled(lambda x: 100e-6 * (0.5 + np.cos(x)))

    one = isf.lock_range(F0, 1, isf_phases, gamma, injection_phases, current, Q_SWING, sign=first)
    other = isf.lock_range(F0, 1, isf_phases, gamma, injection_phases, current, Q_SWING, sign=second)

    assert one[1] - F0 == pytest.approx(-(other[0] - F0), rel=1e-6)
    assert one[0] - F0 == pytest.approx(-(other[1] - F0), rel=1e-6)
    assert abs(one[1] - F0) != pytest.approx(abs(one[0] - F0), rel=0.05)

    _, forward = isf.lock_characteristic(isf_phases, gamma, injection_phases, current, 1)
    _, reverse = isf.lock_characteristic(isf_phases, gamma, injection_phases, -current, 1)
    assert np.allclose(reverse, -forward)


def test_extract_recovers_known_isf():
    gamma = lambda p: np.cos(p + 0.3) + 0.3 * np.cos(2 * p)
    times, voltage, kicks, charge = kicked_oscillator(gamma)

    phases, values = isf.extract_isf(times, voltage, kicks, charge, Q_SWING)

    assert phases.size == kicks.size
    assert np.ptp(phases) > 5
    found = isf.harmonics(phases, values, 4)
    assert abs(found[1] - np.exp(0.3j)) < 0.03
    assert abs(found[2] - 0.3) < 0.03
    assert abs(found[3]) < 0.03


def test_extract_with_period_drift():
    gamma = lambda p: np.cos(p + 0.3)
    times, voltage, kicks, charge = kicked_oscillator(gamma, spacing=6.618, drift=2e-3)
    phases, values = isf.extract_isf(times, voltage, kicks, charge, Q_SWING, settle=2)
    assert abs(isf.harmonics(phases, values, 1)[1] - np.exp(0.3j)) < 0.03


def test_nodes_kicked_in_turn_at_the_least_spacing():
    # two nodes at 20 kicks each, at the spacing that the prescaler's kicked runs use for two nodes
    first = lambda p: np.cos(p + 0.3)
    second = lambda p: -0.5 * np.cos(2 * p)
    spacing = 4.309
    times, voltage, kicks, charge = kicked_oscillator([first, second], kicks=40, spacing=spacing, drift=2e-3)

    phases, values = isf.kick_response(times, voltage, kicks, charge, Q_SWING, settle=2, reach=1)

    assert abs(isf.harmonics(phases[0::2], values[0::2], 2)[1] - np.exp(0.3j)) < 0.03
    assert abs(isf.harmonics(phases[0::2], values[0::2], 2)[2]) < 0.03
    assert abs(isf.harmonics(phases[1::2], values[1::2], 2)[2] + 0.5) < 0.03
    assert abs(isf.harmonics(phases[1::2], values[1::2], 2)[1]) < 0.03


def test_drift_needs_the_neighbouring_gaps_at_the_least_spacing():
    # two crossings a side leave no room for the drift term, which then reads as a false step
    gamma = lambda p: np.cos(p + 0.3)
    times, voltage, kicks, charge = kicked_oscillator(gamma, kicks=40, spacing=4.309, drift=2e-3)
    alone = isf.harmonics(*isf.kick_response(times, voltage, kicks, charge, Q_SWING, settle=2), 1)[1]
    spanned = isf.harmonics(*isf.kick_response(times, voltage, kicks, charge, Q_SWING, settle=2, reach=1), 1)[1]
    assert abs(spanned - np.exp(0.3j)) < 0.01
    assert abs(alone - np.exp(0.3j)) > 2 * abs(spanned - np.exp(0.3j))


def test_kick_response_keeps_the_given_order():
    gamma = lambda p: np.cos(p + 0.3)
    times, voltage, kicks, charge = kicked_oscillator(gamma, kicks=24)
    phases, values = isf.kick_response(times, voltage, kicks, charge, Q_SWING)
    reversed_phases, reversed_values = isf.kick_response(times, voltage, kicks[::-1], charge, Q_SWING)
    assert np.ptp(values) > 0.5
    assert np.array_equal(reversed_phases, phases[::-1])
    assert np.array_equal(reversed_values, values[::-1])
    sorted_phases, sorted_values = isf.extract_isf(times, voltage, kicks, charge, Q_SWING)
    assert np.array_equal(sorted_phases, np.sort(phases))
    assert np.array_equal(sorted_values, values[np.argsort(phases)])


def test_kicks_closer_than_settle_and_two_crossings_fail():
    times, voltage, kicks, charge = kicked_oscillator(np.cos, kicks=24, spacing=3.3)
    with pytest.raises(isf.IsfError, match="too few output crossings"):
        isf.kick_response(times, voltage, kicks, charge, Q_SWING, settle=2)


def test_extract_sign_follows_charge():
    gamma = lambda p: np.cos(p + 0.3)
    times, voltage, kicks, charge = kicked_oscillator(gamma)
    _, values = isf.extract_isf(times, voltage, kicks, charge, Q_SWING)
    phases, flipped = isf.extract_isf(times, voltage, kicks, -charge, Q_SWING)
    assert np.allclose(flipped, -values)
    assert abs(isf.harmonics(phases, flipped, 1)[1] + np.exp(0.3j)) < 0.03


def test_extract_too_few_kicks():
    times, voltage, kicks, charge = kicked_oscillator(np.cos, kicks=8)
    with pytest.raises(isf.IsfError, match="8 kicks"):
        isf.extract_isf(times, voltage, kicks, charge, Q_SWING)


def test_extract_unmeasurable_kick():
    times, voltage, kicks, charge = kicked_oscillator(np.cos, kicks=24)
    late = np.append(kicks[:-1], times[-1] - 0.5 / F0)
    with pytest.raises(isf.IsfError, match="cannot be measured"):
        isf.extract_isf(times, voltage, late, charge, Q_SWING)


def test_extract_no_oscillation():
    times = np.linspace(0, 10e-9, 2000)
    with pytest.raises(isf.IsfError, match="no steady oscillation"):
        isf.extract_isf(times, np.zeros_like(times), np.linspace(1e-9, 9e-9, 24), 1e-16, Q_SWING)


def test_waveform_folding():
    frequency = 12e9
    times = np.linspace(0, 40 / frequency, 8001)
    current = 1e-4 * np.cos(2 * np.pi * frequency * times + 0.7)
    path = CASES / "isf_sine.txt"
    path.write_text("\n".join(f"{t:.9e} {i:.9e}" for t, i in zip(times, current)) + "\n")

    phases, folded = isf.injection_waveform(path, frequency)

    assert np.allclose(folded, 1e-4 * np.cos(phases + 0.7), atol=1e-7)


@pytest.mark.parametrize("name, message", [
    ("isf_missing.txt", "missing"),
    ("isf_empty.txt", "empty"),
    ("isf_garbled.txt", "garbled"),
])
def test_bad_waveform_file(name, message):
    path = CASES / name
    with pytest.raises(isf.IsfError, match=message) as raised:
        isf.injection_waveform(path, 12e9)
    assert name in str(raised.value)


def test_command_fails_on_bad_file(capsys):
    code = isf.main(["lock", "--f0", "6e9", "--n", "2",
                     "--site", str(CASES / "isf_garbled.txt"), str(CASES / "isf_garbled.txt"), "1", "1"])
    assert code != 0
    assert "isf_garbled.txt" in capsys.readouterr().err


def test_range_error_known_answer():
    assert isf.range_error_pct((10.0, 15.0), (9.0, 14.0)) == pytest.approx(20.0)
    assert isf.range_error_pct((9.0, 14.0), (9.0, 14.0)) == 0.0


@pytest.mark.parametrize("predicted, expected", [
    ((8.0, 14.5), 20.0),
    ((9.5, 16.0), 40.0),
])
def test_range_error_takes_worse_edge(predicted, expected):
    assert isf.range_error_pct(predicted, (9.0, 14.0)) == pytest.approx(expected)


@pytest.mark.parametrize("worse", [2, 3])
def test_worst_error_over_ratios(worse):
    simulated = {2: (9.0, 14.0), 3: (10.0, 14.0)}
    predicted = {2: (9.0, 14.0), 3: (10.0, 14.0)}
    predicted[worse] = (simulated[worse][0] - 1.0, simulated[worse][1])
    expected = 100 / (simulated[worse][1] - simulated[worse][0])
    assert isf.worst_error_pct(predicted, simulated) == pytest.approx(expected)


@pytest.mark.parametrize("predicted, simulated, message", [
    ((9.0, 14.0), (14.0, 9.0), "simulated range"),
    ((14.0, 9.0), (9.0, 14.0), "predicted range"),
    ((9.0, float("nan")), (9.0, 14.0), "finite"),
    (("nine", 14.0), (9.0, 14.0), "pair of numbers"),
    ((9.0,), (9.0, 14.0), "pair of numbers"),
])
def test_range_error_bad_input(predicted, simulated, message):
    with pytest.raises(isf.IsfError, match=message):
        isf.range_error_pct(predicted, simulated)


def test_worst_error_missing_ratio():
    with pytest.raises(isf.IsfError, match="ratio 3"):
        isf.worst_error_pct({2: (9.0, 14.0), 3: (10.0, 14.0)}, {2: (9.0, 14.0)})
    with pytest.raises(isf.IsfError, match="no predicted"):
        isf.worst_error_pct({}, {2: (9.0, 14.0)})
