# Swallow runs stopped at their last time step

With the swallow pattern on a 0.1 GHz grid, one run at the slow corner (12.5 GHz) ended with "timestep too small" in an HBT of the output buffer at exactly the stop time, after every sample had been written, and another at typical wrote its stop time twice, which the lock check rejects as a time that does not increase. The stop time of each run was a whole number of frames and fell a few femtoseconds past a whole number of the written 4-digit step, so ngspice had to take a last step of almost nothing. The bench now rounds the step to the value that it writes, places the stop half a step past a whole number of steps, and drops a sample that repeats the previous time point. A time that goes backwards still fails the check.
