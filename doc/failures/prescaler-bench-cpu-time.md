# Prescaler bench over its CPU budget

The prescaler bench took 2360, 829 and 1077 CPU seconds at tt, slow and fast in the last CI run, against 900 s at tt (with the ISF comparison) and 600 s at slow and fast. The bench of the last commit took 976, 300 and 396 s on this machine (`signoff sim signoff/clockgen.toml prescaler --corner C`, schematic, two decks at once, with four to six decks of other benches running beside it). CI runs every bench side by side on the same cores, so each deck needs about 2.4 to 2.8 times more CPU time there, as the model bench's note also found.

Each deck's CPU time was read as the time between the writing of the deck and of its log, and single decks were run again by hand with their CPU time measured. Loading the kit takes 0.1 s, and about three quarters of a transient is spent evaluating the devices, at three to four Newton iterations a time step. The old bench spent its time as follows.

| decks of the old bench | tt | slow | fast |
|---|---|---|---|
| free-running ring, 4 ns (9 or 17 decks) | 16 | 31 | 33 |
| static grid, 10 ns (14 or 26 to 28 decks) | 62 | 110 | 150 |
| swallow pattern, 6 frames (11 decks) | 170 | 158 | 212 |
| edge bisection, 10 ns (34 decks) | 143 | | |
| ISF, divide-by-2 (probe, injection, 4 kicked runs) | 168 | | |
| ISF, divide-by-3 (probe, injection, 5 kicked runs) | 217 | | |
| ISF, divide-by-3 probe, failed first attempt | about 180 | | |

Two changes were made. The swallow runs are 4 frames long, with one frame left to settle and three judged, where they were 6 frames with two left to settle. The old 6-frame runs at all three corners were cut after 4 frames and judged again, and every point kept its lock verdict, with margins within 0.3 ps (0.1 ps at every locked point). The same runs showed that the swallow pattern settles within 0.5 to 0.6 of a frame at slow, so one frame leaves room. The ISF probe deck now stops at its first failed operating point (see the note on the ISF probe's failed first attempt). The pools of ngspice runs are sized by `spice.jobs()`.

| corner | CPU s before | CPU s after | wall before | wall after |
|---|---|---|---|---|
| tt | 976 | 713 (ISF comparison 530) | 10:40 | 6:53 |
| slow | 300 | 239 | 5:00 | 2:01 |
| fast | 396 | 316 | 6:37 | 2:44 |

The runs before had two decks at once at tt and one at slow and fast, and the runs after two at every corner. Every printed figure of the new bench equals that of the old one except three swallow margins, which moved by 0.1 ps at 12.0 and 12.4 GHz at tt and by 0.3 ps at 11.8 GHz at slow (a point that does not lock). At 2.4 to 2.8 times these figures the bench is still over its budget in CI at every corner, and at tt by about twice.

The following were tried on the saved runs and not taken.

| tried | result |
|---|---|
| static runs cut to 8 ns, judged from 4 ns | grid verdicts kept at all three corners, one of the 34 edge decks at tt changed |
| static runs cut to 6 ns or 7.5 ns | held divide-by-2 at 13.0 and 13.3 GHz and held divide-by-3 at 12.2 GHz at slow lost lock, because they pull in only after 3 to 4 ns |
| swallow runs of 3.5 frames with half a frame to settle | 10 of 11 points at slow lost lock |
| 10 to 16 kicks in place of 20, same Fourier order or the reduced one | predicted edges moved by 0.05 to 0.6 GHz |
| ISF without the divide-by-3 loads at divide-by-2 or without the tails at divide-by-3 | predicted edges moved by 55 to 59 MHz |
| KLU in place of the sparse solver | swallow decks 10 % faster and static decks 0 to 3 %, with the same verdicts on nine decks near the edges |

The 20 kicks at 200 steps a cycle in nine runs (about 330 s) and the 34 edge decks (about 140 s) are now most of the bench at tt. At slow and fast the static grid and the swallow runs take about 40 % each.
