# Prescaler ISF at the injection nodes

The impulse sensitivity function (ISF) of the prescaler ring is measured at every node where injection can enter: the stage tails (eb to ef) and the positive load nodes (ap to fp). The negative load nodes are taken as the positive ones half a cycle later, which holds for a balanced differential ring. Stage a has its tail inside the input mux and is not measured.

Each node gets one free-running transient of the ring with 30 charge kicks of equal size, 6.618 cycles apart, so that they land evenly over the cycle. The phase shift of each kick is read from the rising crossings of OUTP − OUTN before and after it, and the ISF is that shift per injected charge (Hong, Periodically Disturbed Oscillators, Section 4.2). The inputs INP and INN sit at their common mode behind a transistor copy of the VCO's followers, so the injection networks load the ring as on chip. Every node of one ratio gets the same kick, 2% of the largest load-node charge swing, and the largest phase shift of any run is 0.020 rad.

The lock range is predicted from the ISF and the current that the follower copy drives through each injection network with the ring at N times its free-running frequency. The lock characteristics of all injection networks inside the ring are summed (Hong, Periodically Disturbed Oscillators, Sections 4.3, 6.1 and 6.7). The tools are `tools/isf.py` and `benches/isf_ring.py`.

## Harmonics

Harmonics are given per femtocoulomb of injected charge, in Hong's convention ISF = Γ0/2 + Σ |Γn| cos(nx + ∠Γn). The normalized harmonics follow by multiplying with the node's charge swing, which is its small-signal capacitance at three times the ring frequency times half its peak-to-peak swing. The tails are low-impedance emitter nodes whose capacitance is a rough figure (ef shows none), so their harmonics are better compared per femtocoulomb.

Divide by 2, PTRIM 4, free-running 6.025 GHz, kick 0.083 fC:

| node | Γ1 (rad/fC) | Γ2 (rad/fC) | Γ3 (rad/fC) | Γ4 (rad/fC) | charge swing (fC) |
|---|---|---|---|---|---|
| ap | 0.1316 | 0.0268 | 0.0248 | 0.0063 | 3.63 |
| bp | 0.1184 | 0.0086 | 0.0319 | 0.0035 | 4.12 |
| cp | 0.1140 | 0.0275 | 0.0226 | 0.0083 | 3.76 |
| dp | 0.1146 | 0.0021 | 0.0330 | 0.0012 | 4.14 |
| eb | 0.0013 | 0.0853 | 0.0012 | 0.0232 | 0.55 |
| ec | 0.0006 | 0.0640 | 0.0006 | 0.0262 | 0.46 |
| ed | 0.0004 | 0.0830 | 0.0009 | 0.0266 | 0.59 |

Divide by 3, PTRIM 4, free-running 4.186 GHz, kick 0.159 fC:

| node | Γ1 (rad/fC) | Γ2 (rad/fC) | Γ3 (rad/fC) | Γ4 (rad/fC) | charge swing (fC) |
|---|---|---|---|---|---|
| ap | 0.0620 | 0.0113 | 0.0211 | 0.0054 | 7.95 |
| bp | 0.0524 | 0.0048 | 0.0235 | 0.0027 | 6.79 |
| cp | 0.0633 | 0.0117 | 0.0178 | 0.0066 | 7.65 |
| dp | 0.0576 | 0.0027 | 0.0274 | 0.0035 | 7.00 |
| ep | 0.0462 | 0.0086 | 0.0285 | 0.0106 | 3.92 |
| fp | 0.0383 | 0.0030 | 0.0226 | 0.0041 | 4.15 |
| eb | 0.0007 | 0.0376 | 0.0020 | 0.0230 | 0.78 |
| ec | 0.0005 | 0.0435 | 0.0003 | 0.0228 | 0.44 |
| ed | 0.0003 | 0.0423 | 0.0006 | 0.0247 | 0.79 |
| ee | 0.0009 | 0.0269 | 0.0040 | 0.0223 | 0.23 |
| ef | 0.0008 | 0.0300 | 0.0030 | 0.0228 | |

The tails carry only even harmonics, as expected for a node that repeats twice a cycle, so tail injection serves division by 2 alone. In the 4-stage ring the injected tails b and d have a Γ2 of 0.083 to 0.085 rad/fC against 0.064 at c. The load nodes carry a third harmonic of 0.018 to 0.029 rad/fC in the 6-stage ring. In the 6-stage ring the injected loads b, d and f have about the same Γ3 as the others, so their choice by phase costs little.

## Predicted lock range

| ratio | PTRIM | free-running (GHz) | injected nodes | predicted low (GHz) | predicted high (GHz) |
|---|---|---|---|---|---|
| 2 | 4 | 6.025 | eb, ed, bp, bn, dp, dn | 8.51 | 15.56 |
| 3 | 4 | 4.186 | eb, ed, bp, bn, dp, dn, fp, fn | 10.96 | 14.12 |

The prediction assumes weak injection, where the phase responds linearly to the injected current. The follower copy drives about 0.13 mA amplitude into each injected tail and about 0.05 mA into each injected load, which is not small against the stage currents, so the predicted edges must be set against the simulated ones of the prescaler bench.

## Runs

All figures come from the schematic at tt (typical models, 3.3 V and 1.2 V, 27 °C), from `python3 benches/isf_ring.py --ptrim 4 --divide 2` and `python3 benches/isf_ring.py --ptrim 4 --divide 3`, whose files are under build/runs/isf_ring. The netlist changed between the two runs, so the ratios describe two revisions of ip/prescaler.spice. The divide-by-2 figures come from the revision with the output buffer on stage b, the divide-by-3 figures from an earlier one, before the load switches, the trim decode and the output tap were changed. The divide-by-3 run took VBN from a diode-connected unit tail fed with 0.5 mA, and the divide-by-2 run from a fixed level found for the same current. PTRIM 4 is the code that the sequencer's rule picked for 12.2 GHz on an earlier revision, where the 4-stage ring ran at 6.27 GHz, and it was not picked again. Both ratios must be rerun together once the ring is settled.
