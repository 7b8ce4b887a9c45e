# Prescaler load switches too resistive

With 1, 2 and 4 µm sg13_hv_pmos switches in the load segments, a switch dropped about 0.45 V at 0.33 mA, about 1.45 kΩ for 4 µm at a gate drive of 3.3 V. That is as large as the segment resistor it was meant to connect, so the trim steps and the swing were wrong. The switches were widened to 4, 8 and 16 µm and the rppd segments were shortened by the switch resistance. These wide switches later caused the ratio drift described in prescaler-ratio-drift.md, and the final sizes are 2, 4 and 8 µm, with each switch about a quarter of its segment's resistance.
