# Prescaler wire loads counted to ground

The loop's benches simulate the drawn prescaler's schematic with the wire loads of its extraction, because a schematic with capacitors that are no kit devices fails LVS. The first table put each net's whole extracted wiring to ground. On the free-running deck of benches/ring.py that schematic ran 4.4 to 8.4% faster in divide-by-2 than the extracted block at tt (codes 0 to 12) and 2.4% faster in divide-by-3, so the prescaler bench on it picked code 3 at slow where the extracted block picks 4, lost the swallow pattern at 11.7 GHz at 0.8 of the drive at slow, and at fast no longer locked divide-by-3 at 12.7 GHz with the code picked at −40 °C held at 125 °C (`prescaler_high` 12.2 GHz). The extracted block itself, in the same bench, met every row and margin at slow and fast. The ring nodes' couplings to each other, up to 2.3 fF and 0.8 to 1.2 fF between a node's own p and n wires, carry charge that swings against them, which a load to ground leaves out.

A table with every ring node's total scaled (a to d by 1.18, e and f by 0.8) matched the extraction within 2% at tt but was a fit and was not kept.

## Fix

The table keeps every coupling of 0.2 fF or more between two ring nodes as a capacitor between them and puts only the rest of each net's wiring to ground. That schematic runs within −0.7 to +3.2% of the extracted block in divide-by-2 and within 0.8% in divide-by-3 at codes around the picks at tt, slow and fast, and picks the extracted block's codes (8, 4 and 11). Figures from development runs of the free-running deck with the extracted netlist of `signoff run signoff/prescaler.toml` and the wired netlist of `make build/prescaler_wired.spice`.
