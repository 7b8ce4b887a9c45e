# Temperature ramp: the held band runs out of tuning range at fast

At the fast corner the cold start locks at −40 °C on band 2 at N = 30 and band 5 at N = 31, with PTRIM 6, and the ramp toward 125 °C then loses lock at both ratios. VTUNE rises from 0.54 and 0.61 V, leaves the tuning window at 0.85 V near 0 to 15 °C, reaches the rail, and LOCK falls at about 34 °C (N = 31) and 47 °C (N = 30). The loss-of-lock rule then starts a new calibration, which does not lock again before the run ends (model bench, fast, schematic).

The loaded VCO at fast falls by 280 ppm/°C at VMID (runs at −40 and 125 °C, band 5), which is 4.6% or about 570 MHz over the range. That is more than one band covers across the window, so a band picked at one end of the range and held cannot reach the other end. The model holds each measured curve flat beyond 0.85 V, so past the window the loop has no gain at all. At tt the VCO falls by 118 ppm/°C and at slow by 35 ppm/°C, and the ramp keeps lock at both ratios there.

No fix has been made. The VCO's drift or the window must change, or the band must be searched again when the die temperature has moved, as the prescaler's held-trim note asks for the ring.
