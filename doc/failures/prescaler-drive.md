# Swallow pattern and held divide-by-3 lost with 0.8 of the VCO's swing

With 38 fF and 1 kΩ into the tails of b and d and 10 fF and 1 kΩ into the loads of b and d, the swallow pattern at the slow corner locked at 11.7 GHz only from 0.9 of the VCO's swing (placeholder 4-bit trim, PTRIM 7, 125 °C) and from 1.0 on the ring with its own tail bias (PTRIM 4). Static divide-by-2 and divide-by-3 at the same code and frequency locked from 0.5 of the swing, so the ring's own lock range was not the limit. Each swallow inserts one cycle of the 6-stage loop. At 11.7 GHz that cycle lasted 2.49 input cycles instead of 3 in a failing run (0.8 of the swing) and 2.73 in a locked run (0.9), so the injection had to pull the ring by about half an input cycle, and at 2.49 it pulled the ring back to its old phase and the frame counted 30 input cycles. On the ring with its own tail bias, divide-by-3 with the code picked at −40 °C and held at 125 °C also needed 0.9 of the swing at tt and 1.0 at slow to lock at 12.7 GHz.

## Phase and size of the injection

The low edge of the swallow pattern moved with the phase of the divide-by-2 injection as well as with its size. The 38 fF let the current lead the input by about 20°. The table gives the swallow lock range at slow, PTRIM 7 of the placeholder ring and 0.8 of the swing, as a share of twice the free-running divide-by-2 frequency. With 5% code steps the sequencer's rule needs about 0.936 to 1.068.

| Injection | Swallow lock range |
|---|---|
| 38 fF and 1 kΩ into the tails, 10 fF and 1 kΩ into b and d (before) | 0.985 to 1.163 |
| 75 fF and 1 kΩ into the tails | 0.966 to 1.154 |
| 75 fF and 2 kΩ into the tails | 0.981 to 1.136 |
| 0.12 pF and 1 kΩ into the tails | 0.956 to 1.132 |
| 10 fF and 540 Ω into b and d | 0.965 to 1.185 |
| 10 fF and 270 Ω into b and d | 0.954 to 1.184 |
| 19 fF and 1 kΩ into b and d | 0.994 to 1.145 |
| 0.22 pF and 1 kΩ into the tails, 10 fF and 540 Ω into b and d (fix) | 0.928 to 1.176 |

A 500 Ω resistor behind the 38 fF (more current with more lead) did not lock the swallow pattern at 11.7 GHz at 0.8 of the swing either.

## Fix

The divide-by-2 capacitors are 12 µm square (0.22 pF, 60 Ω at 12 GHz), so the 1 kΩ sets a current almost in phase with the input, and the resistors into b and d are 540 Ω. The ring, the follower and the injection into f are unchanged.

The fraction of the swing at which each case first locks is given below for the ring with its own tail bias as it stood when the fix went in (the before runs lacked only the 15 fF wire load on its bias line), searched in steps of 0.1 from 0.8. "0.4" means that it locked at the lowest fraction tried. Held means divide-by-3 at the code picked at one end of −40 to 125 °C, run at the other.

| Corner | Case | Worst of 11.7, 12.0, 12.4, 12.7 GHz, before | After |
|---|---|---|---|
| tt | swallow (27 °C) | 0.4 | 0.4 |
| tt | held, picked at −40 °C, run at 125 °C | 0.9 (12.7 GHz) | 0.7 (12.7 GHz) |
| tt | held, picked at 125 °C, run at −40 °C | 0.4 | 0.4 |
| slow | swallow (125 °C) | 1.0 (11.7 GHz) | 0.6 (11.7 GHz) |
| slow | held, picked at −40 °C, run at 125 °C | 1.0 (12.7 GHz) | 0.6 (12.7 GHz) |
| slow | held, picked at 125 °C, run at −40 °C | 0.4 | 0.4 |
| fast | swallow (−40 °C) | 0.4 | 0.4 |
| fast | held, picked at −40 °C, run at 125 °C | 0.8 (12.7 GHz) | 0.6 (12.7 GHz) |
| fast | held, picked at 125 °C, run at −40 °C | 0.4 | 0.4 |

With the full swing, static divide-by-2 and divide-by-3 lock at every point of 11.1, 11.4, 11.7, 12.2, 12.7, 13.0 and 13.3 GHz at the picked code at every corner after the fix (PTRIM 8 at tt, 3 at slow, 11 at fast).

## Load on the VCO

At 12.2 GHz the tank sees, through each follower, 2.99 fF after the fix against 2.98 fF before at tt, so the tuning range is not moved. The follower's negative input conductance grows from 56 to 63 µS at tt and from 56 to 67 µS at slow. The differential input peak at the prescaler stays at 0.52 V at tt and 0.43 V at slow.

## Runs

Every figure comes from the schematic, with the swallow and static decks of benches/ring.py driven at a fraction of the swing that benches/ring.py held for each corner (0.304, 0.263 and 0.338 V a side at tt, slow and fast), taken up to 7% lower at 125 °C where that is above the corner's own temperature. Codes were picked by benches/ring.py's bisection on free-running runs at each temperature. The scripts (survey.py, edges.py, diag.py and load.py) are development scripts under build/drive, and the prescaler bench was not run.
