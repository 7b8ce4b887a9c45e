# Edge noise taken off the switching point

The first edge-noise decks held only the inputs of each stage at their transient values at the instant the stage's output crossed its middle, and seeded every other node with `.nodeset`. With the whole feedback path in the deck the operating point failed (timestep too small in an HBT of the prescaler's input mux), because the free ring and the latches have more than one solution. Once the rest of the path was held as well, most stages sat far from their middle, because a stage's output lags its input. At tt the preamplifier of cml2cmos sat 1.0 V off its middle, its first inverter 0.6 V, the prescaler's output stage 0.19 V and the pcount clock buffer 0.28 V, so their noise was that of a switched stage.

Each stage is now held where its own operating point crosses its middle. Its inputs are swept along their transient values over the 120 ps before the stage's crossing (a B source with a table on a swept voltage, noiseless like the holding sources), a DC sweep finds the position where the stage's output crosses its middle, and the noise deck holds the inputs there. At tt the outputs then lie within 3 mV of their middles, except pcount's retiming latch, whose cross-coupled pair has no DC crossing (58 mV at its nearest), and the first node of refbuf, which its own bias resistor centres (18 mV).

At slow the same decks missed their operating points twice more, first at the prescaler's input mux and then at the pcount clock buffer, each a transistor whose collector, base and emitter were all held. The nodes inside a cell's sub-instances (a latch's tail, a mux's emitters) are now seeded but never held, a feedback-path stage's decks leave out the cells that only held nets connect to it, and a deck that still misses its operating point is run again with a gmin step of 1e-10, then with 1 Gohm shunts. The front-end transient with the bias block missed its operating point at fast, and is run again with a gmin step of 1e-10 (which served there), then with KLU. These figures come from the schematic netlists (development runs under build/frontend/dev_slow, dev_fast and dev_tt, from the model bench's path runs).
