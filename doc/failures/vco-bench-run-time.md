# VCO bench took three times its CPU budget

The vco bench used 707, 699 and 1178 CPU seconds at tt, slow and fast in the last CI run, against 240 a corner. On this machine, with the same code run by `signoff sim` at 2 jobs, it used 253, 244 and 457 CPU seconds (schematic).

## Where a point's time went

Each VTUNE point was a transient of its own, from a free operating point of the whole loaded deck. ngspice's own counters (`rusage`) on the bench's deck for band 8 at VMID at tt gave the split below.

| step | CPU | work |
|---|---|---|
| netlist load and expansion | 0.29 s a deck | |
| operating point | 0.75 to 0.85 s | 1532 Newton iterations |
| transient to 1.6 ns | 2.42 s | 1090 time points, 3.75 iterations each |
| reset before the next point | 0.10 s | |

The direct Newton solve and dynamic gmin stepping fail and true gmin stepping converges. The deck without the prescaler takes the same 1532 iterations in 0.30 s, so the difficulty lies in the VCO and bias, while the unpowered prescaler and its loads make each iteration cost 2.5 times as much. At fast the free operating point failed in every one of the 24 decks, about 7 s for a deck of three points, before the seeded attempt converged in 18 iterations. That is where most of the extra time at fast went.

## Fix

The bench now finds one operating point of the loaded deck a corner (band 8 at VMID) and holds 60 of its nodes by `.ic` while every point solves its own operating point. These are the internal nodes of the VCO, bias and driver and the nets between the blocks, without VTUNE and the band switches, because VTUNE reaches only varactor gates and the band code only its switches. The held points read the same frequency as free ones to within 1 kHz over all 76 points at slow (held against free runs of the bench with a 0.85 ns stop), and to within 0.3 kHz and 0.02 uW at two points each at tt, slow and fast. A point falls back to the earlier attempts, starting at the one that last served, if the held deck fails.

The transient was cut from 1.6 ns to 0.78 ns. The start kick was raised from 5 to 12 mA, which starts the tank at 0.91 to 1.18 of its full swing at the ten points tried. The frequency is read over one whole pair of cycles from the first zero crossing of either sign after 0.5 ns, because the prescaler loads alternate tank cycles and single cycles alternate by about 1.5 MHz. Counting from either sign lets 0.78 ns hold a pair of cycles down to 9.3 GHz. The varactor bias nodes and VTUNE are still settling at 0.5 ns (time constants near 0.7 to 1 ns), so the short run reads a little high at the top of the upper bands. Against the old reading (5 mA kick, 1.0 to 1.6 ns) in 2.5 ns runs of the loaded deck:

| corner | point | short run minus old reading |
|---|---|---|
| tt | band 0, 0.30 V | +0.88 MHz |
| tt | band 8, 0.575 V | +1.08 MHz |
| tt | band 15, 0.85 V | +3.52 MHz |
| slow | band 0, 0.30 V | +2.16 MHz |
| slow | band 12, 0.575 V | +0.70 MHz |
| slow | band 15, 0.85 V | -0.50 MHz |
| fast | band 0, 0.30 V | +0.52 MHz |
| fast | band 4, 0.575 V | +0.44 MHz |
| fast | band 12, 0.85 V | +6.70 MHz |
| fast | band 15, 0.85 V | +4.65 MHz |

With a 10 mA kick the tops of bands 12 and 15 read up to 12 MHz high at tt and fast, and the other points within 1 MHz. Reading from 0.6 ns with rising crossings only (stop at 1.0 ns) roughly halves the error at the tops of the bands and costs about 20% more CPU.

The supply current at slow still rises from 19.04 to 19.43 mW between 0.5 and 0.85 ns, so power_mw comes from one point of the long run (band 8 at VMID, 1.0 to 1.6 ns), as before.

## Result

Old and new bench on this machine (`signoff sim`, 2 jobs, schematic). The old figures at slow come from the old script run outside signoff with the same corner header.

| corner | CPU | range | overlap | kvco_ratio | power | largest point difference |
|---|---|---|---|---|---|---|
| tt, old | 253 s | 11.111 to 13.405 GHz | 135.74% | 1.129 | 22.85 mW | |
| tt, new | 130 s | 11.112 to 13.409 GHz | 135.92% | 1.127 | 22.85 mW | +3.5 MHz (band 14, 0.85 V) |
| slow, old | 244 s | 10.608 to 12.842 GHz | 115.74% | 1.209 | 19.46 mW | |
| slow, new | 156 s | 10.610 to 12.842 GHz | 115.73% | 1.216 | 19.46 mW | +2.4 MHz (band 2, 0.30 V) |
| fast, old | 457 s | 11.657 to 13.944 GHz | 160.25% | 1.176 | 26.65 mW | |
| fast, new | 150 s | 11.657 to 13.949 GHz | 161.02% | 1.163 | 26.65 mW | +6.9 MHz (band 14, 0.85 V) |

Every point reads between 0.5 MHz below and 6.9 MHz above the old bench, with a median of 1.2 to 1.5 MHz. The local gains come from points 69 mV apart, so these shifts move the ratio of a single band by up to 0.036 (band 1 at fast, 1.101 to 1.137). The band for 12.0 and 12.4 GHz is unchanged at every corner and its VTUNE moved by at most 2.1 mV. The wall time was 1.2 to 1.5 minutes a corner at 2 jobs.

## What did not help

A `.nodeset` of the loaded operating point (from the deck without the prescaler, or of every named node of the loaded deck) failed at tt after about 20 s, with the core pair in trouble or the tank nodes at NaN, and a nodeset of the top-level nodes alone converged in the same 1532 iterations. Starting the transient with `uic` from `.ic` on every node left the bias block off its operating point and read 100 MHz low. Dropping `reset` between points made the second operating point fail with the free start, and with held nodes it moved the later points by 0.05 MHz. The options `noopiter`, `gminsteps=10`, `klu`, `rshunt` and `gshunt` cut the operating point by at most 14% or made it fail. Saving only the written vectors made no difference.

The CPU figures were taken with other engineers' runs on the machine (load average 4 to 6 on 8 cores). The CI machine ran the old bench 2.6 to 2.9 times slower than this one, and if that ratio holds, the new bench will still exceed 240 CPU seconds there.
