# Static phase error grows with the loop filter on OUT

With a 9.6 pF capacitor on OUT the pump bench finds the zero-charge offset at +11, -5 and -20 ps for VTUNE of 0.30, 0.575 and 0.85 V (tt, schematic, no mismatch). With ip/lf.spice in its place the same pump gives -12, -37 and about -56 ps. The filter's C2 is 0.19 pF, so any imbalance during the first picoseconds of a pulse moves OUT by tens of millivolts. The switched nodes between the sources and the cascodes (pa, na) then float by 0.2 to 0.5 V between pulses, and the dump node sits 30 to 60 mV below the mean of OUT because the dump buffer cannot absorb the charge that the overlapping commands send to it. Both effects depend on OUT during the pulse, so the error changes sign and size across the window.

The down switch also opened about 15 ps before the up switch at the end of a pulse. With the NMOS of its driver (xncx) cut to w=1u, the bench gives +29, 0 and -25 ps with the loop filter and +45, +24 and +7 ps with the capacitor (tt, schematic, no mismatch, the capacitor case with PRESET released at 2 ns). The version in ip/ keeps the weaker driver, because the loop filter is what the loop sees. The spread of about 54 ps across the window stays, so no single timing trim brings every point inside 20 ps.

This is not fixed. The candidates are a dump buffer with more current and a smaller overlap between the OUT and dump commands, a reference branch that copies the switch, and a C2 that counts the pump's own output capacitance (the drains of two 60-finger cascodes, the preset switch and both amplifier inputs), which was not extracted. Before the trim, the search at 0.85 V bracketed the zero only between -211 and -44 ps, because the up path runs out of headroom when OUT ramps above the window during the search.

The switches have since moved to the cascode drains, as the note on the floating cascode source describes.
