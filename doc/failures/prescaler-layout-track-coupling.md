# Prescaler layout: p and n ring tracks side by side

The first drawn ring ran its hop wires on adjacent m3 tracks 0.6 µm apart, with the p and n wires of each node next to each other, and the outputs of a, c and e dropped to the tracks on m2 columns 0.9 µm apart. Extracted with the ring alone (loads, tails, pairs and hops, no injection or buffer), the ring nodes carried 9.1 to 19.5 fF of wiring, of which up to 9.6 fF was coupling between the p and n wires of the same node (cp to cn), against 3 to 5 fF in the schematic's wire estimate. The two wires of a node swing in antiphase, so that coupling counts about twice in the ring's delay.

## Fix

The tracks are now 1.0 µm apart, the p lanes lie below the n lanes, and each node's n lane is three lanes above its p lane, so that no wire runs beside the other wire of its own node. The a, c and e outputs drop at ±0.9 µm from the stage centre instead of ±0.45 µm. The same extraction then gave 8.8 to 13.6 fF a node, of which 0.8 to 1.7 fF couples the p and n wires of a node. The tracks were then moved from m3 to m4, which changed the totals by less than 0.4 fF. These figures come from `signoff extract` of development drawings of layout/prescaler.py against a ring-only schematic.
