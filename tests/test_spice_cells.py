import sys

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402


def test_signoff_netlist_alone_without_fixtures(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prescaler A B\n.ends prescaler\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(spice, "FIXTURES", set())
    assert spice.cells(["prescaler", "vco"]) == netlist.read_text()


def test_fixtures_come_from_ip_beside_the_signoff_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prescaler A B\n.ends prescaler\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(spice, "FIXTURES", {"vco", "drv"})
    text = spice.cells(["prescaler", "vco", "bias"])
    assert text.startswith(netlist.read_text())
    assert (ROOT / "ip" / "vco.spice").read_text() in text
    # a fixture that the deck does not ask for stays out, and so does a block that is no fixture
    assert (ROOT / "ip" / "drv.spice").read_text() not in text
    assert ".subckt bias " not in text.lower()


def test_without_signoff_every_block_comes_from_ip(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "FIXTURES", set())
    text = spice.cells(["lf", "coil"])
    assert text == "\n".join((ROOT / "ip" / f"{name}.spice").read_text() for name in ("lf", "coil"))


def test_an_included_block_is_inlined(tmp_path, monkeypatch):
    block = tmp_path / "wired.spice"
    block.write_text(".subckt prescaler A B\ncw A VSS 1f\n.ends prescaler\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* cells\n.include "{block}"\n.subckt vco T\n.ends vco\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(spice, "FIXTURES", set())
    text = spice.cells(["prescaler", "vco"])
    assert ".include" not in text
    assert text.index(".subckt prescaler") < text.index(".subckt vco")
    assert "cw A VSS 1f" in text


def test_a_missing_include_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{tmp_path / "gone.spice"}"\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(spice.SimulationError, match="not there"):
        spice.cells(["prescaler"])
