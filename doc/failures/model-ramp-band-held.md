# Temperature ramp: the held band cannot follow the VCO's drift

With PTRIM and the band held, the temperature ramp after lock lost lock at tt at both ratios with the single varactor (model bench, tt, schematic). The cold start locked on band 6 at N = 30 and band 9 at N = 31 with PTRIM 4, at VTUNE 0.540 and 0.555 V. The ramp first heats the die from 27 to 125 °C. VTUNE rose, left the measured curve at 0.85 V at 78 °C, ran to the pump's limit at 1.13 V, and LOCK fell at 110 °C.

The model is not the cause. The loaded VCO fell by 205 ppm/°C at VMID (runs at 27 and 125 °C, band 9), and by 159 and 195 ppm/°C at 0.30 and 0.85 V in runs made outside the bench, so the drift is mostly not the varactor's. The prescaler held to the hot end, because divide-by-3 locks statically at 13.9 GHz at PTRIM 4, which the ring's drift of −1099 ppm/°C moves to 12.40 GHz at 125 °C. The lock detector dropped LOCK 1.6 µs after VTUNE left the window, which is the time that the accumulated count needs at the ramp's 20 °C/µs.

The bench now prints the ramp budget of each ratio: the change of the locked band's curve frequency that holds lock at each end of the range, against the band's reach to the window's end on that side. The ramp holds only where the reach exceeds the need at both ends.

| run | VCO drift | ratio | need at 125 °C | reach up | need at −40 °C | reach down | ramp |
|---|---|---|---|---|---|---|---|
| tt, single varactor | −205 ppm/°C | 30 | +246 MHz | +129 MHz | −163 MHz | −187 MHz | lost at 110 °C |
| | | 31 | +254 MHz | +131 MHz | −168 MHz | −200 MHz | lost at 110 °C |
| tt, four-segment varactor | −118 ppm/°C | 30 | +140 MHz | +213 MHz | −94 MHz | −127 MHz | held |
| | | 31 | +145 MHz | +239 MHz | −97 MHz | −126 MHz | held |
| slow, four-segment varactor | −32 ppm/°C | 30 | | | −64 MHz | −131 MHz | held |
| | | 31 | | | −66 MHz | −246 MHz | held |
| fast, four-segment varactor | −280 ppm/°C | 30 | +580 MHz | +203 MHz | | | lost at 47 °C |
| | | 31 | +600 MHz | +163 MHz | | | lost at 34 °C |

With the single varactor at tt the VCO moves by about 420 MHz over the range, while one band spans 315 to 331 MHz of the window, so no lock point within a band can hold the whole range. Every figure comes from the model bench on the schematic blocks, at tt and slow in signoff sim and at fast from the bench's script with the fast corner's header. The fast run used the previous prescaler netlist, because the one under change did not lock divide-by-3 at 12.7 GHz at PTRIM 6.

A run of the single-varactor N = 31 deck that was allowed to go on showed what the logic does next. The loss of lock set LOL and started a new calibration at 110 °C, which turned the VCO off for the PTRIM search and locked again 35.8 µs later on band 10 with PTRIM 3. On the way down to −40 °C, VTUNE reached the bottom of the window, LOCK fell again at 24 °C, and the sequencer stopped in FAIL with CAL_FAIL set, because a second loss is taken as a failed calibration. The bench now ends a run when LOCK falls during the ramp.

No fix has been made in the model. The design must change in one of these ways:

- The VCO's drift over the range must fit within one band's window from any lock point that the band search can leave. With the four-segment varactor the drift fits at tt and slow, but at tt the margin at −40 °C is only 29 to 33 MHz, less than half a band step, and at fast the need is three to four times the reach.
- The logic must re-centre while locked. Two comparators on VTUNE (for example at 0.35 and 0.80 V) would let the sequencer step the band by one towards the drift, settle and detect again, without counting the step as a loss and with a status bit that the user can read.

Either way, a loss of lock caused by drift should not end in FAIL, since the present rule leaves the clock unlocked until the host restarts the calibration.
