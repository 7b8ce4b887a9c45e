#!/usr/bin/env python3
"""The drawn prescaler's wire table from its extracted netlist: python wire_table.py EXTRACTED OUTPUT."""

import re
import sys
from collections import defaultdict
from pathlib import Path

STAGES = "abcdef"
RING = [f"{stage}{side}" for stage in STAGES for side in "pn"]
# nets of the prescaler's own subcircuit that carry a load, and the flat names of the others
TOP = RING + ["eb", "ec", "ed", "ee", "ef", "i2b", "i2d", "bop", "bon", "eo", "vt", "INP", "INN", "MCP", "MCN"]
MUX = {"E": "xa_e", "ea": "xa_ea", "eb": "xa_eb"}
SEGMENTS = ["s0", "s1", "s2", "s3"]
# couplings between ring nodes at least this large stay couplings
KEPT = 0.2e-15

HEADER = """\
# wire loads of the drawn prescaler in fF, written by tools/wire_table.py from its extraction
# (signoff extract signoff/prescaler.toml prescaler). Couplings of 0.2 fF or more between ring nodes are kept
# as couplings, because a node's p and n wires and its neighbours' swing against it. The rest of each net's
# wiring goes to ground, and a load's segment nodes take the mean over every load.
# subcircuit      net   other  fF
"""


def capacitors(text):
    """{(net, net): farads} of the netlist's capacitor lines, summed over repeats and either order."""
    found = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not re.match(r"[cC]", words[0]):
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: {line!r} is not a capacitor between two nets")
        try:
            farads = float(words[3])
        except ValueError:
            raise ValueError(f"line {number}: {words[3]!r} is not a capacitance") from None
        if words[1] != words[2]:
            found[tuple(sorted(words[1:3]))] += farads
    if not found:
        raise ValueError("the netlist holds no capacitor")
    return found


def totals(caps):
    total = defaultdict(float)
    for (one, other), farads in caps.items():
        total[one] += farads
        total[other] += farads
    return total


def table(text):
    """Rows of subcircuit, net, other net and fF."""
    caps = capacitors(text)
    total = totals(caps)
    missing = [net for net in TOP + list(MUX.values()) if net not in total]
    if missing:
        raise ValueError(f"the extraction has no wiring on {', '.join(missing)}")

    rows, kept = [], defaultdict(float)
    for (one, other), farads in sorted(caps.items()):
        if one in RING and other in RING and farads >= KEPT:
            rows.append(("prescaler", one, other, farads))
            kept[one] += farads
            kept[other] += farads
    rows += [("prescaler", net, "VSS", total[net] - kept[net]) for net in TOP]
    rows += [("prescaler_mux", net, "VSS", total[flat]) for net, flat in MUX.items()]
    for segment in SEGMENTS:
        loads = [f"x{stage}_xl{side}_{segment}" for stage in STAGES for side in "pn"]
        absent = [net for net in loads if net not in total]
        if absent:
            raise ValueError(f"the extraction has no wiring on {', '.join(absent)}")
        rows.append(("prescaler_load", segment, "VSS", sum(total[net] for net in loads) / len(loads)))
    return rows


def write(rows):
    return HEADER + "".join(f"{block:<17} {net:<5} {other:<6} {farads * 1e15:.2f}\n" for block, net, other, farads in rows)


def main(extracted, output):
    Path(output).write_text(write(table(Path(extracted).read_text())))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"wire_table: {error}")
