# VCO held points with KLU

With the extracted prescaler in the VCO's deck, a held point took about four times as long as with the schematic on ngspice's default solver (40.7 against 10.5 CPU s for three points of band 3 at tt), and the vco bench took 1209 CPU s at tt. KLU brought the three points to 12.1 s with the same frequencies to 1 Hz, once the three nodes between two rppd (xvco.s1, xvco.s2 and xdrv.cm), which KLU cannot hold because they have no diagonal entry of their own, were left free.

On the wired schematic that the loop's benches simulate, more held nodes have no diagonal entry (inside the prescaler's bias cell), so every held deck failed its first run and fell back to the seeded attempts. In the clean-clone CI run of commit e42a9af the vco bench took 458 to 461 CPU s against its 240 and the prescaler bench 869 and 975 at slow and fast against 600.

## Fix

The held points are back on the default solver, on which three points of band 3 take 12.7 s with the wired schematic against 12.5 s with the schematic of commit e63d3ce on the same machine. KLU stays in the ring decks, where it holds only the ring's starting node. Until the held set is made fit for KLU, the extracted block stays out of the VCO's decks (pending `prescaler_extracted_in_loop`).
