# Filter deck without an operating point at fast

The deck that measures the filter's transimpedance and noise (lf with the pump on VCP, the VCO's VTUNE input and the bias block) found no operating point at the fast corner. ngspice went through gmin and source stepping for about 70 s at each VTUNE and then stopped with trouble in the bandgap's xq1, while the same deck converged at tt. The pump with the bias block alone converged, and so did variants without the pump or without the VCO, so the failure came from the default solver's pivoting on the whole deck rather than from one block.

KLU finds the operating point of the whole deck at once, but KLU breaks `.noise`. The bench now finds every operating point with KLU first (`wrnodev`), and runs each ac and noise analysis with the default solver from that point as a `.nodeset`, one deck a VTUNE. Run at the fast corner outside signoff, the seeded runs of five VTUNE points and the pump took 14 CPU seconds, and the bench then completed at fast in signoff sim.
