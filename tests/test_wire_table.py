import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wire_table  # noqa: E402
import wired_netlist  # noqa: E402


def netlist(extra=()):
    """A flat extraction with 1 fF on every listed net, one ring coupling of each size and two loads' s3."""
    lines = [".subckt prescaler INP INN"]
    nets = wire_table.TOP + list(wire_table.MUX.values())
    nets += [f"x{stage}_xl{side}_{segment}" for stage in wire_table.STAGES for side in "pn"
             for segment in wire_table.SEGMENTS]
    lines += [f"Cw{k} {net} VSS 1e-15" for k, net in enumerate(nets)]
    lines += ["Ca ap bn 0.3e-15", "Cb an cn 0.1e-15", "Cc cp VDD33 0.5e-15", "Cd ap bn 0.2e-15",
              "Ce xa_xlp_s3 VSS 2e-15", *extra, ".ends prescaler"]
    return "\n".join(lines) + "\n"


def rows(text):
    return {(block, net, other): farads for block, net, other, farads in wire_table.table(text)}


def test_a_ring_coupling_of_0p2_ff_or_more_stays_a_coupling():
    found = rows(netlist())
    # two pieces of 0.3 and 0.2 fF between ap and bn add up to one kept coupling
    assert found["prescaler", "ap", "bn"] == pytest.approx(0.5e-15)
    assert ("prescaler", "an", "cn") not in found and ("prescaler", "bn", "ap") not in found
    # what is kept leaves the ground load; the small coupling and one to a supply go to ground
    assert found["prescaler", "ap", "VSS"] == pytest.approx(1e-15)
    assert found["prescaler", "bn", "VSS"] == pytest.approx(1e-15)
    assert found["prescaler", "an", "VSS"] == pytest.approx(1.1e-15)
    assert found["prescaler", "cp", "VSS"] == pytest.approx(1.5e-15)


def test_a_segment_node_takes_the_mean_over_every_load():
    found = rows(netlist())
    # one of twelve loads carries 2 fF more on s3
    assert found["prescaler_load", "s3", "VSS"] == pytest.approx((12e-15 + 2e-15) / 12)
    assert found["prescaler_load", "s0", "VSS"] == pytest.approx(1e-15)
    assert found["prescaler_mux", "E", "VSS"] == pytest.approx(1e-15)


def test_the_table_reads_back_and_fits_the_schematic():
    text = wire_table.write(wire_table.table(netlist()))
    loads = wired_netlist.read_table(text)
    assert loads["prescaler_load"][-1] == ("s3", "VSS", pytest.approx(1.17, abs=0.005))
    wired_netlist.wired((ROOT / "ip" / "prescaler.spice").read_text(), loads)


@pytest.mark.parametrize("text", [
    "",                                              # nothing
    ".subckt prescaler\nR1 a b 1k\n.ends\n",         # no capacitor
    netlist(["Cx ap"]),                              # a capacitor cut short
    netlist(["Cx ap VSS big"]),                      # garbled value
    netlist().replace(" vt VSS", " zz VSS"),         # a listed net with no wiring
    netlist().replace("xf_xlp_s2 VSS", "xf_xlp_s9 VSS"),  # a load's segment node missing
])
def test_a_missing_or_garbled_extraction_fails(text):
    with pytest.raises(ValueError):
        wire_table.table(text)
