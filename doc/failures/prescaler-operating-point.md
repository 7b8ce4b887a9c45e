# Prescaler operating point did not converge

The first netlist had no DC solution: ngspice ended gmin and source stepping with NaN node voltages and the message that the temperature limiting function received NaN. Two parts of the trim caused it. The tail segments were switched off by an sg13_lv_nmos in series with the emitter resistor, which left the emitter of a self-heating npn13G2 floating when the bit was high. The 1.2 V to 3.3 V shift for the load switch gates was a cross-coupled latch, which gave the operating point two solutions. The segment transistors are now switched at the base, by an lv PMOS pass device from VBN and an lv NMOS to VSS, one pair for each bit shared by every stage. The latch was replaced by a ratioed hv stage with a weak PMOS load and an hv inverter. The operating point then converged at all eight codes at typical without nodesets. It still failed once at the fast corner (code 2, in the follower copy of the bench), so the bench ramps its supplies from zero and starts the transient without an operating point.
