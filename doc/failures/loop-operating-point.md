# Loop deck operating point

The first closed-loop deck with all twelve blocks stopped before its first time point. Gmin and source stepping both failed, and every node read NaN. Each block alone, and most pairs of blocks, found their operating point, so no single block was at fault. The default sparse solver lost its pivots on the full matrix. With KLU and a 100 MΩ shunt on every node (`klu rshunt=1e8 gmin=1e-10 itl1=1000 srcsteps=100`) the operating point converges. Later revisions of the blocks moved the deck back and forth across the edge of convergence, so the loop bench now retries a failed operating point with two further option sets before it gives up.

The tank was at first kicked by `.ic` on its two nodes, which the coil shorts at DC. That forced a large current through the coil in the operating point and gave NaN in the HBT self-heating. The kick is now an `.ic` on the varactor's AC-coupled nodes, which have no DC path through the coil.
