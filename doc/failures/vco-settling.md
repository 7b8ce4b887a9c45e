# VCO frequency drifted for several nanoseconds after start

With 10 kOhm varactor bias resistors and a 600 fF filter on the tail base, band 15 drifted by 30 MHz (a quarter of a band step) between 1 and 5 ns after the start kick. The varactor's coupled node first jumps below VBVAR when the swing builds, because its capacitance is nonlinear, and then relaxes through the bias resistor with a time constant near 3 ns. The tail base relaxed in a similar way. The bias resistors were cut to about 2 kOhm and the base filter to 150 fF, which left a drift of about 5 MHz after 1 ns, and the bench measures from 1.0 to 2.1 ns. The lower resistors cost a few percent of tank Q.

A start kick of 150 mV on each tank node stopped ngspice with a time step too small in the core HBT. The bench kicks each node by 50 mV.

The bench has changed since. It now kicks the tank with a current pulse and reads a pair of cycles after 0.5 ns in a 0.78 ns run, with every point's operating point held from one solved point a corner (vco-bench-run-time.md).
