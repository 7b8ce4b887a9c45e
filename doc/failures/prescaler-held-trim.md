# Divide-by-3 lost with PTRIM held from −40 °C at the slow corner

At the slow process the sequencer's rule picks PTRIM 3 with the die at −40 °C and PTRIM 1 at 125 °C. Held at 125 °C, code 3 runs the ring free at 5.16 GHz, so twice its divide-by-2 frequency is 10.3 GHz, 15% below the 12.2 GHz target. Static divide-by-2 still locks over the whole grid (11.1 to 13.3 GHz), but static divide-by-3 locks only from 11.1 to 12.2 GHz and not at 12.7 GHz. At a fixed code the ring's free-running frequency falls by about 19% from −40 °C to 125 °C (6.37 GHz against 5.16 GHz at code 3), about two code steps, and the divide-by-3 injection does not pull the ring that far. With 28 fF of divide-by-3 injection into f instead of 19 fF the held code locked divide-by-3 at no grid point. At the fast process the code picked at 125 °C (5) and held at −40 °C locks both static cases over the whole grid.

This is the second review's case S1. It needs either a trim that follows temperature or a new PTRIM search when the die temperature has moved, and neither was made. The figures come from the prescaler bench on the schematic, with the code picked by free-running runs of the ring at −40 °C and the static runs at the slow corner's own 125 °C.

The held code at the slow corner does not lock divide-by-3 in a designed way even at 12.2 GHz. The 10 ns runs at 12.2 GHz spend 10 to 20 input periods in divide-by-4, which the divide-by-2 injection into the tails of b and d can hold when the ring is slow, before they settle in divide-by-3, and at 12.7 GHz they stay in divide-by-4. Small changes of the ring decide the outcome at 12.2 GHz. With the output buffer moved from b to a (prescaler-swallow-excursion.md) and the delay capacitors unchanged, the ring ran 1.6% slower and the held code stayed in divide-by-4 at 12.2 GHz, while 11.7 GHz still locked. Trimming a's delay capacitor from 8 fF to 6 fF restored the ring's speed and the edge at 12.2 GHz, and so did a's capacitor at 6 fF with 1 fF or no capacitor on e and f. None of them locked at 12.7 GHz. The ring's drift does not come from the load switches, as code 7, which has every segment off, drifts 18.5% from −40 °C to 125 °C against 23.6% at code 0 (prescaler bench, slow, schematic).
