# ISF probe's failed first attempt

At tt the divide-by-3 probe deck of the ISF comparison (PTRIM 4) no longer reaches its operating point with the first set of options (`rshunt=1e12 noopiter`). Gmin stepping, source stepping and the transient operating point all fail with NaN in an HBT's self-heating, as described in the note on the ISF probe without an operating point. The second set, with neither option, converges. Every AC point of the probe repeats the operating point, so the failed attempt spent about 12 CPU s on each of its 14 AC points and on the transient, about 180 s in all, before the deck was run again. It happened with the bench of the last commit and with the new one, and the final probe decks of both runs carry no `noopiter`. The divide-by-2 probe and every kicked and injection deck still converge with the first set.

The probe deck now quits with exit code 1 at the first AC point whose node voltage is missing and prints that the AC operating point failed, which the ISF runner takes as an operating-point failure and tries the next set of options. The failed attempt then costs about 12 s. With the change, every ISF deck of the bench at tt wrote a waveform file equal byte for byte to that of the old bench, the probe printed the same node capacitances, and the bench printed the same predicted edges and `isf_error_pct` (29.7 %). The figures come from the prescaler bench on the schematic at tt (`signoff sim`).
