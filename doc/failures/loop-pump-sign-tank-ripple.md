# Loop bench: the pump's sign read through the tank's ripple on VTUNE

The loop bench judges the pump's sign from a straight-line fit of the filter's charge per counted cycle against that cycle's error, with a correlation of at least 0.5. The charge was read at one instant, half a reference period before each REF edge. The tank's swing couples onto VTUNE through the varactors, about ±30 mV at the tank's rate at slow, so each sample carried a few femtocoulombs of ripple at a phase that changes from cycle to cycle. In the clean-clone CI run of commit e42a9af (prescaler as its wired schematic) the first counted cycle at slow read −0.06 fC against 10.3 fC in the next at a similar error, the correlation was 0.456 and `lock_corners` failed at slow, although every cycle counted 31 and the error followed the phase step.

## Fix

Each filter voltage is read as its mean over 0.4 ns (about five tank cycles) centred on the same instant, which is still far from the pump's pulses. On the waveforms of that run the correlation becomes 0.816 with every cycle kept (0.862 with a 0.33 ns window, 0.435 with 1 ns, which reaches the pulses). The threshold of 0.5 and the dead-pump check are unchanged.
