# Short pump testbench started out of lock

The first short pump testbench (a few reference cycles with the filter precharged to VTUNE) read charges that drifted by several femtocoulombs a cycle. Three causes were found. The reference buffer's self-bias has a time constant of about 12 ns, and with a sine starting at its minimum its edges moved by 40 ps over the first five cycles. The operating point left the buffer's chain balanced with REF at 1.17 V while the PFD's initial conditions assumed REF low, so UP was set 0.3 ns into the run and pulled about 200 fC into the filter. That kick then left the replica loop and the dump buffer settling for tens of nanoseconds.

The testbench now drives the buffer with a square wave from 50 Ω that starts at its mean, so the coupling capacitor begins charged to its running value and the edges move by less than 1 ps a cycle. The last stage's input is held low at the operating point and the reference flip-flop starts in its cleared state for a high clock. A first short run aligns FB with REF at the PFD at each corner, since the two paths differ by up to 25 ps. The charge is taken over the second cycle at each offset. With the pump of the note on the floating cascode source, the two cycles at one offset agree within 0.4 fC.
