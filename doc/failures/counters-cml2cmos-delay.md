# cml2cmos delay

The first converter shifted the feedback clock down through emitter followers and 2.6 k resistors into an sg13_lv NMOS pair with a PMOS mirror load, followed by two inverters. Its delay was 210 ps at tt, 235 ps at slow and 124 ps at fast. The shifted common mode moved from 0.65 V to 0.91 V over the corners, and the pair's resistor tail turned that into a current change of more than two to one. The mirror output also stopped about 0.2 V short of both rails, so the first inverter switched slowly. A current-source tail from VBN through an sg13_hv mirror kept the current but not the swing, and a self-biased complementary amplifier was slower still (300 ps at tt) because its bias node moved with the signal.

The converter now has an HBT preamplifier with 1.1 V of swing and 1 mA, AC-coupled through a 150 fF MIM capacitor into an inverter that a shorted replica inverter biases at its own threshold through a resistor. The common mode no longer reaches the CMOS side. A first AC-coupled version ran the preamplifier at 0.5 mA with 1.6 k loads and was still 140 ps at tt, because the collector node carries the 21 fF substrate capacitance of the HBT, so the load was lowered to 1.1 k at 1 mA.

The bias resistor was first 50 k. With the 150 fF coupling capacitor the input then took about 80 ns to centre itself after the clock started, and the rising delay drifted from 60 ps to 133 ps over that time at the slow corner with a cold die, which would look like a phase error in a short locked run. With 20 k the delay settles within about 20 ns of the first edge and is also shorter (96 ps instead of 105 ps at tt), because the input has partly decayed towards the threshold before each edge.
