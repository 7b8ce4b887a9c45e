# Model bench over its CPU budget

The model bench took 610, 570 and 837 CPU seconds at tt, slow and fast in the last CI run, against 480 s a corner. The bench of commit f83d1af took 227, 210 and 361 s on the development machine, with other engineers' runs beside it (`signoff sim signoff/clockgen.toml model --corner C` with `CLOCKGEN_JOBS=2`, schematic). CI runs every bench side by side on all cores, which probably explains why the same work takes about 2.5 times the CPU seconds there.

The VCO's tuning-curve decks were the largest share at every corner. Each point of the loaded VCO deck costs about 3.3 CPU s, of which about 0.75 s is the operating point. The bench needs 39, 38 and 43 points at tt, slow and fast: the five window points of every serving band, the walk's points on the first band outside the range on each side, and VMID of the bands that the band search counts. At fast the unseeded operating point failed at every point and band after about 2.3 CPU s, so every point was run twice.

| run at fast (before) | decks | CPU s |
|---|---|---|
| VCO tuning points, unseeded attempt that failed | 20 | 101 |
| VCO tuning points, seeded attempt and its seed | 40 | 151 |
| prescaler divide-by-3 static checks | 9 | 46 |
| cold start, N = 30 and 31 | 2 | 23 |
| ring free-running runs | 5 | 11 |
| other decks | 24 | 30 |

The CPU seconds of each deck were read as the time between the writing of the deck and of its log, with two decks running at once on a machine with free cores.

Each deck now starts from whichever of the unseeded and seeded attempts last completed a point at the corner, and then falls back to the other one and to the option sets in their usual order. A seeded attempt can fail too (band 8 at VMID at tt, in a run outside the bench), and it then goes through gmin and source stepping and costs more than an unseeded one, so the bench goes back to the unseeded attempt first after such a deck. The two attempts differ only in a nodeset. At fast the old bench also took every point from the seeded attempt, and at tt and slow the unseeded attempt never fails, so the frequencies are the same as before. The filter points, the pump codes, the PFD pulse and the PTRIM search run side by side up to `spice.jobs()` processes.

| corner | CPU s before | CPU s after | wall before | wall after |
|---|---|---|---|---|
| tt | 227 | 236 | 2:26 | 2:38 |
| slow | 210 | 214 | 2:27 | 2:24 |
| fast | 361 | 241 | 4:06 | 2:38 |

An earlier set of runs, whose code differed only in when the bench goes back to the unseeded attempt, took 238, 203 and 243 CPU s, so the figures spread by about 5% with the machine's load.

Every printed figure of the old and new bench other than the CPU seconds is equal at slow and fast. At tt only the noise figures moved, because the ISF run now takes 200 steps a cycle (see the note on the ISF's time step), and that run costs 13 CPU s more.

Fewer VTUNE points were tried on the saved runs at tt. Three points (0.30, 0.575 and 0.85 V) moved `pm_deg` from 56.83° to 56.99° and `bw_low_mhz` from 7.914 to 8.177 MHz, so every window point is still measured. A nodeset from the full deck's own operating point at the next VTUNE made that operating point fail at tt, so operating points are not shared between points.
