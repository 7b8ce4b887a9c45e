# Cold start: time reversal in the Icarus shim

A run at N = 31 with 100 ps steps stopped with "Error: time reversal (4.051e-09->4.032367673e-09) in Icarus Shim VPI!". The logic's reset outputs switch the band, trim and preset bridges 4 ns into the run, the analog solver rejects its next step and backs up by 19 ps, and Icarus has already run to the rejected time. The shim then waits until the analog time passes its own, so no logic event is lost and none moves by more than the step that was backed up. Its lock time, codes and lock error were those of the same run at 200 ps steps, which had no reversal.

The message is accepted when the reversal is shorter than the largest time step of the run (200 ps), which is far below the 10 ns of CLK100 and the 2.5 ns of FBCK. A longer reversal, or any other error line, still fails the run.
