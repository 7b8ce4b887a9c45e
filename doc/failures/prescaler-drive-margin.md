# Drive margin lost by the held divide-by-3 at 12.7 GHz

The prescaler bench runs the swallow pattern at the corner's code and temperature, and divide-by-3 with each end's code held at the other end, at 11.7, 12.0, 12.4 and 12.7 GHz with the tank driven at 0.8 of the VCO's swing at that temperature. At tt and slow, divide-by-3 with the code picked at −40 °C and held at 125 °C does not lock at 12.7 GHz, so `drive_margin_ok` is 0. At full swing the same case locks to 12.7 GHz and not at 13.0 GHz, so its upper edge lies within the 0.3 GHz above the band's top, and the fifth of the drive that the margin takes away moves it below 12.7 GHz. At slow the swallow pattern at 0.8 of the swing also does not lock at 11.7 GHz, while it locks at every point from 11.7 to 12.7 GHz at full swing. At fast every case locks. The swallow pattern's loss at the low end is the one described in the note on the swallow pattern lost at the low end with 0.8 of the VCO's swing.

| corner | held code at 125 °C | swing at 125 °C, V a side | cases not locked at 0.8 of the swing |
|---|---|---|---|
| tt | 9 | 0.293 | held divide-by-3 at 12.7 GHz |
| slow | 5 | 0.263 | held divide-by-3 at 12.7 GHz, swallow pattern at 11.7 GHz |
| fast | 12 | 0.325 | none |

The ring's drift at a held code is now small (4.9, −131 and 103 ppm/°C at tt, slow and fast), so the held codes equal or neighbour the corner's own and the loss comes from the width of divide-by-3's lock at 125 °C, not from the drift. No fix was made here, since the ring's trim, tail bias and injection belong to other tasks. The figures come from the prescaler bench on the schematic (`signoff sim`, the bench's netlist extended by the VCO's blocks), with the ring of this revision, the tt run on a later edit of it than the slow and fast runs.

## Fix

The divide-by-2 injection now sets a current almost in phase with the input and the injection into the loads of b and d is stronger (see the note "Swallow pattern and held divide-by-3 lost with 0.8 of the VCO's swing"). With it the prescaler bench prints `drive_margin_ok` = 1 at tt, slow and fast on the schematic (development runs of commit 3099892, and the clean-clone CI run given in the README).
