import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wired_netlist  # noqa: E402

SCHEMATIC = """* block
.subckt leaf OUT VDD
xr OUT n VDD rppd w=1u l=2u
xm n G VDD VDD sg13_hv_pmos w=1u l=0.45u
.ends leaf
.subckt block INP OUTP VDD VSS
xl a VDD leaf
xq a INP e VSS npn13G2 Nx=1
.ends block
"""


def test_loads_go_into_their_own_subcircuit():
    text = wired_netlist.wired(SCHEMATIC, wired_netlist.read_table("block a VSS 12.5\nleaf n VSS 3\nblock INP a 20\n"))
    lines = text.splitlines()
    leaf_end, block_end = lines.index(".ends leaf"), lines.index(".ends block")
    assert lines[leaf_end - 1].startswith("cw_n n VSS 3f")
    assert lines[block_end - 2].startswith("cw_a a VSS 12.5f")
    assert lines[block_end - 1].startswith("cw_inp_a INP a 20f")
    # the schematic's own lines are kept, in order
    assert [line for line in lines if not line.startswith("cw_")] == SCHEMATIC.splitlines()


def test_a_load_in_the_other_order_stays_with_its_subcircuit():
    one = wired_netlist.wired(SCHEMATIC, wired_netlist.read_table("leaf n VSS 3\nblock a VSS 12.5\n"))
    other = wired_netlist.wired(SCHEMATIC, wired_netlist.read_table("block a VSS 12.5\nleaf n VSS 3\n"))
    assert one == other


@pytest.mark.parametrize("table, message", [
    ("block nowhere VSS 3\n", "no net"),
    ("block a nowhere 3\n", "no net"),
    ("leaf a VSS 3\n", "no net"),
    ("other a VSS 3\n", "no subcircuit"),
])
def test_a_load_on_a_net_or_block_that_is_not_there_fails(table, message):
    with pytest.raises(ValueError, match=message):
        wired_netlist.wired(SCHEMATIC, wired_netlist.read_table(table))


@pytest.mark.parametrize("table", ["", "# only a comment\n", "block a VSS\n", "block a VSS three\n",
                                   "block a VSS -2\n", "block a VSS 0\n", "block a VSS 2 fF\n", "block a 2\n",
                                   "block a a 2\n"])
def test_an_empty_or_garbled_table_fails(table):
    with pytest.raises(ValueError):
        wired_netlist.read_table(table)


def test_the_prescaler_table_fits_its_schematic(tmp_path):
    out = tmp_path / "wired.spice"
    wired_netlist.main(ROOT / "ip" / "prescaler.spice", ROOT / "layout" / "prescaler_wires.txt", out)
    text = out.read_text()
    assert text.startswith("* prescaler.spice with the wire loads of prescaler_wires.txt")
    table = wired_netlist.read_table((ROOT / "layout" / "prescaler_wires.txt").read_text())
    assert text.count("cw_") == sum(len(loads) for loads in table.values())
