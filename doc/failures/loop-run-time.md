# Loop run time

The whole PLL as transistors simulates at about 3 ns of circuit time per CPU minute at tt with the 1.6 ps step limit, so the 300 ns closed-loop run takes about 100 CPU minutes a corner, beyond the 30 minutes that CI allows a corner. The loop bench therefore uses the two runs that the specification allows in its place: the settling run (`model/settle.py`), in which refbuf, pfd, cp, lf and bias are transistors and the oscillator with its divider chain is a behavioural module fitted to the VCO runs of the same corner, and ten reference cycles with every block as transistors, started near lock. The full 300 ns run is kept as `make loop-full`.
