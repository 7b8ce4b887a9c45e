# Static error spread over mismatch samples

Without mismatch the pump testbench gives a static error within 2 ps over the window at tt, but the spread between mismatch samples is several times larger, and the row's worst of ten samples stays above 20 ps.

## Contributors

The contributors were found by sampling with mismatch on one device group at a time, with mm_ok=0 on every other device, in hand-run copies of the pump testbench at tt and VTUNE 0.575 V (seeds 1 to 6, schematic, the pump and PFD as they were before the changes below). The table gives the rms shift of the static error from the nominal run.

| group | rms shift |
|---|---|
| PFD | 8.1 ps |
| pump current sources | 5.0 ps |
| replica sources and replica switches | 3.9 ps |
| steering commands | 2.8 ps |
| steering switches | 2.0 ps |
| bias block | 0.4 ps |
| reference buffer, testbench FB drivers, filter | below 1 ps |
| replica amplifier, dump buffer, steering levels, pump reference, code logic | below 0.3 ps |

The kit draws a length deviation of 2 nm and a width deviation of 4 nm once per lv instance, whatever its area, beside the threshold and mobility terms that scale as 1/sqrt(W L m). At l=0.13u the length term alone moves a gate's drive by about 1.5%, so wider logic gates do not reduce it. With the PFD alone carrying mismatch, the length and width terms gave 5.9 ps rms and the threshold and mobility terms 5.8 ps. The timing spread therefore follows the number and delay of the stages between each clock edge and its switch, about eight stages and 450 to 550 ps on each of the four edges that set the pulse widths. The sources add the mismatch of the up and down currents times the time in which both flow, which was about 360 ps at the switches.

## Changes

The pump's current sources, its replica sources, the reference diode and the two steering level sources use w=6u l=0.6u (PMOS) and w=4u l=1u (NMOS) fingers in place of w=3u l=0.3u and w=2u l=0.5u. W/L and the finger counts are unchanged, so the headroom and the current per code stay the same while the length term and the threshold term both fall by half. Code 8 gives 438 to 451 µA at tt and 393 to 408 µA at ss, 1.14 V and −40 °C over the window, with up and down within 0.53% (`make pump-sweep` and its cold run, schematic), against 441 to 458 µA and 392 to 413 µA before.

The PFD's reset NAND drives the clear line directly, without the two buffer inverters, so the UP pulse at lock is 280 ps instead of 332 ps and both currents flow for a shorter time. The pump takes UP and DNB only, so UPB and DN have light drivers, and the flip-flop output NANDs are wider. The paths from qu to UP and from qd to DNB are 20 to 30 ps faster. The c0 pull-up went from 9.5 to 10.5 µm to centre the error again (about 8 ps a micrometre).

## Results

The pump bench (`signoff sim signoff/clockgen.toml pump`, seeds 1 to 10, three tuning voltages, schematic) gives these worst magnitudes. The errors without mismatch come from the same bench with `--samples 0`.

| corner | before | after | after, without mismatch (0.30 / 0.575 / 0.85 V) |
|---|---|---|---|
| tt | 32.8 ps | 24.8 ps | 0.9 / -0.1 / -0.8 ps |
| slow | 44.4 ps | 34.8 ps | 2.6 / 0.8 / 9.1 ps |
| fast | 25.4 ps | 27.8 ps | 7.4 / 8.3 / 8.5 ps |

At tt 4 of the 10 samples lie outside 20 ps, at slow 4 and at fast 3. At 0.575 V the mean of the samples lies 3 to 6 ps above the error without mismatch, and at slow the error at 0.85 V lies about 8 ps above that at 0.575 V with and without mismatch. The fast corner and the high end of the window at slow are off centre by 8 to 9 ps before any mismatch, which a trim at tt alone cannot remove.

Each step below was run as a hand-run copy of the pump testbench at tt and 0.575 V with seeds 1 to 10, schematic. A change in the number of devices changes every later draw, so the samples of one step are not those of the next, and ten samples give the standard deviation to about 25%.

| step | nominal | worst of 10 | standard deviation |
|---|---|---|---|
| before | -3.3 ps | 32.8 ps | 13.8 ps |
| sources at twice the length, reset without buffers | -0.9 ps | 25.4 ps | 13.3 ps |
| light UPB and DN drivers | -3.5 ps | 20.1 ps | 10.9 ps |
| wider flip-flop outputs, c0 pull-up at 10.5 µm | -0.1 ps | 20.2 ps | 13.4 ps |

Two further changes were tried and not kept. Driving the dump switches from a0d and c0d, so that each pair closes its dump switch before it opens the OUT switch at the end of a pulse, gave 17.3 ps with a standard deviation of 8.9 ps in the table's run, and over seeds 11 to 30 an rms of 10.6 ps against 13.0 ps before the changes. Its nominal error moved to +14.1, +9.1 and +17.8 ps at slow and +14.9, +13.5 and +12.0 ps at fast, and the pump bench gave 35.3, 52.7 and 39.7 ps at tt, slow and fast. Merging the preset gating and the hold into one complex gate ahead of each switch driver took two stages out of every edge path but left the nominal error at -60 ps at tt, and it was not trimmed further.

This is not fixed. A spread near 5 ps needs fewer and faster stages between each clock edge and its switch, with the make-before-break handover at both edges kept centred over the corners.

## PFD with one gate from each edge

The PFD's two flip-flops were replaced by one set-reset stage per side. A latch (un1, dn1) arms while its clock is low and is cleared by the reset. An OAI gate then pulls qub or qdb low through one gate at the clock edge, and qu or qd holds it low after the clock falls, until the reset. The reset NAND takes qu and qd and clears both latches through one inverter. UP follows qub through a pass gate and an inverter, and DNB follows qdb through two inverters, so both outputs leave the PFD together at both edges (see "New PFD outputs out of step at the pump"). A clock edge now reaches UP or DNB through three stages in about 120 ps at tt, against five stages and about 265 ps before. The internal node names are those of the old flip-flops, and the initial conditions that the pump, spur and loop decks set on them still describe a cleared PFD (the loop bench was not run).

The reset pulse at lock, from the model bench's PFD deck (schematic), is as follows.

| corner | before | now |
|---|---|---|
| tt | 260.2 ps | 181.0 ps |
| slow | 357.0 ps | 253.2 ps |
| fast | 191.3 ps | 131.6 ps |

With the PFD faster, the pump's steering gates became as large a part of the spread. The ax and cx gates, which drive the switch drivers and the dump inverters, took 60 to 75 ps each. They were widened two to three times, with a0, the up command's hold inverters, by and dy to match. The down command's hold inverters were narrowed to w=1.5u so that both commands end together, and the c0 gate was set to w=4u (pull-down) and w=9.5u (pull-up) to centre the error over the corners.

The contributors were sampled again in hand-run copies of the pump testbench at tt, with mismatch on one group of devices at a time and resistor, capacitor and HBT mismatch off (seeds 1 to 6, schematic, new PFD with the steering gates as before but for the c0 pull-up). Switching mismatch off on some devices changes the draws of the others, so the groups are separate samples and do not add up sample by sample.

| group | rms shift at 0.30 / 0.575 / 0.85 V |
|---|---|
| PFD | 5.5 / 4.1 / 5.5 ps |
| steering commands | 6.0 / 4.2 / 5.7 ps |
| pump current sources and replica sources | 6.9 / 3.6 / 7.0 ps |
| steering switches | 3.3 / 2.8 / 2.9 ps |

With the steering gates widened, before the last trim of c0 and the hold inverters, the standard deviation from the steering commands fell to 2.2, 3.1 and 2.3 ps (same seeds). The sources act through the time in which both currents flow, and they are largest at the ends of the window.

The pump bench (`signoff sim signoff/clockgen.toml pump --corner C -j 1`, seeds 1 to 10, schematic) gives the following.

| corner | worst of 10 before | worst of 10 now | samples over 20 ps | now, without mismatch (0.30 / 0.575 / 0.85 V) |
|---|---|---|---|---|
| tt | 24.8 ps | 20.3 ps | 1 | -5.6 / -3.5 / -4.3 ps |
| slow | 34.8 ps | 26.9 ps | 1 | -5.2 / -6.1 / -3.5 ps |
| fast | 27.8 ps | 34.1 ps | 3 | 7.9 / 10.4 / 9.5 ps |

Sample 3 is the worst at every corner. It was also the worst in the first run of the new PFD with the steering gates as before (28.1 ps at tt). At slow the samples span 40.1 ps from the lowest to the highest value, so no common offset would bring all ten within 20 ps. Without mismatch the fast corner still lies about 14 ps above tt. Each change of the pump's commands or the DNB driver that was tried moved the error at fast by only 0.5 to 0.7 times its move at tt, so no trim of these centres tt and fast together.

This is still not fixed. The PFD is no longer the leading contributor. The current sources through the overlap, the steering commands and the PFD now add about equally, and each must fall by about half for the worst of ten samples to stay under 20 ps.

This PFD and these steering sizes were not kept. The worst corner stayed above the row (34.1 ps at fast against 34.8 ps at slow before), the planted reset-length slip was no longer caught by the spur bench (−52.5 dBc at tt and −48.6 dBc at slow with the slip, against the −42 dBc limit), and the whole loop was not run with them, so the PFD and the pump are those of the previous revision.
