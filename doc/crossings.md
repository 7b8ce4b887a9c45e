# Crossings

The specification's ranges of process, supply, temperature and passives allow corners that the table's tt, slow and fast do not reach. The crossing runs hold the vco, prescaler, pump and driver benches at four of them: the slow transistors cold, the fast transistors hot at low supply, and the passives at the opposite extreme of the transistors at typical supply and temperature. The closed loop runs at slow_cold as well. Every figure here comes from the schematic netlists with estimated wire loads.

| corner | MOS | vdd (V) | vdd33 (V) | temp (°C) | rppd, MIM | HBT |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14 | 3.135 | −40 | wcs | wcs |
| fast_hot_low | ff | 1.14 | 3.135 | 125 | bcs | bcs |
| ff_wcs | ff | 1.2 | 3.3 | 27 | wcs | bcs |
| ss_bcs | ss | 1.2 | 3.3 | 27 | bcs | wcs |

## Runs

The results below come from the commands of `make crossings` on commit 3099892: the prescaler with its ring tails on a bias line of its own, 4-bit PTRIM and the divide-by-2 injection in phase with the input, and the VCO, pump and driver of the previous revision. Two corners ran at a time, each as `signoff sim benches/crossings.toml vco prescaler pump drv --corner CORNER --samples 0`, so the pump's static phase error has no mismatch. The run folders are kept in build/crossings/CORNER. The prescaler bench drives its follower copy at the tank swing that the VCO's own deck gives at the crossing and at −40 and 125 °C, in the band of the crossing's process corner, and it picks PTRIM at the crossing, at −40 °C and at 125 °C, holds each end's code at the other end, and runs the swallow pattern and the held divide-by-3 at 0.8 of the swing (`drive_margin_ok`).

A figure is judged against the specification's row where one exists. The driver has no row, so its swing and power are held to the architecture's block targets (at least 400 mV peak-to-peak differential into 100 Ω at 12.5 GHz, and 33 mW). The prescaler's ISF comparison runs at tt only and is not printed here.

## slow_cold

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 10.645 GHz | ≤ 11.90 GHz | met |
| vco | range_high | 12.890 GHz | ≥ 12.50 GHz | met |
| vco | band_overlap | 93.8% of a step | ≥ 30% | met |
| vco | kvco_ratio, power | 1.30, 19.10 mW |  |  |
| prescaler | lock_low_ghz | 11.70 GHz | ≤ 11.7 GHz | met |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least) | 19.8 ps | none |  |
| prescaler | PTRIM at the crossing, −40 °C, 125 °C; least distance to an end | 3, 3, 3; 3 | ≥ 2 | met |
| prescaler | ring_drift_ppm_per_c | −140.0 |  |  |
| prescaler | drive_margin_ok | 1 | 1 | met |
| prescaler | tank swing at the crossing, −40 °C, 125 °C | 0.281, 0.281, 0.264 V a side |  |  |
| prescaler | power | 10.55 mW |  |  |
| pump | static_error_ps (worst, at 0.85 V) | 8.19 ps | ≤ 20 ps | met |
| drv | swing at 12.5 GHz | 421.5 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 418.7 mV | ≥ 400 mV | met |
| drv | power | 29.55 mW | 33 mW | met |

## Closed loop at slow_cold

`make crossings` ends with the loop bench at slow_cold (`signoff sim benches/crossings.toml loop --corner slow_cold --samples 0`, folder build/crossings/slow_cold_loop). The figures below come from that command on commit 3099892 (schematic of every block, no layout), run beside the other crossings and a clean-clone CI. The bench picked band 13, ICP code 9 (266.2 µA down), PTRIM 3 and a VTUNE preset of 0.5723 V, and took the feedback path's delay from its own run (204 ps, with the ring driven at the tank swing that the VCO's deck gives at slow_cold in the slow corner's band).

| figure | value | limit | result |
|---|---|---|---|
| locked | 1 | ≥ 1 | met |
| agreement | 4.82% | ≤ 20% | met |
| power | 97.50 mW | ≤ 140 mW | met |
| transistor error, first and last of 12 cycles | +51.04 and −17.43 ps | | |
| count of 31 in every cycle | 1 | | |
| pump's charge against the error: slope, zero, correlation | 194.9 µA, 10.74 ps, 0.951 | correlation ≥ 0.5 | met |
| start_settle_ns, release | 133.8 ns, 126.6 ns | | |
| bench_cpu_s | 1426 s | 1500 s | met |

Before the pump's start-up fix the same command gave `locked = 0`, with the pump's net charge unchanged by the error, because the pump stayed off after the supplies' ramp at this corner (doc/failures/loop-slow-cold.md).

## fast_hot_low

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 11.615 GHz | ≤ 11.90 GHz | met |
| vco | range_high | 13.770 GHz | ≥ 12.50 GHz | met |
| vco | band_overlap | 171.0% of a step | ≥ 30% | met |
| vco | kvco_ratio, power | 1.46, 23.82 mW |  |  |
| prescaler | lock_low_ghz | 11.70 GHz | ≤ 11.7 GHz | met |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least) | 16.4 ps | none |  |
| prescaler | PTRIM at the crossing, −40 °C, 125 °C; least distance to an end | 11, 11, 11; 4 | ≥ 2 | met |
| prescaler | ring_drift_ppm_per_c | +38.7 |  |  |
| prescaler | drive_margin_ok | 1 | 1 | met |
| prescaler | tank swing at the crossing, −40 °C, 125 °C | 0.317, 0.331, 0.317 V a side |  |  |
| prescaler | power | 14.25 mW |  |  |
| pump | static_error_ps (worst, at 0.30 V) | 64.28 ps | ≤ 20 ps | missed |
| drv | swing at 12.5 GHz | 477.2 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 472.9 mV | ≥ 400 mV | met |
| drv | power | 36.67 mW | 33 mW | over |

The pump's static phase error without mismatch is 64.28 ps at 0.30 V, 12.92 ps at 0.575 V and 41.50 ps at 0.85 V. The driver draws 11.7 mA.

## ff_wcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 10.686 GHz | ≤ 11.90 GHz | met |
| vco | range_high | 13.033 GHz | ≥ 12.50 GHz | met |
| vco | band_overlap | 139.9% of a step | ≥ 30% | met |
| vco | kvco_ratio, power | 1.38, 19.99 mW |  |  |
| prescaler | every row | not measured |  | failed |
| pump | static_error_ps (worst, at 0.85 V) | 14.68 ps | ≤ 20 ps | met |
| drv | swing at 12.5 GHz | 422.3 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 418.9 mV | ≥ 400 mV | met |
| drv | power | 31.34 mW | 33 mW | met |

The prescaler bench stopped in its first runs: the VCO's deck that measures the tank swing with the die at −40 °C found no operating point at ff_wcs in its seed run or in any of its five option sets (timestep too small at the VCO's xq1), so no prescaler row was measured at this crossing. The vco bench at ff_wcs runs at the crossing's own 27 °C, and the fast corner (ff, bcs, −40 °C) finds its operating point. The case is on the pending list.

## ss_bcs

| bench | figure | value | limit | result |
|---|---|---|---|---|
| vco | range_low | 11.583 GHz | ≤ 11.90 GHz | met |
| vco | range_high | 13.760 GHz | ≥ 12.50 GHz | met |
| vco | band_overlap | 130.5% of a step | ≥ 30% | met |
| vco | kvco_ratio, power | 1.22, 25.22 mW |  |  |
| prescaler | lock_low_ghz | 11.70 GHz | ≤ 11.7 GHz | met |
| prescaler | lock_high_ghz | 12.70 GHz | ≥ 12.7 GHz | met |
| prescaler | swallow_margin_ps (least) | 19.2 ps | none |  |
| prescaler | PTRIM at the crossing, −40 °C, 125 °C; least distance to an end | 8, 8, 8; 7 | ≥ 2 | met |
| prescaler | ring_drift_ppm_per_c | −118.9 |  |  |
| prescaler | drive_margin_ok | 1 | 1 | met |
| prescaler | tank swing at the crossing, −40 °C, 125 °C | 0.368, 0.379, 0.344 V a side |  |  |
| prescaler | power | 13.00 mW |  |  |
| pump | static_error_ps (worst, at 0.85 V) | 3.18 ps | ≤ 20 ps | met |
| drv | swing at 12.5 GHz | 480.8 mV | ≥ 400 mV | met |
| drv | swing at 12.5 GHz, 0.3 V input peak | 477.3 mV | ≥ 400 mV | met |
| drv | power | 38.74 mW | 33 mW | over |

## Open cases

| case | corner | figure |
|---|---|---|
| pump static phase error without mismatch | fast_hot_low | 64.28 ps at 0.30 V |
| driver power above its budget | fast_hot_low, ss_bcs | 36.67 and 38.74 mW |
| prescaler rows not measured: the VCO's swing run at −40 °C finds no operating point | ff_wcs | none |

The prescaler's crossings at the old 0.4 V drive are replaced by these runs at the VCO's own swing. At every crossing where it ran, the prescaler meets both rows with the code held in both directions and locks every drive-margin case.

## CPU time

Each cell is the CPU time that the bench printed, in seconds.

| bench | slow_cold | fast_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|
| vco | 917 | 223 | 281 | 179 |
| prescaler | 539 | 478 | stopped | 552 |
| pump | 13.5 | 13.6 | 13.7 | 12.9 |
| drv | not printed | not printed | not printed | not printed |
| loop | 1426 | not run | not run | not run |
