# Cold start: a run paused on its stop condition read as failed

The cold-start deck ends itself with `stop when` once the temperature ramp is over, because the time of lock is not known when the deck is written. ngspice reports that pause as "run simulation interrupted", which the bench runner takes for a failed run, so the first run at N = 30 was thrown away after it had locked and finished its ramp. The `linearize` that writes the slow waveform also pads it with zeros from the pause to the stop time of `.tran`, which read as VTUNE at 0 V.

A run now passes only when the interruption comes with ngspice's "condition met: stop" line and every other fault line is a short time reversal of the Icarus shim (see the note on that). The deck prints the time of its last point, and the slow waveform is cut there.
