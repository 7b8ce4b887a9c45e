import sys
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
