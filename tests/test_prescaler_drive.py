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


def vco_text():
    return (ROOT / "ip" / "vco.spice").read_text()


@pytest.mark.parametrize("side", ["p", "n"])
def test_bench_follower_is_the_vco_follower(side):
    deck = ring.deck(1.0, 3, 2, 12.2e9, peak=0.3)
    assert follower(deck, f"in{side}") == follower(vco_text(), f"ps{side}", "vco")


def test_bench_wire_is_the_top_level_wire():
    deck = ring.deck(1.0, 3, 2, 12.2e9, peak=0.3)
    top = (ROOT / "ip" / "clockgen.spice").read_text()
    assert wire(deck, "INP") == wire(top, "PSP", "clockgen")
    assert wire(deck, "INN") == wire(top, "PSN", "clockgen")


def test_follower_without_collector_resistor_is_told_apart():
    bare = re.sub(r"^xr8 .*$", "", vco_text(), flags=re.M)
    with pytest.raises(ValueError, match="collector resistor"):
        follower(bare, "psp", "vco")
    wider = vco_text().replace("xr8 PSP c6 VSS rppd w=2u l=6.7u", "xr8 PSP c6 VSS rppd w=2u l=3.35u")
    assert follower(wider, "psp", "vco") != follower(vco_text(), "psp", "vco")


@pytest.mark.parametrize("peak", [0.15, 0.3])
def test_deck_drives_its_own_amplitude(peak):
    deck = ring.deck(1.0, 3, 2, 12.2e9, peak=peak)
    assert re.findall(r"^vtankp tankp tank (.*)$", deck, re.M) == [f"sin(0 {peak:.4f} 1.22e+10 0 0 0)"]
    assert re.findall(r"^vtankn tankn tank (.*)$", deck, re.M) == [f"sin(0 {-peak:.4f} 1.22e+10 0 0 0)"]


def test_swallow_and_held_decks_drive_their_own_amplitude():
    swallow = ring.deck(1.0, 3, 2, 12.4e9, 1e-9, swallow=True, peak=0.24)
    held = ring.deck(1.0, 3, 3, 12.4e9, 1e-9, temp=125.0, peak=0.26)
    assert "vtankp tankp tank sin(0 0.2400 1.24e+10 " in swallow
    assert "vtankn tankn tank sin(0 -0.2600 1.24e+10 " in held
    assert re.findall(r"^\.temp .*$", held, re.M) == [".temp 125"]


@pytest.mark.parametrize("peak", [None, 0.0, -0.3])
def test_driven_deck_without_a_swing_fails(peak):
    with pytest.raises(spice.SimulationError, match="tank swing"):
        ring.deck(1.0, 3, 2, 12.2e9, peak=peak)


def test_free_running_deck_needs_no_swing():
    deck = ring.deck(1.0, 3, 2)
    assert "vtankp tankp tank 0" in deck and "vtankn tankn tank 0" in deck
    assert "sin(" not in deck


def test_no_typed_swing_is_left():
    assert not hasattr(ring, "TANK_PEAK") and not hasattr(ring, "TANK_PEAKS")
    assert not hasattr(injection, "TANK_PEAK")


def test_isf_ring_shares_the_drive(monkeypatch):
    header = spice.header()
    monkeypatch.setitem(injection.VBN, (header, spice.corner()["vdd33"]), 1.0)
    cells_text = (ROOT / "ip" / "prescaler.spice").read_text()
    deck = injection.deck(header, cells_text, 2, 3, [], 1e-9, 1e-12, drive=(12.2e9, 0.27))
    vdd33 = spice.corner()["vdd33"]
    assert f"vtankp tankp 0 dc {vdd33:.4f} sin({vdd33:.4f} 0.2700 " in deck
    assert f"vtankn tankn 0 dc {vdd33:.4f} sin({vdd33:.4f} -0.2700 " in deck
    for side in "pn":
        assert follower(deck, f"in{side}") == follower(vco_text(), f"ps{side}", "vco")


def test_isf_prediction_takes_the_swing(monkeypatch, tmp_path):
    given = []

    def predict_sites(header, cells_text, divide, ptrim, folder, jobs=1, extra=(), *, amplitude):
        given.append(amplitude)
        return {"low": 11.0e9, "high": 13.5e9}

    monkeypatch.setattr(injection, "predict_sites", predict_sites)
    assert injection.predict(4, 3, "", "", tmp_path, amplitude=0.31) == (11.0, 13.5)
    assert given == [0.31]
    with pytest.raises(TypeError):
        injection.predict(4, 3, "", "", tmp_path)
