# Operating point at the slow corner

At the slow corner (ss, 125 °C, wcs HBT and resistors) the counters bench failed before the transient with "timestep too small", first in the diode-connected unit tail that set VBN from an ideal 0.5 mA source, then in an HBT of the bench's clock source stage. Each part converged alone, and `.options rshunt` helped only for the smaller deck. The bench now finds VBN in a separate operating-point run of the unit tail, applies it as a DC source, ramps every supply and DC level from zero over 1 ns and starts the transient with `uic`, so no operating point of the whole deck is needed. The counters start from an arbitrary state, so the first three frames are left out of every figure. The blocks themselves were not changed for this, and other decks that hold pcount, scount and cml2cmos may meet the same failure at the slow corner.

With the supply ramp the cml2cmos deck then stopped 20 ps into the run at the slow corner with a cold die, with "timestep too small" in the preamplifier tail and a NaN in the HBT self-heating limiter. Halving its maximum step to 2.5 ps (1000 steps per 400 MHz cycle) let it run at every corner.
