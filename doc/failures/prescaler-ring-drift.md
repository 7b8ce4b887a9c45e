# Prescaler ring drift over temperature

With every tail on VBN, the ring's free-running frequency at a held PTRIM fell by about 1150 ppm/C from −40 to 125 °C at every corner and code (tt code 0 9.92 GHz against 8.03 GHz, code 7 with every segment off −976 ppm/C). That is about 19 %, four of the old code steps, so a code picked at one end of the range did not lock divide-by-3 at the other (see the note on the held trim). Ideal resistors and capacitors in place of the kit's still drifted by −900 ppm/C, and holding every HBT of the prescaler at −40 °C removed three quarters of the drift, so the cause is the HBTs (transit time, base resistance, the swing against kT/q) and not R times C. These figures come from the free-running deck of benches/ring.py on the schematic, with VBN found at each temperature for 0.5 mA in a unit tail.

## Fix

The ring's tails now hang on a line VT of the prescaler's own, and the output buffer stays on VBN. VT is one Vbe above ground plus the drop of a delta-Vbe current across 2.2 kΩ of rsil and 1.5 kΩ of rppd, taken from two diodes and a follower. The delta-Vbe current comes from a Widlar pair (8:1 emitters) fed by a reference current that VBN sets, and it rises 1.5 times from −40 to 125 °C. The rsil share adds about +1900 ppm/K, so the tail current rises 2.2 times over the range, which cancels the HBTs' drift. The tail was chosen over the loads because a tail current scales every trim code alike and leaves the load switches digital. The cell runs from VBN's reference current, so it has no zero-current state and needs no start-up device. In the ring decks, which ramp every supply from zero with no operating point, VT overshoots by about 75 mV at 1.5 ns at 125 °C, is 14 mV high at 2 ns (3 % of the tail current) and settles by 3 ns, and at −40 °C it is within 3 mV by 2 ns (tt, code 8, earlier injection networks). In 10 ns lock runs it ripples by 6 mV peak to peak.

A larger tail current raises the swing with it, so the swing at −40 °C sets the loads (see the note "Prescaler output crossings at −40 °C with a small ring swing"). The main tail carries 0.24 mA at 27 °C and 0.40 mA at 125 °C with 1.30 kΩ of fixed load, which gave a differential peak of 147 to 155 mV at −40 °C and 309 to 323 mV at 125 °C at the picked codes (earlier injection networks). The prescaler draws 3.84 mA from VDD33 at tt, 27 °C and code 8 (12.7 mW), against 3.95 and 4.23 mA at −40 and 125 °C for the old ring at code 8 (old networks).

## Results

Figures from the free-running, static-lock and swallow decks of benches/ring.py, run by a development script on the schematic of this change with the injection networks of the same revision (0.22 pF and 1 kΩ into the tails of b and d, 540 Ω into the loads), with VBN found at each temperature. Lock was judged at 11.7, 12.0, 12.2, 12.4 and 12.7 GHz with the tank swing of the old typed table (0.304, 0.263 and 0.338 V at tt, slow and fast) and with 0.8 times it.

| corner | code picked at −40 / corner / 125 °C | drift at the picked code (ppm/C) | drift at code 2 / 13 (ppm/C) | divide-by-2 to divide-by-3 ratio at the picked code | VDD33 current at −40 / 27 / 125 °C (mA) |
|---|---|---|---|---|---|
| tt | 8 / 8 / 8 | −55 | −134 / +68 | 1.62 to 1.65 | 3.24 / 3.84 / 4.88 |
| slow | 3 / 3 / 3 | −140 | −168 / +35 | 1.60 to 1.63 | 3.37 / – / 5.14 |
| fast | 11 / 11 / 11 | +98 | −83 / +122 | 1.71 to 1.76 | 3.22 / – / 4.82 |

Static divide-by-2 and divide-by-3 locked at every point with the code picked at −40 °C and held at 125 °C and with the code picked at 125 °C and held at −40 °C, at every corner and at both swings. The swallow pattern at the corner's own temperature and picked code locked at every point at every corner and at both swings, with a least select margin of 17.6 ps at tt, 20.1 ps at slow and 8.3 ps at fast.

The prescaler bench on this revision (`signoff sim signoff/clockgen.toml prescaler --corner C`, schematic, three ngspice runs at once, the tank swing measured in its own VCO runs) printed the following.

| corner | ptrim (corner, cold, hot) | `ring_drift_ppm_per_c` | `lock_low_ghz` / `lock_high_ghz` | `drive_margin_ok` | `power_mw` | `bench_cpu_s` |
|---|---|---|---|---|---|---|
| tt | 8, 8, 8 | −54.9 | 11.70 / 12.70 | 1 | 12.66 | 1237 (ISF 594, `isf_error_pct` 9.4) |
| slow | 3, 3, 3 | −140.0 | 11.70 / 12.70 | 1 | 16.13 | 452 |
| fast | 11, 11, 11 | +97.9 | 11.70 / 12.70 | 1 | 11.17 | 534 |

With the earlier injection networks (38 fF into the tails, 1 kΩ into the loads of b and d) the same runs picked codes 9, 4 to 5 and 12, and at the four crossings of the crossing runs (slow_cold, fast_hot_low, ff_wcs and ss_bcs, with the tank swing of the process corner's typed value) the rule picked codes 5, 12, 8 and 9, and static divide-by-2, divide-by-3 and the swallow pattern locked at every point at the crossing's own temperature. The crossings were not run again with the present networks.

The 16 codes run from 2.1 to 2.2 times the frequency of code 15 at code 0 and fall monotonically at every corner and temperature, in steps of 2.9 % near code 0 to 9 % at the last code, because the load conductance is linear in the code. A segment's share of the frequency is not its share of the DC conductance: with the segments in exact 1:2:4:8 conductance the step for the lowest bit was about half that of the others, so segment 0 carries a quarter more than its binary share.

The divide-by-3 loop is slower than the 1.5 times that the trim's design aimed at, because of the swallow pattern. With the earlier injection networks and 1.5 fF on e and f (ratio 1.51 to 1.64) the pattern at slow, 125 °C and code 4, where twice the free-running frequency was 12.09 GHz, swallowed no input cycle at 11.7 GHz with either swing, and with 2.2, 3.4 and 4.6 fF it still failed there. With 6 fF it locked at every point with the full swing.

## What was tried and not kept

| tried | result |
|---|---|
| delta-Vbe cell with a PMOS mirror in its loop and a start-up device | about 20 ns to reach its current at −40 °C (see the note "Prescaler tail bias too slow to start") |
| tail degeneration of 0.25 V at 125 °C | the tail current's rise over the range was 2.03, 2.16 and 2.37 times at slow, tt and fast, and the drift spread from −75 to +480 ppm/C; the tail transistors' Vbe, with their self-heating, weighed too much, and 0.45 V of degeneration brought the spread down |
| all of the line's resistor in rsil | −500 ppm/C at slow code 13, where the −40 °C swing was too small to switch the ring fully |
| a quarter of the fixed load in rsil, to match the PMOS switches' drift | evened the drift across codes but moved it by −450 ppm/C, and the higher tail drift that it needed shrinks the swing at −40 °C |

The drift still varies by about 200 ppm/C from code 2 to code 13, since the switches' on resistance rises with temperature while the fixed rppd barely moves.
