import importlib
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import injection  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

CORNERS = {
    "tt": {"SIGNOFF_VDD": "1.2", "SIGNOFF_VDD33": "3.3", "SIGNOFF_TEMP": "27"},
    "slow": {"SIGNOFF_VDD": "1.14", "SIGNOFF_VDD33": "3.135", "SIGNOFF_TEMP": "125"},
    "fast": {"SIGNOFF_VDD": "1.26", "SIGNOFF_VDD33": "3.465", "SIGNOFF_TEMP": "-40"},
}


def devices(text, cell=None):
    """Instance lines of one subcircuit, or of the top level, as lower-case word lists without comments."""
    found, inside = [], None
    for line in text.splitlines():
        line = line.split("$")[0].strip().lower()
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1]
        elif words[:1] == [".ends"]:
            inside = None
        elif inside == cell and line[:1] in ("x", "c", "r") and len(words) >= 3:
            found.append(words)
    return found


def follower(text, output, cell=None):
    """Top device, collector resistor, tail device and emitter resistor of the follower that drives output."""
    lines = devices(text, cell)
    output = output.lower()
    tops = [w for w in lines if "npn13g2" in w and w[3] == output]
    if len(tops) != 1:
        raise ValueError(f"no single follower drives {output}")
    loads = [w for w in lines if "rppd" in w and output in w[1:3]]
    if len(loads) != 1:
        raise ValueError(f"no single collector resistor on {output}")
    collector = loads[0][2] if loads[0][1] == output else loads[0][1]
    tails = [w for w in lines if "npn13g2" in w and w[1] == collector]
    if len(tails) != 1:
        raise ValueError(f"no single tail under {collector}")
    emitter = tails[0][3]
    resistors = [w for w in lines if "rppd" in w and emitter in w[1:3]]
    if len(resistors) != 1:
        raise ValueError(f"no single emitter resistor on {emitter}")

    def size(words):
        return [word for word in words if "=" in word or word in ("npn13g2", "rppd")]

    return [size(w) for w in (tops[0], loads[0], tails[0], resistors[0])]


def wire(text, node, cell=None):
    caps = [w for w in devices(text, cell) if w[0].startswith("c") and node.lower() in w[1:3]]
    if len(caps) != 1:
        raise ValueError(f"no single wire load on {node}")
    return caps[0][3]


@pytest.fixture
def corner_env(monkeypatch, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* models\n.temp 27\n")

    def set_corner(name):
        monkeypatch.setenv("SIGNOFF_CORNER", name)
        for key in ("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT"):
            monkeypatch.setenv(key, "typ")
        for key, value in CORNERS.get(name, CORNERS["tt"]).items():
            monkeypatch.setenv(key, value)
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
        return importlib.reload(ring)

    yield set_corner
    monkeypatch.undo()
    importlib.reload(ring)


def vco_text():
    return (ROOT / "ip" / "vco.spice").read_text()


@pytest.mark.parametrize("side", ["p", "n"])
def test_bench_follower_is_the_vco_follower(side):
    deck = ring.deck(1.0, 3, 2, 12.2e9)
    assert follower(deck, f"in{side}") == follower(vco_text(), f"ps{side}", "vco")


def test_bench_wire_is_the_top_level_wire():
    deck = ring.deck(1.0, 3, 2, 12.2e9)
    top = (ROOT / "ip" / "clockgen.spice").read_text()
    assert wire(deck, "INP") == wire(top, "PSP", "clockgen")
    assert wire(deck, "INN") == wire(top, "PSN", "clockgen")


def test_follower_without_collector_resistor_is_told_apart():
    bare = re.sub(r"^xr8 .*$", "", vco_text(), flags=re.M)
    with pytest.raises(ValueError, match="collector resistor"):
        follower(bare, "psp", "vco")
    wider = vco_text().replace("xr8 PSP c6 VSS rppd w=2u l=6.7u", "xr8 PSP c6 VSS rppd w=2u l=3.35u")
    assert follower(wider, "psp", "vco") != follower(vco_text(), "psp", "vco")


@pytest.mark.parametrize("name, peak", [("tt", 0.304), ("slow", 0.263), ("fast", 0.338)])
def test_drive_by_corner(corner_env, name, peak):
    module = corner_env(name)
    deck = module.deck(1.0, 3, 2, 12.2e9)
    assert re.search(rf"^vtankp tankp tank sin\(0 {peak} 1\.22e\+10 ", deck, re.M)
    assert re.search(rf"^vtankn tankn tank sin\(0 -{peak} 1\.22e\+10 ", deck, re.M)


def test_drive_order_of_corners(corner_env):
    peaks = {name: corner_env(name).TANK_PEAK for name in CORNERS}
    assert peaks["slow"] < peaks["tt"] < peaks["fast"]
    assert 0.2 < peaks["slow"] and peaks["fast"] < 0.4


def test_unknown_corner_has_no_drive(corner_env):
    module = corner_env("typo")
    with pytest.raises(spice.SimulationError, match="no tank swing for corner typo"):
        module.deck(1.0, 3, 2, 12.2e9)
    assert "vtankp tankp tank 0" in module.deck(1.0, 3, 2)


def test_isf_ring_shares_the_drive(monkeypatch):
    header = spice.header()
    monkeypatch.setitem(injection.VBN, (header, spice.corner()["vdd33"]), 1.0)
    cells_text = (ROOT / "ip" / "prescaler.spice").read_text()
    deck = injection.deck(header, cells_text, 2, 3, [], 1e-9, 1e-12, drive=(12.2e9, injection.TANK_PEAK))
    assert injection.TANK_PEAK == ring.TANK_PEAK
    vdd33 = spice.corner()["vdd33"]
    assert f"vtankp tankp 0 dc {vdd33:.4f} sin({vdd33:.4f} {ring.TANK_PEAK:.4f} " in deck
    assert f"vtankn tankn 0 dc {vdd33:.4f} sin({vdd33:.4f} {-ring.TANK_PEAK:.4f} " in deck
    for side in "pn":
        assert follower(deck, f"in{side}") == follower(vco_text(), f"ps{side}", "vco")
