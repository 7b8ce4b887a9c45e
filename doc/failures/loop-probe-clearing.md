# Loop bench probe cleared against FBCK's level

In a clean-clone CI run at tt the loop bench stopped with "the transistor loop never gave a count of N". The first probe clears both PFD flip-flops as if FBCK started low, but with the present counters FBCK starts high. The feedback flip-flop then set at the first time step, DN stayed asserted until the first REF edge, and VTUNE fell from 0.55 V to about 0.1 V within 6 ns, so the single count in the probe was 32. The bench already repeated a probe with the clearing that matches FBCK's level, but only after a probe that found a count of 31, so the wrong clearing ended the run.

A probe that finds no count of 31 is now repeated with the right clearing when its clearing was wrong. The second probe of the same CI run, with the right clearing, still held only one count, 32, over the first frame after the start. Each probe now runs over three FB edges, so that a count from the second frame is there to be found.
