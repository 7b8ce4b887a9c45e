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
    decks = fake_runs(monkeypatch, [FAILED_OP] * 4)
    with pytest.raises(spice.SimulationError):
        injection.run(DECK, tmp_path)
    assert len(decks) == 4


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
