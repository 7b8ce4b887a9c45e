# Pump trim off centre and the margin short of the Margins table

Before this change the model bench at tt (schematic) gave a crossover of 7.91 to 9.44 MHz over serving bands 5 to 11 with a worst margin of 56.83°, and 55.5° and 9.28 MHz at slow, 56.6° and 9.46 MHz at fast. The Margins table asks for the crossover within 7 to 9 MHz and at least 58° at every corner.

## Causes

The pump's code step was 8 fingers, 29.3 µA at tt on the pump's own deck (26.7 µA by design), which is 8.7% to 10.5% of the current at codes 2 to 4, where the loop ran. The trim rule took the slope at VMID alone and the design current per code (200 µA plus 26.7 µA), while the pump gives 221 µA plus 29.3 µA at tt. Most bands therefore ran one code high.

With a 4-finger step (14.5 µA at tt) and the rule aimed at a fixed Icp × Kvco, the crossover still moved with the corner. At 175 × 10³ A·Hz/V it spanned 7.5 to 8.6 MHz at tt, 8.0 to 9.3 MHz at slow and 6.6 to 7.7 MHz at fast. lf's transimpedance at 8 MHz is 9074 Ω, 10109 Ω and 8180 Ω at tt, slow and fast (lf alone, the previous C1), so the resistors move the loop gain by -10% to +11%. No single Icp × Kvco holds 7 to 9 MHz at all three corners.

With the crossover centred at tt the worst margin was 57.91° (model bench at tt, build/trim/model_tt1). The simulated transimpedance shows about 0.6 pF across R1 at VCP from C2, the pump's output, the R3 C3 section and the resistors, a pole near 30 MHz that costs about 14° at 8 MHz.

## Fix

- The pump's code fingers are 4, 8, 16 and 32 with a base of 48 on every up, down and replica path, so one code is 14.5 µA at tt (4.7% to 5.5% at codes 6 to 9). The codes that serve run from 6 to 9 over the three corners, which leaves room both ways in 0 to 15.
- The rule (the pump trim in the benches' presets) aims each band's code at a target Icp × Kvco × |Z| of 1.61 × 10⁹ Hz. Kvco is the geometric mean of the band's local gain at the five window points, Icp is the pump's current per code at VMID from one deck at the corner, and |Z| is lf's own transimpedance at 8 MHz at the corner. The model bench, the loop bench's block runs and the RTL's default table use this rule.
- lf's C1 is two MIMs of 75 µm (the largest), which moves the zero from 1.6 MHz to 1.05 MHz, and the drawn C3 is cut from 88 fF to 45 fF. C2 is unchanged.

Filter variants, each run as the model bench's filter decks (pump and VCO loads) with the VCO curves and pump currents of the corner's model bench run, the 0.4 ns path delay and the rule at 1.59 × 10⁹ Hz:

| lf | tt pm, crossover | slow pm, crossover | fast pm, crossover |
|---|---|---|---|
| C1 75 µm | 61.52°, 7.53 to 8.59 MHz | 59.89°, 7.08 to 8.35 MHz | 61.66°, 7.24 to 8.51 MHz |
| C1 75 µm, C3 45 fF (chosen) | 63.19°, 7.59 to 8.67 MHz | 62.28°, 7.15 to 8.32 MHz | 63.27°, 7.28 to 8.57 MHz |
| no C2, C3 45 fF | 62.08°, 7.68 to 8.53 MHz | 62.27°, 7.25 to 8.44 MHz | 60.70°, 7.39 to 8.52 MHz |

C2 was kept because without it VCP would jump about twice as far on each pump pulse during acquisition (charge over the capacitance on VCP, an estimate, not a run).

## Result

Model bench on this revision (signoff sim, schematic blocks, measured path delay), build/trim/model_tt2, model_slow2 and model_fast2:

| corner | pm_deg | bw_low_mhz | bw_high_mhz | path delay |
|---|---|---|---|---|
| tt | 63.82 | 7.629 | 8.668 | 186 ps |
| slow | 62.42 | 7.147 | 8.562 | 236 ps |
| fast | 63.83 | 7.629 | 8.574 | 141 ps |

The pump and spur decks now hold code 7, the code of band 10 at tt, which drives 279 µA instead of the 455 µA of the old code 8, a current that the loop never served. The table below compares, on the netlists of this revision's pump and spur runs without mismatch, the new pump at code 7 with the same pump with its old fingers at code 8 and at code 2 (about 280 µA, the old loop's code for band 10). Every row has the new lf and the up steering level's sink on the gate of n0 with 120 fingers, the count that the slow_cold fix tried before it settled on 132. The final pump's figures are in doc/failures/loop-slow-cold.md.

| pump | tt static error, spur | slow static error, spur | fast static error, spur |
|---|---|---|---|
| new fingers, code 7 | 7.42 ps, -68.19 dBc | 9.10 ps, -68.53 dBc | 10.40 ps, -61.20 dBc |
| old fingers, code 8 | 2.91 ps, -67.57 dBc | 11.64 ps, -69.93 dBc | 9.73 ps, -57.84 dBc |
| old fingers, code 2 | 12.24 ps, -66.41 dBc | 14.29 ps, -70.19 dBc | 14.38 ps, -59.15 dBc |

At the loop's own current the new step lowers the static error at every corner. With mismatch (10 samples at tt, pump bench) the static error reaches 28.39 ps at code 7, with 3 samples above 20 ps. The pump and filter of the previous revision at code 8 reach 24.77 ps on the same draws, with 4 samples above 20 ps, so the static_phase_error row was already missed with mismatch before this change.

## The PFD reset-length slip

The planted slip that lengthens the PFD's clear (xnr0b at l=1.3u) was caught by the spur row while the spur bench held 455 µA, with −41.6 dBc at tt and −40.1 dBc at slow. At code 7 of the new step (279 µA) it gives −44.04, −42.07 and −45.79 dBc at tt, slow and fast in the clean-clone CI of commit c6ea867, inside the −42 dBc limit, so the faults check no longer catches it. The slip stays as it was planted and stands on the pending list.
