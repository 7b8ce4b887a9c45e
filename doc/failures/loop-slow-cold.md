# Pump held off after the start at slow_cold

The loop bench at slow_cold (ss, 1.14 V and 3.135 V, −40 °C, wcs passives and HBT) counted 31 in every cycle but pumped no net charge. In `signoff sim benches/crossings.toml loop --corner slow_cold --samples 0` on this revision before the fix (schematic, band 13, ICP code 4, 290.8 µA up and 291.0 µA down in the block runs), the error grew from +49.5 to +89.3 ps over the twelve cycles, `transistor_right_sign` was 0, `locked` 0 and the agreement 80.24%. The integrating node xlf.n1 held 0.498 V from the release to the end while VCP sank from 0.507 to 0.496 V. The pump's 1.2 V supply drew 0.42 mA under PRESET and 0.62 mA after the release, where the pump's DC operating point at this corner draws 1.19 to 1.56 mA (development runs at codes 4 and 8).

## What was ruled out

Each block was run alone at slow_cold in development decks (build/cold, schematic).

| deck | result |
|---|---|
| pump DC, OUT from 0.30 to 0.85 V, code 8 | up 392.7 to 380.2 µA, down 393.7 to 381.2 µA, rep 9 mV below OUT over the whole window |
| PFD, pump and filter from their operating point, VTUNE 0.49 V, code 8 | −7.8 fC a cycle at −41 ps, +23.0 fC at +113 ps, zero near +3 ps |
| bias block, operating point | VMID 0.570 V, which is the band's preset of 0.571 V |

The PFD, the pump and its replica amplifier work at this corner once they start from their operating point, and the amplifier's input range covers the window.

## Cause

The supplies' ramp leaves the pump in a second stable state. The up steering level vlp was set by xhps, whose gate was vbn, the replica amplifier's output, which starts low. With xhps off, vlp rises to one PMOS gate-source voltage below VDD, about 0.7 V at ss and −40 °C. The up switches and the replica's up switch take their gates from vlp, and with their sources at most at VDD they stay off. The replica then gets no up current, rep stays below OUT, and the amplifier answers by holding vbn low, which keeps xhps off. Neither polarity's current reaches OUT, and VCP only carries the switches' charge.

A start deck with bias, PFD, pump and filter (1 ns supply ramp with `uic`, filter preset to 0.570 V, PRESET released at 126 ns, FB 60 ps after REF, cp of the working tree with code 4) shows the state.

| 2.5 ns means at 120 ns | vbn | vlp | rep | OUT | up sources' drain pc | pump VDD current |
|---|---|---|---|---|---|---|
| xhps from vbn | 0.055 V | 0.707 V | 0.302 V | 0.520 V | 1.140 V | 0.86 mA |
| xhps from vbr, 132 fingers | 0.367 V | 0.178 V | 0.513 V | 0.520 V | 0.861 V | 1.59 mA |

After the release VCP went from 0.520 to 0.515 V in 20 ns with xhps on vbn and from 0.520 to 0.558 V with xhps on vbr. With vbr the replica loop leaves the start state between 50 and 70 ns, about 50 ns before the release. At slow (125 °C) the lower threshold lets the replica's switch conduct, and with xhps on vbn the same deck left the state at about 50 ns.

## Fix

xhps now mirrors n0 (gate vbr, n0's w=8u l=2u), so vlp is set as soon as the pump's reference is, as vhn is from vbp. With 120 fingers (400 µA) the pump bench's static error without mismatch rose from 3.88 to 7.42 ps at tt, because the down-source density that xhps had copied gives about 10% more current than n0's. With 132 fingers (440 µA) it is within 1.3 ps of the old pump at every corner.

| static error without mismatch, worst of 0.30, 0.575 and 0.85 V (pump bench deck, schematic, development runs) | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| xhps from vbn | 3.88 ps | 7.42 ps | 7.67 ps | 7.76 ps |
| xhps from vbr, 120 fingers | 7.42 ps | 9.10 ps | 10.40 ps | 8.23 ps |
| xhps from vbr, 132 fingers | 4.44 ps | 6.61 ps | 8.96 ps | 8.19 ps |

The vbr node carries 2112 µm² more gate, so IBCP settles later after the ramp, and it moves by about 2 mV at the release while vlp settles to the pump's switching load. The switching edges on vlp now also reach the pump's reference through xhps. The spur bench (schematic, `--samples 0`, folders build/cold/spur_CORNER) gives 432, 369 and 706 µV of 400 MHz ripple and −69.56, −71.85 and −64.06 dBc at tt, slow and fast, against 297, 220 and 599 µV and −72.83, −76.36 and −65.48 dBc for the same deck with xhps on vbn (development runs in build/cold/spurcmp). A resistor between vbr and the gates of xhps would filter this, and it was not tried.

The loop bench (`signoff sim benches/crossings.toml loop --corner CORNER --samples 0`, `CLOCKGEN_JOBS=1`, schematic, folders build/cold/fix2_CORNER) and the pump bench (`--samples 0`, folders build/cold/pump2_CORNER) were run on the final pump. The earlier figures are the clean-clone CI of this revision for tt, slow and fast, and the run before the fix for slow_cold. The later runs also carry the other changes in the working tree at the time (the ICP trim's finger table and code 7 in the pump bench, the filter and the feedback path's delay in the model), so they do not isolate this change. The development runs above do.

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| locked, before | 1 | 1 | 1 | 0 |
| locked, after | 1 | 1 | 1 | 1 |
| agreement, before | 5.81% | 31.58% | 3.98% | 80.24% |
| agreement, after | 2.98% | 17.11% | 2.58% | 3.56% |
| start_settle_ns, before | 136.7 | 129.2 | 115.2 | 122.4 |
| start_settle_ns, after | 136.6 | 121.5 | 127.5 | 135.1 |
| power, before | 113.51 mW | | | 96.48 mW |
| power, after | 113.43 mW | 99.85 mW | 130.37 mW | 97.50 mW |
| static error without mismatch, before | 0.9 ps | 9.1 ps | 8.5 ps | |
| static error without mismatch, after | 4.44 ps | 6.61 ps | 8.96 ps | 8.19 ps |

## Remaining

VCP is still about 0.05 V below the band's preset at the release, which the loop must pull in. The loop bench presets VMID's node but not the internal plate of its capacitor (xbias.xcmid), so VMID falls to a few millivolts at the start, is 0.39 V at 20 ns and 0.52 V at the release, against its operating point of 0.570 V, and pulls VCP and the filter down with it through PRESET's switch. This is the bench's start and not the design's, and it is not mended here.

The whole deck now presets VMID's capacitor with VMID. On commit c6ea867 the loop bench at slow_cold locks with the error running from +47.74 to −17.30 ps and 2.11% agreement (build/crossings/slow_cold_loop, schematic).
