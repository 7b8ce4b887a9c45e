# Loop run stopped at its own end time

In a loop bench run at tt (ramped start, schematic) the transistor transient wrote every point up to its stop time of 96.786 ns and then failed with "Timestep too small" (timestep 2e-24 s at the VCO pair xq2), so ngspice exited with 1 and the bench stopped with no figure.

## Cause

The run advanced in steps of the 1.6 ps maximum, and its time grid landed on the stop time to within rounding. ngspice then tried the sliver of a step that was left, could not converge in it, and cut the step until it gave up. The waveform before the stop was complete, with eleven counts of 31 and the filter moving with the sign of the error.

## Fix

Every transient of the loop bench now runs half a maximum step past its planned end (`transient` in the bench), so the last step is never a sliver. The waveform up to the planned end is unchanged. In the clean-clone CI run that followed, the transistor runs at tt, slow and fast ended normally.

## Again at fast

A development run of the loop bench at fast with the 75 ns start failed the same way in its held probe, exactly at the new end time (83.0008 ns, timestep 2e-24 s at the VCO pair xq1), so the half step did not remove the failure. The transistor runs of the loop bench now accept a run whose only time-step failures lie at or after the planned end and whose waveform reaches it (`run_to` in the bench, with its tests in `tests/test_loop_end.py`). A failure before the planned end, or a waveform that stops short of it, still stops the bench.
