# Swallow pattern lost between the grid points at the slow corner

With the swallow pattern run on a 0.1 GHz grid from 11.7 to 12.7 GHz (6-frame runs, the first 2 frames not judged), the prescaler with 10 fF and 1 kΩ of divide-by-3 injection into f locked at every point at typical (PTRIM 4), but at the slow corner (PTRIM 1) only at 11.7 and 12.0 to 12.2 GHz. A failed point shows either no swallow at all or a ring cycle of 70 to 80 ps one cycle after the swallow, which the counters count as an extra edge.

The select's place in the ring cycle was not the cause. The modulus control was retimed inside the prescaler by a flip-flop clocked from stage a through emitter followers, with its second latch on the ring's trimmed load and tail. This placed the select 26 to 46 ps after a rises and gave 17 to 24 ps between the select and the nearest edge of d or f at 12.4 GHz, typical, against 12 ps with the select from scount. The swallow failed there with the flip-flop and locked without it, and the flip-flop raised the prescaler to 13.7 mW. Moving the output tap to a, so that scount retimed on a, failed at typical in the same way. Neither change was kept.

The runs point to another cause. While the select is high, two edges of d take the path through e and f. The divide-by-2 injection into the tails of b and d lets those stages switch only in a window once per input period, so a delayed edge either still makes its window or waits a whole input period, and the pattern swallows exactly one input cycle only when one of the two edges waits and the other does not. At typical the two detours through e and f were 50 ps and 33 ps at 12.4 GHz, either side of the 34 ps by which b follows a in steady divide-by-2 lock. At the slow corner both were 30 to 31 ps against 29 ps, so the outcome changed from one grid point to the next.

Three changes of the ring's own timing did not fix this at the slow corner. Without the 2 fF delay capacitors on e and f the swallow locked at 12.4 GHz but not at 11.7 or 12.7 GHz. With 2 kΩ instead of 1 kΩ of divide-by-2 injection none of 11.7, 12.4 and 12.7 GHz locked. PTRIM codes 0 and 2 instead of 1 did not lock at 12.4 GHz.

The divide-by-3 injection into f was then raised, so that the edges of f follow the input more than the delay through e and f. With 19 fF and 540 Ω on each side, the value kept, typical and fast lock at every point and the slow corner from 11.7 to 12.2 GHz, but not from 12.3 to 12.7 GHz, which leaves out the 12.4 GHz operating point. With 28 fF and 380 Ω the slow corner locked from 12.0 to 12.7 GHz, but at the fast corner static divide-by-3 and the swallow pattern locked at no grid point, and 24 fF and 440 Ω, with or without the delay capacitors of e and f, also lost static divide-by-3 at 12.2 GHz at the fast corner. The stronger injection puts small injection-driven crossings on f near the select, so the least select margin became smaller (1.0 ps at typical instead of 11.6 ps). All figures come from the prescaler bench's swallow deck on the schematic, those of the kept value from `signoff sim` at each corner and the others from the same deck run outside signoff.

## Cause

Waveforms of every ring node at the slow corner (12.4 GHz, PTRIM 1) showed that the select's length was the cause. The select was high for a whole output cycle, so two edges of d went round e and f. The first detour took 0.88 input periods from d to a, against 0.23 on the direct path, because the divide-by-3 ripple on f delayed its crossing, and the ring took it as a whole input period: the next edge of d came exactly one period late. The second detour then added another 0.40 periods, which the ring had to drop again. It did so over two to four output cycles of 0.9 to 1.3 input periods, and at 12.4 GHz one of them counted as an extra output edge (29 input cycles a frame). The same runt cycle (3.41, 1.26 and 2.37 input periods after the select) was present at typical at 12.7 GHz and at the slow corner from 11.7 to 12.2 GHz, where it happened not to add an edge. The select also fell 0.07 input periods before the next edge of d, which is the 1.0 to 6 ps margin that the bench printed.

## Fix

The select now lasts half an output cycle. scount cuts its retimed select with a latch on the other clock phase and an AND gate, so MC rises after a rising output edge and falls after the next falling one, and exactly one edge of d takes the path through e and f. The output buffer moved from b to a, which makes both select edges one stage earlier, so that they fall about midway between two edges of d. The cycle with the swallow is then 3.09 input periods, followed by 1.88 and 2.04, and the ring is back on its divide-by-2 lock point two output cycles later. The half-cycle select with the buffer left on b also locked at the slow corner at 12.7 GHz, but its select rose 0.6 ps before an edge of d, and moving the buffer to a alone had failed at typical, as described above, because two edges still went round.

The figures below come from the schematic with estimated wire loads. At the fast corner the prescaler bench was not run on the final netlist. Its swallow deck was run outside signoff on every grid point with a's delay capacitor still at 8 fF, before it was trimmed to 6 fF for the held code (prescaler-held-trim.md).

| corner | PTRIM | swallow pattern, 11.7 to 12.7 GHz | least `swallow_margin_ps` | run |
|---|---|---|---|---|
| tt | 4 | locked at all 11 points | 18.2 (11.7 GHz) | prescaler bench, `signoff sim`, tt |
| slow | 1 | locked at all 11 points | 20.5 (12.7 GHz) | prescaler bench, `signoff sim`, slow |
| fast | 6 | locked at all 11 points | 11.1 (11.7 GHz) | swallow deck outside signoff, a at 8 fF |

In the same runs static divide-by-2 and divide-by-3 at the picked code locked at every point of the grid from 11.1 to 13.3 GHz at tt and slow.
