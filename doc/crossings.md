# Crossings

The specification's ranges of process, supply, temperature and passives allow corners that the table's tt, slow and fast do not reach. The crossing runs hold the vco, prescaler, pump and driver benches at four of them: the slow transistors cold, the fast transistors hot at low supply, and the passives at the opposite extreme of the transistors at typical supply and temperature. The closed loop runs at slow_cold as well. Every figure here comes from the schematic netlists with estimated wire loads.

| corner | MOS | vdd (V) | vdd33 (V) | temp (°C) | rppd, MIM | HBT |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14 | 3.135 | −40 | wcs | wcs |
| fast_hot_low | ff | 1.14 | 3.135 | 125 | bcs | bcs |
| ff_wcs | ff | 1.2 | 3.3 | 27 | wcs | bcs |
| ss_bcs | ss | 1.2 | 3.3 | 27 | bcs | wcs |

## Runs

The results below were run on this revision's blocks (the VCO with its cascoded tail and 0.25 pF taps, the prescaler with the half-cycle select, the pump and PFD of the previous revision) with `signoff sim benches/crossings.toml BENCH --corner CORNER -j 1`, one bench and one corner at a time. The pump bench ran with `--samples 0`, so its static phase error has no mismatch, and the prescaler bench ran with one ngspice run at a time, which changes the order of its decks and not the decks. `make crossings` runs the four benches of a corner together with their own pools. The run folders are kept in build/crossings/CORNER/BENCH. The prescaler runs used the bench's drive of 0.4 V a side at the tank (see the README for the drive at the VCO's own swing).

A figure is judged against the specification's row where one exists. The driver has no row, so its swing and power are held to the architecture's block targets (at least 400 mV peak-to-peak differential into 100 Ω at 12.5 GHz, and 33 mW). The prescaler's ISF comparison runs at tt only and is not printed here.

## slow_cold

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 10.654 GHz | ≤ 11.90 GHz | met |
| vco | range_high | 12.909 GHz | ≥ 12.50 GHz | met |
| vco | band_overlap | 93.8% of a step | ≥ 30% | met |
| vco | kvco_ratio, power | 1.27, 19.66 mW | | |
| prescaler | lock_low_ghz | 11.70 GHz | ≤ 11.7 GHz | met |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least, at 11.7 GHz) | 21.8 ps | none | |
| prescaler | PTRIM, power | 3, 10.89 mW | | |
| pump | static_error_ps (worst, at 0.30 V) | 4.22 ps | ≤ 20 ps | met |
| drv | swing at 12.5 GHz | 421.5 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 418.7 mV | ≥ 400 mV | met |
| drv | power | 29.55 mW | 33 mW | met |

With the cascoded tail the VCO finds its operating point in every band at slow_cold, where the previous VCO stopped in band 0.

## Closed loop at slow_cold

`make crossings` ends with the loop bench at slow_cold (`signoff sim benches/crossings.toml loop --corner slow_cold --samples 0`, folder build/crossings/slow_cold_loop). The figures below come from that command alone, run with `CLOCKGEN_JOBS=4` on commit c6ea867 (schematic of every block, no layout), not from a whole `make crossings`. The bench picked band 13, ICP code 9 (266.1 µA up, 266.2 µA down), PTRIM 3 and a VTUNE preset of 0.5709 V, and took the feedback path's delay from its own run (217 ps, with the ring driven at the slow corner's tank swing).

| figure | value | limit | result |
|---|---|---|---|
| locked | 1 | ≥ 1 | met |
| agreement | 2.11% | ≤ 20% | met |
| power | 97.50 mW | ≤ 140 mW | met |
| transistor error, first and last of 12 cycles | +47.74 and −17.30 ps | | |
| count of 31 in every cycle | 1 | | |
| pump's charge against the error: slope, zero, correlation | 211.2 µA, 9.97 ps, 0.958 | correlation ≥ 0.5 | met |
| settling run's final error | 13.75 ps | | |
| start_settle_ns, release | 134.5 ns, 127.3 ns | | |
| bench_cpu_s (transistor run) | 1117 s (797 s) | 1500 s (1200 s) | met |

Before the pump's start-up fix the same command gave `locked = 0`, with the pump's net charge unchanged by the error, an error that grew from +49.5 to +89.3 ps, and 80.24% agreement, because the pump stayed off after the supplies' ramp at this corner (doc/failures/loop-slow-cold.md). With the fix and before VMID's capacitor was preset, the loop started from about 0.52 V and the error rose after the step (3.56% agreement, build/cold/fix2_slow_cold).

The pump bench on the same pump at slow_cold (`--samples 0`, build/cold/pump2_slow_cold) gives a static error of −5.70, 4.78 and 8.19 ps at 0.30, 0.575 and 0.85 V, against the 4.22 ps in the table above, which came from the previous pump.

## fast_hot_low

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 11.616 GHz | ≤ 11.90 GHz | met |
| vco | range_high | 13.768 GHz | ≥ 12.50 GHz | met |
| vco | band_overlap | 169.4% of a step | ≥ 30% | met |
| vco | kvco_ratio, power | 1.43, 24.05 mW | | |
| prescaler | lock_low_ghz | 11.70 GHz | ≤ 11.7 GHz | met |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least, at 11.7 GHz) | 16.3 ps | none | |
| prescaler | PTRIM, power | 5, 10.26 mW | | |
| pump | static_error_ps (worst, at 0.30 V) | 65.73 ps | ≤ 20 ps | missed |
| drv | swing at 12.5 GHz | 477.2 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 472.9 mV | ≥ 400 mV | met |
| drv | power | 36.67 mW | 33 mW | over |

The pump's static phase error without mismatch is 65.73 ps at 0.30 V, 12.08 ps at 0.575 V and 32.64 ps at 0.85 V. The driver draws 11.7 mA.

## ff_wcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 10.689 GHz | ≤ 11.90 GHz | met |
| vco | range_high | 13.041 GHz | ≥ 12.50 GHz | met |
| vco | band_overlap | 141.9% of a step | ≥ 30% | met |
| vco | kvco_ratio, power | 1.35, 20.76 mW | | |
| prescaler | lock_low_ghz | 11.70 GHz | ≤ 11.7 GHz | met |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least, at 11.7 GHz) | 16.3 ps | none | |
| prescaler | PTRIM, power | 4, 10.89 mW | | |
| pump | static_error_ps (worst, at 0.85 V) | 10.43 ps | ≤ 20 ps | met |
| drv | swing at 12.5 GHz | 422.3 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 418.9 mV | ≥ 400 mV | met |
| drv | power | 31.34 mW | 33 mW | met |

## ss_bcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 11.587 GHz | ≤ 11.90 GHz | met |
| vco | range_high | 13.764 GHz | ≥ 12.50 GHz | met |
| vco | band_overlap | 130.3% of a step | ≥ 30% | met |
| vco | kvco_ratio, power | 1.15, 25.46 mW | | |
| prescaler | lock_low_ghz | 11.70 GHz | ≤ 11.7 GHz | met |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least, at 11.7 GHz) | 20.1 ps | none | |
| prescaler | PTRIM, power | 4, 11.19 mW | | |
| pump | static_error_ps (worst, at 0.30 V) | 3.73 ps | ≤ 20 ps | met |
| drv | swing at 12.5 GHz | 480.8 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 477.3 mV | ≥ 400 mV | met |
| drv | power | 38.74 mW | 33 mW | over |

## Open cases

| case | corner | figure |
|---|---|---|
| pump static phase error without mismatch | fast_hot_low | 65.73 ps at 0.30 V |
| driver power above its budget | fast_hot_low, ss_bcs | 36.67 and 38.74 mW |

The earlier revision's open cases at these corners are closed on this one: the VCO now runs in every band at slow_cold, the swallow pattern locks at 11.7 GHz at fast_hot_low, and the least swallow margin is 16.3 ps or more at every crossing.

## CPU time

Each cell is the CPU time that the bench printed, in seconds.

| bench | slow_cold | fast_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|
| vco | 1046 | 746 | 659 | 724 |
| prescaler | 678 | 517 | 548 | 512 |
| pump | 22 | 21 | 24 | 21 |
| drv | not printed | not printed | not printed | not printed |
| loop | 1117 | not run | not run | not run |
