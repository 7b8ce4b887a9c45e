#!/usr/bin/env python3
"""A block's schematic with the wire loads of its table: python wired_netlist.py SCHEMATIC TABLE OUTPUT."""

import re
import sys
from pathlib import Path


def read_table(text):
    """{subcircuit: [(net, other net, fF)]} from lines of subcircuit, net, the net across the load (VSS for
    ground) and capacitance in fF."""
    loads = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"line {number}: {line!r} is not a subcircuit, two nets and a capacitance")
        try:
            femto = float(words[3])
        except ValueError:
            raise ValueError(f"line {number}: {words[3]!r} is not a number of fF") from None
        if not femto > 0:
            raise ValueError(f"line {number}: {femto} fF is not a load")
        if words[1].lower() == words[2].lower():
            raise ValueError(f"line {number}: a load from {words[1]} to itself")
        loads.setdefault(words[0].lower(), []).append((words[1], words[2], femto))
    if not loads:
        raise ValueError("the table holds no load")
    return loads


def wired(schematic, loads):
    """The schematic with each load added before the .ends of its subcircuit, on nets that the subcircuit uses."""
    out, inside, nets, seen = [], None, set(), set()
    for line in schematic.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            inside, nets = head[1].lower(), {word.lower() for word in head[2:]}
        elif head and head[0].lower() == ".ends" and inside is not None:
            for net, other, femto in loads.get(inside, []):
                for end in (net, other):
                    if end.lower() not in nets and end.lower() != "vss":
                        raise ValueError(f"{inside} has no net {end}")
                name = net.lower() if other.lower() == "vss" else f"{net}_{other}".lower()
                out.append(f"cw_{name} {net} {other} {femto:g}f $ wire, from the extraction")
            seen.add(inside)
            inside = None
        elif inside is not None and head and head[0][0] in "xXrRcCqQmM":
            nets.update(word.lower() for word in head[1:] if "=" not in word and not re.match(r"[\d.]", word))
        out.append(line)
    missing = sorted(set(loads) - seen)
    if missing:
        raise ValueError(f"no subcircuit {', '.join(missing)}")
    return "\n".join(out) + "\n"


def main(schematic, table, output):
    text = wired(Path(schematic).read_text(), read_table(Path(table).read_text()))
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(f"* {Path(schematic).name} with the wire loads of {Path(table).name}, written by tools/wired_netlist.py\n" + text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"wired_netlist: {error}")
