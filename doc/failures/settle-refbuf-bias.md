# Settling run: refbuf self-bias drifting after start

With the reference applied from zero time, the REF period was 2493.6 ps in the first cycle and recovered towards 2500 ps over about 30 ns. REF moved by about 17 ps in that time, which the loop saw as a phase disturbance on top of the requested starting error, and the error grew for the first three cycles instead of falling.

The operating point puts refbuf's input at its own trip point, while the running buffer biases it at the average of its first inverter's output, which depends on the duty cycle. The input coupling capacitor and the bias resistor take several nanoseconds to move from one to the other.

The run now starts with a warm-up deck of refbuf alone for 32 reference cycles, with the clock input of div4, the REFCK wire and a 15 fF stand-in for the PFD's gates. Its input bias at the last reference minimum (0.2137 V at tt) is set with .ic in the settling deck.

A drift of about 2.2 ps in all remains, with the first REF period 0.75 ps long and the excess falling by a third each cycle. It is not caused by the stand-in load, because the settled bias is the same to 0.1 µV with 5 fF or 15 fF. The same 1 mV rise of the bias in the first cycle appears in the warm-up deck itself when it starts from the settled value, so it comes from internal nodes of the kit's rppd and cap_cmim models, which .ic cannot reach. The remaining drift is well inside the 5 ps lock window and has died out before the loop's first undershoot.
