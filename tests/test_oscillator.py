import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import oscillator  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402


def alternating(first, second, cycles, start=0.3e-10, points=60):
    """A sine whose periods alternate between first and second, sampled about points times a cycle."""
    periods = [second] + [first if k % 2 == 0 else second for k in range(cycles + 2)]
    edges = np.concatenate([[0.0], np.cumsum(periods)]) + start - second
    time = np.linspace(0.0, edges[cycles + 1] + 0.5 * periods[cycles + 1], points * (cycles + 2))
    phase = 2 * np.pi * np.interp(time, edges, np.arange(edges.size))
    return time, np.sin(phase)


# pairs of cycles

@pytest.mark.parametrize("first, second", [(80e-12, 86e-12), (86e-12, 80e-12)])
@pytest.mark.parametrize("start", [0.3e-10, 0.7e-10])
def test_pairs_of_cycles_read_the_mean_of_alternating_periods(first, second, start):
    time, wave = alternating(first, second, cycles=5, start=start)
    assert tuning.pair_frequency(time, wave) == pytest.approx(2 / (first + second), rel=1e-4)


def test_pairs_of_cycles_hold_with_an_offset_wave():
    time, wave = alternating(80e-12, 86e-12, cycles=5)
    assert tuning.pair_frequency(time, wave - 0.5) == pytest.approx(2 / 166e-12, rel=1e-4)
    assert tuning.pair_frequency(time, 0.5 - wave) == pytest.approx(2 / 166e-12, rel=1e-4)


def test_an_odd_count_of_alternating_periods_is_off():
    time, wave = alternating(80e-12, 86e-12, cycles=5)
    assert tuning.frequency(time, wave, 2) != pytest.approx(2 / 166e-12, rel=2e-3)


def test_pairs_of_cycles_need_two_whole_cycles():
    time, wave = alternating(80e-12, 80e-12, cycles=1)
    with pytest.raises(ValueError):
        tuning.pair_frequency(time, wave)


@pytest.mark.parametrize("time, signal", [
    (np.arange(10.0), np.arange(9.0)),
    (np.arange(10.0)[::-1], np.sin(np.arange(10.0))),
    (np.arange(10.0), np.full(10, np.nan)),
    ([], []),
])
def test_pairs_of_cycles_from_a_garbled_wave_fail(time, signal):
    with pytest.raises(ValueError):
        tuning.pair_frequency(time, signal)


# decks

@pytest.fixture
def tail(monkeypatch):
    monkeypatch.setitem(oscillator._vbn, "value", 0.95)


def test_long_deck_keeps_the_line_that_the_step_bench_replaces(tail):
    text = oscillator.deck(3, [0.3, 0.575])
    assert text.count(f"tran {oscillator.STEP} {oscillator.STOP} {oscillator.SETTLE}\n") == 2
    assert "pulse(0 5m 10p 5p 5p 10p)" in text


def test_short_deck_has_its_own_window_and_kick(tail):
    text = oscillator.deck(3, [0.3, 0.575, 0.85], run=oscillator.SHORT)
    assert text.count(f"tran {oscillator.STEP} 0.78n 0.5n\n") == 3
    assert "pulse(0 12m 10p 5p 5p 10p)" in text
    assert f"tran {oscillator.STEP} {oscillator.STOP} " not in text


def test_short_window_holds_a_pair_of_cycles_below_the_slowest_band():
    period = 1 / 10.0e9
    settle, stop = (oscillator.seconds(x) for x in (oscillator.SHORT.settle, oscillator.SHORT.stop))
    assert stop - settle >= 2.5 * period


# attempts

def sine_point(path, index, ghz, run):
    settle, stop = oscillator.seconds(run.settle), oscillator.seconds(run.stop)
    time = np.arange(settle, stop + 1e-15, 1.5e-12)
    lines = ["time v(tankp)-v(tankn) i(vcc) i(vdd)"]
    lines += [f"{t:.8e} {0.5 * np.sin(2 * np.pi * ghz * 1e9 * (t - 3e-12)):.8e} -6.0e-03 -1.0e-06" for t in time]
    (path / f"point{index}.txt").write_text("\n".join(lines) + "\n")


def fake_ngspice(monkeypatch, works, ghz=12.0):
    """spice.run that passes only the named attempts and writes a sine for every point of a deck."""
    decks = []

    def run(text, path, minutes=30, name="deck.sp"):
        decks.append(name)
        if name == "seed.sp":
            return "tankp = 3.3\nvbvar = 1.5\n"
        if name not in works:
            raise spice.SimulationError(f"{name}: operating point failed")
        run_used = oscillator.SHORT if "0.78n 0.5n" in text else oscillator.LONG
        for index in re.findall(r"^wrdata point(\d+)\.txt", text, re.M):
            sine_point(Path(path), int(index), ghz, run_used)
        return ""

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_sweep_starts_at_the_given_attempt(monkeypatch, tmp_path, tail):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = fake_ngspice(monkeypatch, {"deck1.sp"})
    freqs, powers, attempt = oscillator.sweep(4, [0.3, 0.575, 0.85], "band4", oscillator.SHORT, first=1)
    assert decks == ["seed.sp", "deck1.sp"]
    assert attempt == 1
    assert freqs == pytest.approx([12.0] * 3, rel=1e-4)
    assert powers == pytest.approx([3.3 * 6.0 + 1.2 * 1e-3] * 3, rel=1e-6)


def test_sweep_falls_back_in_order_and_reports_the_attempt(monkeypatch, tmp_path, tail):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = fake_ngspice(monkeypatch, {"deck3.sp"})
    _, _, attempt = oscillator.sweep(4, [0.3], "band4", oscillator.SHORT, first=2)
    assert decks == ["seed.sp", "deck2.sp", "deck0.sp", "deck1.sp", "deck3.sp"]
    assert attempt == 3


def test_sweep_fails_when_every_attempt_fails(monkeypatch, tmp_path, tail):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_ngspice(monkeypatch, set())
    with pytest.raises(spice.SimulationError):
        oscillator.sweep(4, [0.3], "band4", oscillator.SHORT, first=4)


def test_measure_keeps_the_long_run(monkeypatch, tmp_path, tail):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = fake_ngspice(monkeypatch, {"deck0.sp"}, ghz=11.5)
    freqs, _ = oscillator.measure(2, [0.575], "band2")
    assert decks == ["deck0.sp"]
    assert freqs == pytest.approx([11.5], rel=1e-4)


def test_short_point_cut_before_its_stop_is_repeated(monkeypatch, tmp_path, tail):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def run(text, path, minutes=30, name="deck.sp"):
        decks.append(name)
        if name == "seed.sp":
            return ""
        sine_point(Path(path), 0, 12.0, oscillator.SHORT if name != "deck0.sp" else oscillator.Run(
            "12m", "0.5n", "0.7n", 2, True))
        return ""

    monkeypatch.setattr(spice, "run", run)
    oscillator.sweep(4, [0.3], "band4", oscillator.SHORT)
    assert decks == ["deck0.sp", "seed.sp", "deck1.sp"]


# held operating point

OP_LOG = """xvco.tail = 2.436722e+00
xvco.sp0 = 0.000000e+00
xvco.g3 = 1.200000e+00
n.xvco.xm50.nsg13_hv_pmos#gp = 5.750000e-01
xps.xf.a = 0.000000e+00
tankp = 3.297114e+00
vtune = 5.750000e-01
vbn = 1.092741e+00
"""


def test_held_nodes_leave_out_vtune_switches_and_device_nodes(monkeypatch, tmp_path, tail):
    decks = []

    def run(text, path, minutes=30, name="deck.sp"):
        decks.append((name, text))
        return OP_LOG

    monkeypatch.setattr(spice, "run", run)
    held, attempt = oscillator.held_nodes(8, 0.575, tmp_path)
    assert held == {"xvco.tail": "2.436722e+00", "tankp": "3.297114e+00", "vbn": "1.092741e+00"}
    assert attempt == 0
    assert [name for name, _ in decks] == ["op0.sp"]
    assert decks[0][1].rstrip().endswith(".control\nop\nprint all\n.endc\n.end")


def test_held_nodes_move_on_from_a_failed_operating_point(monkeypatch, tmp_path, tail):
    decks = []

    def run(text, path, minutes=30, name="deck.sp"):
        decks.append(name)
        if name == "seed.sp":
            return "tankp = 3.3\nvbvar = 1.5\n"
        if name == "op0.sp":
            raise spice.SimulationError("op0.sp: timestep too small")
        return OP_LOG

    monkeypatch.setattr(spice, "run", run)
    _, attempt = oscillator.held_nodes(8, 0.575, tmp_path)
    assert decks == ["op0.sp", "seed.sp", "op1.sp"]
    assert attempt == 1


def test_held_nodes_fail_without_any_operating_point(monkeypatch, tmp_path, tail):
    def run(text, path, minutes=30, name="deck.sp"):
        if name == "seed.sp":
            return ""
        raise spice.SimulationError(f"{name}: timestep too small")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        oscillator.held_nodes(8, 0.575, tmp_path)


def test_held_deck_holds_the_nodes_by_initial_condition(tail):
    text = oscillator.deck(5, [0.3], run=oscillator.SHORT, held={"xvco.tail": "2.4", "vbn": "1.09"})
    assert ".ic v(xvco.tail)=2.4 v(vbn)=1.09\n" in text
    assert ".ic" not in oscillator.deck(5, [0.3], run=oscillator.SHORT)


def test_sweep_tries_the_held_nodes_first(monkeypatch, tmp_path, tail):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = fake_ngspice(monkeypatch, {"held.sp"})
    freqs, _, attempt = oscillator.sweep(4, [0.3, 0.85], "band4", oscillator.SHORT, 3, {"vbn": "1.09"})
    assert decks == ["held.sp"]
    assert attempt is None
    assert freqs == pytest.approx([12.0, 12.0], rel=1e-4)


def test_sweep_falls_back_from_held_nodes_to_the_attempts(monkeypatch, tmp_path, tail):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = fake_ngspice(monkeypatch, {"deck3.sp"})
    _, _, attempt = oscillator.sweep(4, [0.3], "band4", oscillator.SHORT, 3, {"vbn": "1.09"})
    assert decks == ["held.sp", "deck3.sp"]
    assert attempt == 3

