# Bench transients stopped with wide tail devices

The bias start-up bench first loaded VBN with one npn13G2 of Nx=59 over a w=59u rppd, and the ripple bench used a pair and a tail of Nx=20. Both transients stopped in the first picoseconds or near the end of the supply ramp with "timestep too small", naming the wide device. The same netlists with six Nx=10 devices as the load, and a pair and tail of Nx=10, run at every corner. A single Nx=20 device over rppd with a sine on its base also ran, so Nx alone is not the cause, and the cause was not found. Tails wider than ten units are split into devices of Nx=10 or fewer.
