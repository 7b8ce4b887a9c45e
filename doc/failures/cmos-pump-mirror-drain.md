# Pump current away from its code

With the up reference taken from IBCP through a simple NMOS mirror, code 8 gave 525 µA against 413 µA. The mirror output n1 sat at 0.55 V while the diode n0 sat at 0.33 V. In moderate inversion the sg13_lv_nmos drain current rises about 11% from 0.3 to 0.6 V of drain voltage even at l=2u (26% at l=0.5u), so the mirror alone was 18% high, and the bench's own IBCP mirror added 7%. The bias resistor from IBCP is now split (3.6 kohm and 3 kohm), the top node drives a cascode n1c that holds n1 near the drain voltage of n0, and the bench mirror uses l=4u devices.

The current then moved the other way once the steering switches were placed between the sources and the cascodes and the cascodes were shared, because the sources now sit at a lower drain voltage than the reference pd. Code 8 gives 366 to 378 µA at tt and 332 to 344 µA at ss, 1.14 V, -40 °C over the window (benches/pump_sweep.py, schematic), 9% and 18% below the code. This is not fixed. The loop trims ICP per band, so the shortfall costs trim range rather than a row, but the reference branch should copy the switch and the shared cascode so that the sources see the same drain voltage.

With the cascode bias of the note on the floating cascode source, code 8 gives 415 to 418 µA at tt and 375 to 379 µA at ss, 1.14 V, -40 °C over the window, with up and down within 0.56% of each other and the op-amp linear at every point (benches/pump_sweep.py, schematic).

Status: with the switch pairs as the cascodes (note on the steering pairs out of saturation at the window ends), code 8 gives 441 to 458 µA at tt and 392 to 413 µA at ss, 1.14 V, -40 °C over the window, with up and down within 0.47% of each other and the op-amp linear at every point (benches/pump_sweep.py, schematic).
