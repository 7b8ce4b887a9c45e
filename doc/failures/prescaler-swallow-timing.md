# Swallow pattern counted 32 at the slow corner

With pcount and scount closing the swallow pattern, the output buffer on stage c and PTRIM code 1 at the slow corner gave 32 input cycles in every frame of 15 output cycles at 12.2 GHz, where 31 are expected (a 6-frame run). The extra cycle came at every swallow. The modulus control is retimed by scount on the prescaler output edge, so the tap of the output buffer and the delay through scount set where in the ring's cycle the mux changes loops. With the tap on c the change reached the mux while an edge was passing it, and that edge took the long path twice. Moving the tap to b shifts the change by one stage delay, and 6-frame runs at 12.2 GHz then count 31 at typical (code 4), slow (code 1) and fast (code 6). The same tap on d failed at typical. The margin is small: with the tap on b the slow corner at 12.7 GHz still fails, with a runt output cycle at each swallow. A lasting fix needs the modulus change placed in the quiet part of the ring cycle by design, in scount's retiming or with a phase of the ring other than the output, and was not made. Runs on a finer grid later showed that the select timing is not the main cause, as the note on the swallow pattern lost between the grid points at the slow corner describes.
