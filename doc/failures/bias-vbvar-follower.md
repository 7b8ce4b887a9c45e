# VBVAR follower had no operating point at fast and cold

The first replica for VBVAR stacked an npn13G2 diode, a diode-connected sg13_hv_pmos and an rppd under a one-unit mirror, and drove VBVAR from an npn13G2 follower whose Vbe cancelled the diode's. With the VCO's tap string as its load, the operating point of the bias bench failed at fast and at tt, -40 C. It converged after small changes of the collector resistor, so the failure was numerical, but it was not robust. The drop across the rppd also rose with temperature and cancelled most of the diode's slope, so VBVAR moved by only -0.22 mV/K against about -1.3 mV/K that the taps need.

The follower was removed. VBVAR is now the top of two diode-connected sg13_hv_pmos copies of the varactor device (32 um, 0.5 um) fed by two mirror units, and the VCO's 60 kohm tap string takes half of that current. The bias bench converges at all seven of its corners. VBVAR is 1.49 V at tt with the string as its load, 1.59 V at tt, -40 C and 1.32 V at tt, 125 C, 1.41 V at slow and 1.49 V at fast (benches/bias_dc.py, schematic), so the slope is -1.4 to -1.8 mV/K. The other outputs keep their values (VMID 0.575 V, VBN 1.093 V at tt), and VBN settles 53 ns after a 10 ns supply ramp at tt, 42 ns at slow and 41 ns at fast. The bias that holds the varactor's C-V midpoint at one VTUNE falls by about 1.0 mV/K (small-signal run of one device at tt, -40 to 125 C), so the taps, at 1/2 to 1 times VBVAR, follow it to within about 0.6 mV/K.
