import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import injection  # noqa: E402
import isf  # noqa: E402
import spice  # noqa: E402


@pytest.mark.parametrize("count, expected", [(1, 4.618), (4, 16.618 / 4), (5, 20.618 / 5)])
def test_spacing_known_answer(count, expected):
    assert injection.spacing(count) == pytest.approx(expected)


@pytest.mark.parametrize("count", range(1, 8))
def test_spacing_leaves_settling_and_two_crossings(count):
    gap = injection.spacing(count)
    assert injection.SETTLE + 2.1 <= gap < injection.SETTLE + 2.1 + 1 / count
    assert np.mod(count * gap, 1) == pytest.approx(injection.GOLDEN)


def test_spacing_of_no_node_fails():
    with pytest.raises(isf.IsfError):
        injection.spacing(0)


def test_schedule_takes_the_nodes_in_turn():
    f0 = 4e9
    times, owners = injection.schedule(["eb", "bp", "fp"], f0)
    assert owners[:4] == ["eb", "bp", "fp", "eb"]
    assert all(owners.count(node) == injection.KICKS for node in ("eb", "bp", "fp"))
    cycles = times * f0
    assert cycles[0] == pytest.approx(injection.START_CYCLES)
    assert np.allclose(np.diff(cycles), injection.spacing(3))
    # one node's kicks step by a golden fraction of a cycle, so they spread over the cycle
    own = np.mod(cycles[0::3], 1)
    assert np.max(np.diff(np.sort(own))) < 0.1


@pytest.mark.parametrize("nodes", [[], ["bp", "bp"]])
def test_schedule_of_no_or_repeated_nodes_fails(nodes):
    with pytest.raises(isf.IsfError):
        injection.schedule(nodes, 4e9)


def test_deck_has_one_kick_source_a_node(monkeypatch):
    header = spice.header()
    monkeypatch.setitem(injection.VBN, (header, spice.corner()["vdd33"]), 1.0)
    cells_text = (ROOT / "ip" / "prescaler.spice").read_text()
    aimed = {"bp": np.array([1e-9, 3e-9]), "eb": np.array([2e-9])}
    text = injection.deck(header, cells_text, 3, 4, ["bp", "eb"], 4e-9, 1e-12, kick=(aimed, 4e-12, 1e-16))
    sources = [line for line in text.splitlines() if line.startswith("ikick")]
    assert [line.split()[:3] for line in sources] == [["ikick_bp", "0", "p_bp"], ["ikick_eb", "0", "p_eb"]]
    for line, node in zip(sources, ("bp", "eb")):
        values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()][2:]
        pulses = np.array(values).reshape(-1, 8)
        assert np.allclose(0.5 * (pulses[:, 0] + pulses[:, 6]), aimed[node])
        assert np.allclose(pulses[:, 3], 1e-16 / (0.9 * 4e-12))


def test_nodes_of_a_ratio_share_one_kicked_run(monkeypatch, tmp_path):
    cells_text = (ROOT / "ip" / "prescaler.spice").read_text()
    sites = injection.sites_for(cells_text, 3)
    calls = []

    def probe(header, cells_text, divide, ptrim, folder, nodes):
        return 4.0e9, {node: 0.2 for node in nodes}, {node: 5e-14 for node in nodes}, 2

    def kick_run(header, cells_text, divide, ptrim, folder, nodes, kicked_nodes, f0, charge, first=0):
        calls.append((kicked_nodes, first))
        return {node: (np.linspace(0, 6, 8), np.ones(8)) for node in kicked_nodes}

    def driven(*arguments, first=0):
        return {node: (np.linspace(0, 6, 8), np.ones(8)) for node in sites}

    monkeypatch.setattr(injection, "probe", probe)
    monkeypatch.setattr(injection, "kick_run", kick_run)
    monkeypatch.setattr(injection, "injection", driven)
    monkeypatch.setattr(injection.isf, "lock_range", lambda f0, divide, sites: (11e9, 13e9))
    injection.predict_sites("", cells_text, 3, 8, tmp_path, jobs=2, amplitude=0.3)
    assert len(calls) == 1
    kicked_nodes, first = calls[0]
    assert first == 2 and len(kicked_nodes) == len(set(kicked_nodes)) > 1


def test_failed_kicked_run_fails_the_prediction(monkeypatch, tmp_path):
    cells_text = (ROOT / "ip" / "prescaler.spice").read_text()

    def probe(header, cells_text, divide, ptrim, folder, nodes):
        return 6.0e9, {node: 0.2 for node in nodes}, {node: 5e-14 for node in nodes}, 0

    def kick_run(*arguments, first=0):
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(injection, "probe", probe)
    monkeypatch.setattr(injection, "kick_run", kick_run)
    monkeypatch.setattr(injection, "injection", lambda *arguments, first=0: {})
    with pytest.raises(spice.SimulationError):
        injection.predict_sites("", cells_text, 2, 8, tmp_path, amplitude=0.3)

