# Temperature ramp: the held band cannot follow the VCO's drift

With PTRIM and the band held, the temperature ramp after lock lost lock at tt at both ratios with the single varactor (model bench, tt, schematic). The cold start locked on band 6 at N = 30 and band 9 at N = 31 with PTRIM 4, at VTUNE 0.540 and 0.555 V. The ramp first heats the die from 27 to 125 °C. VTUNE rose, left the measured curve at 0.85 V at 78 °C, ran to the pump's limit at 1.13 V, and LOCK fell at 110 °C. The loaded VCO fell by 205 ppm/°C at VMID, so it moved by about 420 MHz over the range, while one band spans 315 to 331 MHz of the window. No lock point within a band could hold the whole range.

The bench prints the ramp budget of each ratio: the change of the locked band's curve frequency that holds lock at each end of the range, against the band's reach to the window's end on that side. The ramp can hold only where the reach exceeds the need at both ends.

The drift was reduced in the VCO, first by the four-segment varactor (−118 ppm/°C at tt, −280 ppm/°C at fast) and then by the tail cascode that removed the avalanche in the tail. The VCO now drifts by −25.8 to −33.3 ppm/°C, and the reach exceeds the need by at least 66 MHz at every corner and ratio (the table of the note "Temperature ramp: the held band runs out of tuning range at fast"). The ramp holds at tt and slow at both ratios. At fast it still loses lock, because the prescaler's divide-by-3 range with the held PTRIM code falls below the ratios at 125 °C, not because of the band (see the note "Temperature ramp: the held PTRIM code loses divide-by-3 at 125 °C at fast").

A run of the single-varactor N = 31 deck that was allowed to go on showed what the logic does after a loss. LOL was set and a new calibration started at 110 °C, which turned the VCO off for the PTRIM search and locked again 35.8 µs later on band 10 with PTRIM 3. On the way down to −40 °C, VTUNE reached the bottom of the window, LOCK fell again at 24 °C, and the sequencer stopped in FAIL with CAL_FAIL set, because a second loss is taken as a failed calibration. The bench ends a run when LOCK falls during the ramp, so this has not been run again. A loss of lock caused by drift should not end in FAIL, since the present rule leaves the clock unlocked until the host restarts the calibration. That rule is unchanged.
