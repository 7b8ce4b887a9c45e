# PFD pulse cut by the end of the run

The reset-pulse run stopped 0.1 ns after the fourth REF and FB edges, and the measurement stopped the bench with "a PFD output pulse never ends" on that last pulse. Only the pulses of the second and third cycles are now measured, and a pulse longer than half a cycle still fails the run.
