# VCO gain fell by a factor of four across the tuning window

With one PMOS varactor on VBVAR at 1.0 V, the local Kvco of band 0 at tt fell from about 750 MHz/V at VTUNE 0.30 V to about 170 MHz/V at 0.85 V, and band 8 from about 800 to 300 MHz/V (vco bench, schematic). The pump is trimmed to the gain at the preset point, so a loop that drifts across the window after calibration would see its crossover move between about 4 and 10 MHz.

The coupled node swings about 0.3 V peak around its bias, and the effective capacitance of the varactor is its small-signal C-V curve averaged over that swing. Its step is therefore about 0.6 V wide, which is close to the whole window, and with the bias at 1.0 V the step was centred near VTUNE 0.4 V. Moving the single device to the centre of the window would still leave a slope ratio of about 2.5 between the middle and the ends.

The varactor was split into four AC-coupled segments of sg13_hv_pmos whose coupled nodes sit on taps at 1/2, 2/3, 5/6 and 1 times VBVAR. VBVAR was raised to about 1.5 V, so the taps are 0.25 V apart and the four steps spread over the window. The fixed tank capacitor went from 11.5 to 11.2 um a side to restore the range. In a development run with ideal tap sources and estimated loads, band 8 had a ratio of 1.17 between its largest and smallest 50 mV secant slope over 0.30 to 0.85 V, against 3.5 for the single device. Three segments 0.25 V apart gave 1.41 to 1.60, and four segments 0.2 V apart gave 1.31 to 1.46.

With segments of 10, 8, 8 and 10 um a side the vco bench gave a worst slope ratio of 1.27 at tt and 1.35 at slow over the bands that serve the output range, but bands 7 and 11 spanned only 1.96 and 2.00 steps at slow, and every band's slope was lowest at 0.85 V. The outer segments were raised to 11 and 13 um a side. With those sizes the vco bench gives a worst ratio of 1.14 at tt, 1.27 at slow and 1.18 at fast, and every band spans at least 2.11 steps at every corner (schematic).

The segmented varactor was backed out once, because the whole transistor deck of the loop bench found no operating point at tt with it, although the analog core alone (bias, pump, filter, VCO and coil) converged at every corner. Lock at typical is a row that was met, so the single varactor stood in until the deck started with the segments. The loop bench now seeds a failed operating point with the same deck solved without self-heating, and from that seed the segmented deck converges at tt (Loop deck start at the corners). The segments are back in `ip/vco.spice` and VBVAR comes from the replica in `ip/bias.spice` again. The vco bench at tt (`signoff sim`, schematic, loaded by the prescaler and driver as transistors) gives a worst ratio of 1.139 over the serving bands 5 to 11, a least span of 2.325 steps (band 7), a range of 11.103 to 13.379 GHz and an overlap of 135.8% of a step, in 596 CPU seconds.
