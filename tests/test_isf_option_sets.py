import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import injection  # noqa: E402
import spice  # noqa: E402

DECK = "* ring\nr1 a 0 1k\n.control\ntran 1p 10p\n.endc\n.end\n"
FAILED_OP = ("Error: The operating point could not be simulated successfully.", True)


def fake_runs(monkeypatch, outcomes):
    decks = []

    def run(text, folder, minutes=30):
        log, fails = outcomes[len(decks)]
        decks.append(text)
        (Path(folder) / "deck.sp.log").write_text(log)
        if fails:
            raise spice.SimulationError("ngspice failed (exit 1): Error")
        return log

    monkeypatch.setattr(spice, "run", run)
    return decks


def option_set(deck):
    for index, aid in enumerate(injection.OPERATING_POINT_AIDS):
        if aid and f"\n{aid}\n.control\n" in deck:
            return index
    return injection.OPERATING_POINT_AIDS.index("")


def test_index_of_the_set_that_served(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [FAILED_OP, ("done", False)])
    assert injection.run_aided(DECK, tmp_path) == ("done", 1)
    assert [option_set(deck) for deck in decks] == [0, 1]


def test_given_set_first_then_the_others_in_order(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [FAILED_OP] * 3 + [("done", False)])
    assert injection.run_aided(DECK, tmp_path, first=2) == ("done", 3)
    assert [option_set(deck) for deck in decks] == [2, 0, 1, 3]


def test_given_set_that_serves_is_the_only_run(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [("done", False)])
    assert injection.run(DECK, tmp_path, first=1) == "done"
    assert [option_set(deck) for deck in decks] == [1]


def test_no_set_fails_after_every_one(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [FAILED_OP] * len(injection.OPERATING_POINT_AIDS))
    with pytest.raises(spice.SimulationError):
        injection.run_aided(DECK, tmp_path, first=1)
    assert sorted(option_set(deck) for deck in decks) == list(range(len(injection.OPERATING_POINT_AIDS)))


class Stop(Exception):
    pass


@pytest.mark.parametrize("first", [0, 1, 3])
def test_kicked_and_injection_decks_start_from_the_given_set(monkeypatch, tmp_path, first):
    header = spice.header()
    monkeypatch.setitem(injection.VBN, (header, spice.corner()["vdd33"]), 1.0)
    cells_text = (ROOT / "ip" / "prescaler.spice").read_text()
    given = []

    def run_aided(text, folder, minutes=30, first=0):
        given.append(first)
        raise Stop

    monkeypatch.setattr(injection, "run_aided", run_aided)
    with pytest.raises(Stop):
        injection.kicked(header, cells_text, 2, 8, tmp_path, ["ap"], "ap", 6.1e9, 1e-16, first=first)
    sites = {"ap": ("xcia", "INP")}
    with pytest.raises(Stop):
        injection.injection(header, cells_text, 2, 8, tmp_path, ["ap"], 6.1e9, sites, 0.3, first=first)
    assert given == [first, first]


def test_prediction_hands_the_probes_set_to_the_ratios_other_decks(monkeypatch, tmp_path):
    import numpy as np

    cells_text = (ROOT / "ip" / "prescaler.spice").read_text()
    sites = injection.sites_for(cells_text, 3)
    given = []

    def probe(header, cells_text, divide, ptrim, folder, nodes):
        return 4.0e9, {node: 0.2 for node in nodes}, {node: 5e-14 for node in nodes}, 2

    def kicked(*arguments, first=0):
        given.append(("kick", first))
        return np.linspace(0, 6, 8), np.ones(8)

    def driven(*arguments, first=0):
        given.append(("inject", first))
        return {node: (np.linspace(0, 6, 8), np.ones(8)) for node in sites}

    monkeypatch.setattr(injection, "probe", probe)
    monkeypatch.setattr(injection, "kicked", kicked)
    monkeypatch.setattr(injection, "injection", driven)
    monkeypatch.setattr(injection.isf, "lock_range", lambda f0, divide, sites: (11e9, 13e9))
    result = injection.predict_sites("", cells_text, 3, 8, tmp_path, amplitude=0.3)
    assert (result["low"], result["high"]) == (11e9, 13e9)
    assert ("inject", 2) in given
    assert {first for kind, first in given} == {2}
    assert len(given) > 1
