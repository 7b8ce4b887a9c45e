# Pump gain collapses at the low end of the window

At VTUNE = 0.30 V the NMOS steering pair of the pump is in triode, so its shared drain follows whichever node it is connected to. When UP leads DN, OUT has risen on the 0.19 pF of C2 by the time the down switches change over, and the shared drain carries charge from OUT to the dump node at every changeover. That charge grows with the offset and cancels part of the extra up charge, so the net charge changes less with the REF to FB offset than it should. In the pump testbench at tt (schematic, no mismatch) the net charge at 0.30 V rises by 3.2 fC from -13 to +8 ps, against 6.8 fC at 0.575 V. At slow it falls from -2.5 fC at -17 ps to -3.0 fC at +7 ps, and the bench finds the zero only by extrapolation, 37 ps out. With mismatch the small slope turns a few femtocoulombs of offset charge into tens of picoseconds, and in some samples no zero lies within the bench's reach. The same mechanism acts on the PMOS pair at 0.85 V, less strongly.

Larger NMOS switches balanced the pump better in the middle of the window but made the response at 0.30 V flat or falling. Smaller switches helped. This is not fixed. A dump node that follows the fast ripple of OUT, or a steering pair that stays in saturation down to 0.30 V, would remove the changeover charge.

Status: fixed by steering pairs that stay in saturation, as the note on the steering pairs out of saturation at the window ends describes. In the pump testbench the net charge at 0.30 V now rises by 6.0 fC from -13 to +8 ps at tt and by 5.1 fC from -17 to +7 ps at slow (schematic, no mismatch). At slow the slope at 0.85 V is still the lowest in the window, about 3.5 fC over the same step.
