# Crossings

The specification's ranges of process, supply, temperature and passives allow corners that the table's tt, slow and fast do not reach. The crossing runs hold the vco, prescaler, pump and driver benches at four of them: the slow transistors cold, the fast transistors hot at low supply, and the passives at the opposite extreme of the transistors at typical supply and temperature. Every figure here comes from the schematic netlists with estimated wire loads.

| corner | MOS | vdd (V) | vdd33 (V) | temp (°C) | rppd, MIM | HBT |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14 | 3.135 | −40 | wcs | wcs |
| fast_hot_low | ff | 1.14 | 3.135 | 125 | bcs | bcs |
| ff_wcs | ff | 1.2 | 3.3 | 27 | wcs | bcs |
| ss_bcs | ss | 1.2 | 3.3 | 27 | bcs | wcs |

## Runs

The results below are from revision 184afb3, run in a copy of the tree with `signoff sim benches/crossings.toml BENCH --corner CORNER -j 1`, one bench and one corner at a time. The pump bench ran with `--samples 0`, so its static phase error has no mismatch. For these runs the worker pools of the vco and prescaler benches were cut to one worker (`JOBS`), which changes the order of their decks and the wall time, not the decks. `make crossings` runs the four benches of a corner together with their own pools. The run folders are kept in build/crossings/CORNER/BENCH.

A figure is judged against the specification's row where one exists. The driver has no row, so its swing and power are held to the architecture's block targets (at least 400 mV peak-to-peak differential into 100 Ω at 12.5 GHz, and 33 mW). The prescaler's ISF comparison runs at tt only and is not printed here.

## slow_cold

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low, range_high, band_overlap | none | | could not run |
| prescaler | lock_low_ghz | 11.70 GHz | ≤ 11.7 GHz | met |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least, at 12.0 GHz) | 0.0 ps | none | |
| prescaler | PTRIM, power | 3, 10.88 mW | | |
| pump | static_error_ps (worst, at 0.30 V) | 12.74 ps | ≤ 20 ps | met |
| drv | swing at 12.5 GHz | 421.5 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 418.7 mV | ≥ 400 mV | met |
| drv | power | 29.55 mW | 33 mW | met |

The vco bench could not run at slow_cold. Band 0 finds no operating point at any of its three VTUNE points (0.30, 0.575 and 0.85 V) with any of the bench's five starts and solver settings. Each deck stops in the operating point of its first transient with "timestep too small" at the pair transistor xvco.xq1. The seed deck, which holds the VCO, coil, bias and driver without the prescaler, fails its operating point at the same device, so the prescaler's load is not the cause. Band 1 converged with its second setting. The bench stops at the first band that fails, so bands 2 to 15 were not run and no coverage is printed.

The prescaler locks in both moduli over the whole grid (11.1 to 13.3 GHz) and in the swallow pattern over 11.7 to 12.7 GHz, but the select's margin at the ring's input mux falls to 0.0 ps at 12.0 GHz and to 0.2 ps at 11.9 GHz.

## fast_hot_low

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 11.565 GHz | ≤ 11.90 GHz | met |
| vco | range_high | 13.549 GHz | ≥ 12.50 GHz | met |
| vco | band_overlap | 146.2% of a step | ≥ 30% | met |
| vco | kvco_ratio, power | 1.97, 25.46 mW | | |
| prescaler | lock_low_ghz | 11.80 GHz | ≤ 11.7 GHz | missed |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least, at 12.7 GHz) | 1.0 ps | none | |
| prescaler | PTRIM, power | 5, 10.26 mW | | |
| pump | static_error_ps (worst, at 0.30 V) | 49.02 ps | ≤ 20 ps | missed |
| drv | swing at 12.5 GHz | 477.2 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 472.9 mV | ≥ 400 mV | met |
| drv | power | 36.67 mW | 33 mW | over |

The prescaler locks in both moduli over the whole grid, but the swallow pattern does not lock at 11.7 GHz, so the lower edge is 11.8 GHz. The pump's static phase error is 49.02 ps at 0.30 V, 9.04 ps at 0.575 V and 32.87 ps at 0.85 V, without mismatch. The driver draws 11.7 mA.

## ff_wcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 10.654 GHz | ≤ 11.90 GHz | met (coarse points) |
| vco | range_high | 12.996 GHz | ≥ 12.50 GHz | met (coarse points) |
| vco | band_overlap | 148.5% of a step | ≥ 30% | met (coarse points) |
| prescaler | lock_low_ghz | 11.70 GHz | ≤ 11.7 GHz | met |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least, at 12.7 GHz) | 2.7 ps | none | |
| prescaler | PTRIM, power | 4, 10.88 mW | | |
| pump | static_error_ps (worst, at 0.85 V) | 11.52 ps | ≤ 20 ps | met |
| drv | swing at 12.5 GHz | 422.3 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 418.9 mV | ≥ 400 mV | met |
| drv | power | 31.34 mW | 33 mW | met |

The vco bench reached its 20-minute limit while it ran the fine points of the serving bands, so signoff judged no row. The limit is wall time, and with one worker the bench takes about twice the wall time of its usual two. Twelve of the 16 bands needed the bench's third start and solver setting. All 16 bands had finished their coarse points (0.30, 0.575 and 0.85 V), which hold the window's ends and VMID, and the coverage and overlap above are the bench's own functions (`benches/tuning.py`) applied to those points. On the complete runs at fast_hot_low and ss_bcs the same computation gives the bench's printed figures exactly. No kvco_ratio or power was printed.

## ss_bcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 11.693 GHz | ≤ 11.90 GHz | met |
| vco | range_high | 13.806 GHz | ≥ 12.50 GHz | met |
| vco | band_overlap | 106.9% of a step | ≥ 30% | met |
| vco | kvco_ratio, power | 13.2, 25.65 mW | | |
| prescaler | lock_low_ghz | 11.70 GHz | ≤ 11.7 GHz | met |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least, at 12.3 GHz) | 1.6 ps | none | |
| prescaler | PTRIM, power | 4, 11.19 mW | | |
| pump | static_error_ps (worst, at 0.575 V) | 14.25 ps | ≤ 20 ps | met |
| drv | swing at 12.5 GHz | 480.8 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 477.3 mV | ≥ 400 mV | met |
| drv | power | 38.74 mW | 33 mW | over |

The swallow margin is 9.7 to 10.2 ps from 11.7 to 12.1 GHz and falls to 1.6 to 2.7 ps from 12.2 GHz up.

## Open cases

| case | corner | figure |
|---|---|---|
| VCO, bias and driver find no operating point in band 0 | slow_cold | no vco figures |
| swallow pattern unlocked at 11.7 GHz | fast_hot_low | lock_low_ghz 11.80 GHz |
| pump static phase error without mismatch | fast_hot_low | 49.02 ps at 0.30 V |
| swallow select margin at the ring's input mux | slow_cold | 0.0 ps at 12.0 GHz |
| driver power above its budget | fast_hot_low, ss_bcs | 36.67 and 38.74 mW |

## CPU time

Each cell is the CPU time of one `signoff sim` run with its ngspice children, in seconds.

| bench | slow_cold | fast_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|
| vco | 182 (stopped) | 561 | 1201 (timed out) | 672 |
| prescaler | 771 | 567 | 645 | 645 |
| pump | 41 | 36 | 37 | 36 |
| drv | 6 | 7 | 4 | 6 |
