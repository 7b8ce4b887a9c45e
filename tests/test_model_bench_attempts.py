import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402

STEP = 1.5e-12


def frequency(band, index):
    return 12.0e9 + 0.1e9 * band + 0.05e9 * index


def write_point(path, freq):
    t = np.arange(0, 1.6e-9 + STEP / 2, STEP)
    wave = 0.3 * np.sin(2 * np.pi * freq * t + 0.4)
    rows = "\n".join(f"{a:.6e} {b:.9e} -1e-3 -1e-3" for a, b in zip(t, wave))
    path.write_text("time v(tankp)-v(tankn) i(vcc) i(vdd)\n" + rows + "\n")


@pytest.fixture
def vco(tmp_path, monkeypatch):
    """A stand-in for the loaded deck: each attempt completes the points listed for it."""
    state = {"works": {}, "decks": []}

    def deck(band, vtunes, options="", indices=None, nodeset=None, prescaler=True):
        seeded = nodeset is not None
        return f"{band}|{int(seeded)}|{options}|{','.join(map(str, indices))}"

    def run(text, path, minutes=30, name="deck.sp"):
        band, seeded, options, indices = text.split("|")
        attempt = oscillator.ATTEMPTS.index((bool(int(seeded)), options))
        state["decks"].append((int(band), attempt))
        done = [int(i) for i in indices.split(",") if int(i) in state["works"].get(attempt, ())]
        for i in done:
            write_point(Path(path) / f"point{i}.txt", frequency(int(band), i))
        if not done:
            raise spice.SimulationError("timestep too small")
        return ""

    def folder(name):
        path = tmp_path / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    monkeypatch.setattr(oscillator, "deck", deck)
    monkeypatch.setattr(oscillator, "operating_point", lambda band, vtune, path: {"tankp": "3.3"})
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "folder", folder)
    return state


def test_each_point_reads_its_own_frequency(vco):
    vco["works"] = {0: {0, 1, 2}}
    freqs, winner = model_bench.vco_points(5, [0.3, 0.575, 0.85], "band5", model_bench.ATTEMPT_ORDER)
    assert freqs == pytest.approx([frequency(5, i) for i in range(3)], rel=1e-6)
    assert winner == 0
    assert vco["decks"] == [(5, 0)]


def test_points_left_by_one_attempt_go_to_the_next(vco):
    vco["works"] = {0: {1}, 1: {0, 2}}
    freqs, winner = model_bench.vco_points(5, [0.3, 0.575, 0.85], "band5", model_bench.ATTEMPT_ORDER)
    assert freqs == pytest.approx([frequency(5, i) for i in range(3)], rel=1e-6)
    assert winner == 0
    assert vco["decks"] == [(5, 0), (5, 1)]


def test_no_attempt_that_completes_a_point_fails(vco):
    vco["works"] = {}
    with pytest.raises(spice.SimulationError):
        model_bench.vco_points(5, [0.3, 0.575], "band5", model_bench.ATTEMPT_ORDER)
    assert [attempt for _, attempt in vco["decks"]] == list(model_bench.ATTEMPT_ORDER)


def test_points_from_the_option_sets_name_no_winner(vco):
    vco["works"] = {2: {0, 1}}
    freqs, winner = model_bench.vco_points(5, [0.3, 0.575], "band5", model_bench.ATTEMPT_ORDER)
    assert freqs == pytest.approx([frequency(5, 0), frequency(5, 1)], rel=1e-6)
    assert winner is None
    assert vco["decks"] == [(5, 0), (5, 1), (5, 2)]


def test_a_deck_that_the_unseeded_attempt_fails_puts_the_seeded_one_first(vco):
    vco["works"] = {1: {0, 1, 2, 3, 4}}
    curves = model_bench.Curves()
    curves.measure(7, [0.85])
    assert curves.first == 1
    curves.measure(6, [0.3, 0.575])
    assert vco["decks"] == [(7, 0), (7, 1), (6, 1)]
    assert curves.measure(6, [0.575, 0.3]) == pytest.approx([frequency(6, 1), frequency(6, 0)], rel=1e-6)


def test_an_unseeded_attempt_that_completes_any_point_keeps_the_order(vco):
    vco["works"] = {0: {0}, 1: {0, 1}}
    curves = model_bench.Curves()
    curves.measure(7, [0.3, 0.575])
    assert curves.first == 0
    curves.measure(6, [0.3])
    assert vco["decks"] == [(7, 0), (7, 1), (6, 0)]


def test_a_seeded_attempt_that_fails_a_deck_hands_back_to_the_unseeded_one(vco):
    vco["works"] = {1: {0}}
    curves = model_bench.Curves()
    curves.measure(7, [0.3])
    vco["works"] = {0: {0, 1}}
    curves.measure(6, [0.3])
    assert curves.first == 0
    curves.measure(5, [0.3])
    assert vco["decks"] == [(7, 0), (7, 1), (6, 1), (6, 0), (5, 0)]


def test_seeded_first_still_falls_back_to_the_unseeded_attempt(vco):
    vco["works"] = {0: {0, 1}}
    freqs, winner = model_bench.vco_points(4, [0.3, 0.575], "band4", model_bench.SEEDED_ORDER)
    assert freqs == pytest.approx([frequency(4, 0), frequency(4, 1)], rel=1e-6)
    assert winner == 0
    assert vco["decks"] == [(4, 1), (4, 0)]


def test_seeded_order_swaps_only_the_first_two_attempts():
    assert model_bench.SWAPPABLE
    assert model_bench.SEEDED_ORDER[:2] == (1, 0)
    assert model_bench.SEEDED_ORDER[2:] == model_bench.ATTEMPT_ORDER[2:]
    assert sorted(model_bench.SEEDED_ORDER) == list(range(len(oscillator.ATTEMPTS)))


def test_isf_run_takes_200_steps_a_cycle():
    f0 = 12.4e9
    deck = model_bench.isf_deck(9, 0.5, f0)
    step, = re.findall(r"^tran (\S+) ", deck, re.M)
    assert float(step) * f0 == pytest.approx(1 / 200, rel=1e-3)
