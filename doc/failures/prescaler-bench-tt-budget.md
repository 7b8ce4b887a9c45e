# Prescaler bench over its CPU budget at tt

The prescaler bench now picks PTRIM at the corner, at −40 °C and at 125 °C, holds each end's code at the other end over the static grid, runs the reduced-drive cases and measures the loaded VCO's swing at each temperature. At tt it took 1194 CPU s against its budget of 900 s, of which the ISF comparison took 678 s. At slow and fast it stays within 600 s. The figures come from the prescaler bench on the schematic (`signoff sim`, two decks at once, the bench's netlist extended by the VCO's blocks).

| corner | CPU s | wall |
|---|---|---|
| tt | 1194 (ISF comparison 678) | 10:58 |
| slow | 548 | 4:40 |
| fast | 454 | 3:50 |

The decks of the tt run took the following, read as the time between the writing of each deck and of its log.

| decks at tt | decks | s |
|---|---|---|
| ISF, divide-by-3 (probe, injection, 5 kicked runs) | 7 | 283 |
| ISF, divide-by-2 (probe, injection, 4 kicked runs) | 7 | 224 |
| edge bisection, 10 ns | 33 | 171 |
| held grids at −40 °C and 125 °C, 10 ns | 27 | 161 |
| swallow pattern, 4 frames | 11 | 127 |
| grid at the corner, 10 ns | 14 | 82 |
| held divide-by-3 at 0.8 of the swing | 8 | 48 |
| swallow pattern at 0.8 of the swing | 4 | 45 |
| free-running ring, 4 ns | 13 | 31 |
| tank swing, the VCO's deck at three temperatures | 9 | 21 |

The ISF comparison alone takes most of the budget at tt, and the rest of the bench needs about 520 s there, about as much as at slow and fast. Where two cases need the same deck it runs once: the PTRIM search's runs give the drift's end points, an end of the temperature range at the corner's own temperature takes the corner's bias, swing, search and grids, and a held code equal to the corner's code at the corner's temperature takes the corner's grid. The search runs four or five codes a temperature, against sixteen for a full sweep. No other deck repeats. The budget at tt is not met, and it needs either more time or the ISF comparison in a bench of its own.
