# VCO decks without an operating point once the prescaler had its own tail bias

The VCO's decks carry the prescaler as a load, with its supplies ramped from zero. After the prescaler took its own tail bias cell, the first clean-clone CI run of commit 5fc185b showed two failures. At fast the vco bench's held deck, which holds the VCO's and bias block's nodes at one operating point by `.ic`, failed with a timestep too small at the VCO's xq1 in every band, so each band ran a second deck and the bench took 989 CPU s against its 240. At slow the model bench's VCO run at −40 °C, which tried only the unseeded option sets, found no operating point, so the model bench stopped and its rows had no value at slow. Both failures came from the schematic.

The held deck converged again once the prescaler's bias nodes were also held at zero, where the prescaler's supplies start (a run of the CI deck by hand at fast, band 5). The bias cell's nodes are now among the held nodes of benches/oscillator.py, taken from the same operating point as the others, and the model bench's far-temperature VCO run uses the vco bench's own sweep with its seeded option sets too. In the clean-clone CI of 7909b01 the vco bench took 183 CPU s at fast and the model bench ran at every corner, and the second CI of 257707f gave the same figures.

Still open: the unheld decks at −40 °C depend on the retry sets, and at the ff_wcs crossing the prescaler bench's swing run at −40 °C found no operating point in any set (pending case_crossing_prescaler_ff_wcs).
