# Prescaler tail bias too slow to start

The first tail bias for the ring was a self-biased delta-Vbe cell: a diode-connected npn13G2 and an 8-emitter one over rppd, with an sg13_hv_pmos mirror closing the loop, and an sg13_hv_nmos from the mirror's gate to the diode with its gate on VDD as the start-up device. Its operating point was right (tt, −40 °C, 31 µA a branch), but from the decks' start, where every supply ramps from zero in 1 ns with no operating point, it needed about 20 ns to reach its current at −40 °C and more than 10 ns at 125 °C. The start-up device let go once the diode reached about 0.75 V, where the cell still ran at a few percent of its current, and from there the cell grew only through its own loop. The free-running deck reads the ring from 2 ns, so the ring stood still in every run. A start-up device held on by an inverter that sensed VT did not fix it, because its weak pull-up could not raise the inverter's output in time.

The cell now runs from a reference current that VBN sets in an npn13G2 over 7.9 kΩ of rppd, copied by an sg13_hv_pmos mirror into the diode of a Widlar pair. It has a single operating point and no start-up device. The mirrors were first 2 µm wide at 1 µm length, with about 1 V of overdrive, and a test tail on VT reached 93 % of its current only at 3 ns. At 4 µm and 0.5 µm the test tail is within 2 % of its final current by 2 ns at −40 and 125 °C (tt, in a deck ramped like the ring decks). The figures come from development decks on the schematic.
