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
    """spice.run that writes each outcome's log and fails where the outcome says so."""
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


def test_first_run_has_the_shunt_and_no_plain_newton_attempt(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [("done", False)])
    assert injection.run(DECK, tmp_path) == "done"
    assert decks == [DECK.replace("\n.control\n", "\n.options rshunt=1e12 noopiter\n.control\n")]


def test_failed_operating_point_tries_the_other_sets_in_order(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [FAILED_OP, ("Error: Transient op failed, timestep too small", True),
                                    FAILED_OP, ("done", False)])
    assert injection.run(DECK, tmp_path) == "done"
    assert len(decks) == 4
    assert "\n.options rshunt=1e11 noopiter\n.control\n" in decks[1]
    assert decks[2] == DECK
    assert "\n.options rshunt=1e12\n.control\n" in decks[3]


def test_other_failure_is_not_retried(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [("Error: unknown subckt: xps", True), ("done", False)])
    with pytest.raises(spice.SimulationError):
        injection.run(DECK, tmp_path)
    assert len(decks) == 1


def test_operating_point_that_no_set_finds_fails(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [FAILED_OP] * len(injection.OPERATING_POINT_AIDS))
    with pytest.raises(spice.SimulationError):
        injection.run(DECK, tmp_path)
    assert len(decks) == 5


def test_failed_ac_operating_point_tries_the_next_set(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [("AC operating point failed at p_ap", True), ("done", False)])
    assert injection.run(DECK, tmp_path) == "done"
    assert len(decks) == 2
    assert decks[1] == DECK.replace("\n.control\n", "\n.options rshunt=1e11 noopiter\n.control\n")


def test_probe_deck_quits_at_the_first_failed_ac_point(monkeypatch):
    header = spice.header()
    monkeypatch.setitem(injection.VBN, (header, spice.corner()["vdd33"]), 1.0)
    cells_text = (Path(__file__).resolve().parent.parent / "ip" / "prescaler.spice").read_text()
    text = injection.deck(header, cells_text, 3, 4, ["ap", "bp"], 1e-9, 1e-12, ac=12e9)
    lines = [line.strip() for line in text.splitlines()]
    for node in ("ap", "bp"):
        ac = lines.index(f"alter @iac{node}[acmag] = 1") + 1
        assert lines[ac].startswith("ac lin 1 ")
        assert lines[ac + 1] == f"if length(v(p_{node})) > 0"
        assert lines[ac + 2].startswith(f"let cap_{node} = ")
        assert lines[ac + 3] == f"print cap_{node}"
        assert lines[ac + 4] == "else"
        assert "quit 1" in lines[ac + 5:ac + 7]
        assert lines[ac + 7] == "end"
    assert lines.index("end") < lines.index(next(line for line in lines if line.startswith("tran ")))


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


def test_klu_is_tried_last(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [FAILED_OP] * 4 + [("done", False)])
    assert injection.run_aided(DECK, tmp_path) == ("done", 4)
    assert "\n.options klu\n.control\n" in decks[-1]
    assert all(".options klu" not in deck for deck in decks[:-1])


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
        injection.kick_run(header, cells_text, 2, 8, tmp_path, ["ap"], ("ap",), 6.1e9, 1e-16, first=first)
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

    def kick_run(header, cells_text, divide, ptrim, folder, nodes, kicked_nodes, f0, charge, first=0):
        given.append(("kick", first))
        return {node: (np.linspace(0, 6, 8), np.ones(8)) for node in kicked_nodes}

    def driven(*arguments, first=0):
        given.append(("inject", first))
        return {node: (np.linspace(0, 6, 8), np.ones(8)) for node in sites}

    monkeypatch.setattr(injection, "probe", probe)
    monkeypatch.setattr(injection, "kick_run", kick_run)
    monkeypatch.setattr(injection, "injection", driven)
    monkeypatch.setattr(injection.isf, "lock_range", lambda f0, divide, sites: (11e9, 13e9))
    result = injection.predict_sites("", cells_text, 3, 8, tmp_path, amplitude=0.3)
    assert (result["low"], result["high"]) == (11e9, 13e9)
    assert ("inject", 2) in given
    assert {first for kind, first in given} == {2}
    assert len(given) > 1
