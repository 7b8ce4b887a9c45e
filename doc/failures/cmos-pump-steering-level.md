# Pump steering pairs out of saturation at the window ends

With rail-to-rail commands the steering switches of the pump were in triode wherever OUT sat far from their gate level, so the node they shared followed OUT. The NMOS pair did so at 0.30 V and the PMOS pair at 0.85 V, and the note on the pump gain at the low end of the window describes what that cost. The fix removes the separate cascodes and lets each switch pair act as the cascode of its sources. The last stage of each command now swings between a supply and a steering level (vhn for the NMOS pair, vlp for the PMOS pair), so the switch that carries the current stays in saturation and the shared source node does not move when the current changes over. Each level is a diode-connected switch finger at the switches' current density on top of a resistor drop, fed with 400 µA and decoupled by a MIM capacitor. The replica's switch copies have their gates on the same levels and the main OUT switch's finger count.

Three problems came up on the way, all in the pump testbench (refbuf, pfd, cp, lf and bias, schematic, no mismatch).

| step | static error at 0.30 / 0.575 / 0.85 V | corner |
|---|---|---|
| NMOS pair only, overlapping commands | -43.0 / -41.5 / -57.8 ps | tt |
| final pull-ups widened from 16 to 48 µm | -80.0 / -69.9 / -55.3 ps | tt |
| both pairs, 0.16 V rail drops | -16.6 / -11.8 / -5.2 ps | tt |
| both pairs, 0.16 V rail drops | -33.0 / -24.9 / -2.8 ps | slow |
| 0.23 and 0.28 V rail drops, c0 pull-up at 9.5 µm | -1.9 / -3.3 / -2.1 ps | tt |
| the same | -9.7 / -11.7 / +1.7 ps | slow |
| the same | +3.6 / +2.8 / +7.7 ps | fast |

In the first version the down current reached OUT about 60 ps later than the up current and left it about 30 ps earlier (tt, 0.30 V, 40 ps of DN lead). A saturated pair hands the current over where its two gates cross rather than where the OUT switch starts to conduct, and the pull-up from vhn is weak. With both pairs driven from steering levels the two paths have the same structure, and the remaining skew was set by the width of the series PMOS in the c0 gate (8, 9.5 and 11 µm give about -11, -3 and +9 ps at tt).

Raising the current of each level from 80 to 400 µA moved the error by 7 to 15 ps (the first row, against -50.5 / -49.1 / -72.8 ps with 80 µA). Wider final pull-ups made matters worse. The likely cause is that their crossover current pulled the steering level down during each pulse, so the sources lost current only while the pulse lasted, but this was not measured. The drivers are kept at 16 µm.

The resistor drop under each level is the headroom of the sources. With 0.16 V the sources were close to triode, and the error moved by 11 ps across the window at tt and by 30 ps at slow. At 0.23 V (down) and 0.28 V (up) it moves by 1.4 ps at tt and 13 ps at slow. The last three rows are the runs of `signoff sim signoff/clockgen.toml pump` with the pump as it is in ip/.

With 10 mismatch samples the window no longer matters, and every sample finds its zero, but the spread between samples does. The worst sample gives 36.3 ps at tt, 44.4 ps at slow and 25.4 ps at fast (pump bench, schematic), and each sample's error is nearly the same at the three tuning voltages. In the worst tt sample, with the mismatch of the pump's lv devices switched off (mm_ok=0, a copy of the deck run by hand), the error fell from -34 to -17 ps. With only the devices from the steering levels onward switched off it was also -17 ps, so the steering commands add little. The remaining -17 ps comes from the PFD, the reference buffer, the bias block and the pump's hv devices (the amplifier input pairs), whose mismatch stayed on. This was one sample only. This is not fixed.

Status: the spread is taken up in the note on the static error spread over mismatch samples.
