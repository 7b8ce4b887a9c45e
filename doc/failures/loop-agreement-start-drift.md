# Agreement: start drifts of refbuf and the feedback path

The loop bench compares the whole transistor deck with the behavioural loop on a delay step of the reference source, placed at a trough of the source sine before the third REF edge after the first valid one. The model starts from the transistor run's filter node voltages 0.5 ns ahead of that first valid pair of edges, with its first FB edge on the transistor's. All of its parameters come from block runs of the bench at the corner.

Two blocks of the transistor deck start away from their running bias, and the model has neither. refbuf's input sits on a 0.6 pF coupling capacitor with a 20 kΩ bias resistor, and cml2cmos has a 150 fF coupling capacitor with its own bias resistor. In a copy of the loop bench's tt deck with a 20 ps step added and run by hand, made before the latest prescaler and scount changes, REFCK's edges drifted 20 ps later over the run (apart from the step) and the feedback path's delay (FBCK minus the last tank edge before it) grew by 18 ps. In the bench's own runs at tt on the present blocks, REFCK drifted about 70 ps and the feedback delay about 3 ps.

The first comparison gave the model REF edges at the source's timing. On the hand-run deck the two drifts largely cancelled and agreement was 25.9%, but in the bench's first run (20 ps step) REFCK's drift stood alone and agreement was 241%. refbuf is outside the loop, so the model now takes the transistor run's own REF edges, which carry the step as the PFD receives it, and refbuf's drift is common to both. On the hand-run deck that gave 59.6%, since its feedback drift then stood alone, and on the first bench run's waveform 23.7% (recomputed outside the bench).

The bench prints both drifts (`refck_drift_ps`, `fb_delay_drift_ps`) and the largest difference of the two loops before the step (`model_gap_before_step_ps`). The step is now 50 ps, where 20% is 10 ps, and the bench's second run at tt gave 20.95%, with 4.1 ps between the loops before the step. The feedback drift and the tank's own settling come from the deck's start and not from the loop, and a start with cml2cmos's coupled node and the VCO's bias at their running values would remove them. refbuf's input is held at the value of its warm-up run now, yet REFCK still drifts, so that warm-up does not match its load or timing in the whole deck.

## The ramped start

In CI the bench at tt and fast finds no operating point and takes the ramped start, where the error walks by 200 to 250 ps over the cycles (429% and 270%). The runs below were made by hand at tt with the loop bench's own deck builders (band 10, ICP 3, PTRIM 4, schematic).

The analog core alone (bias, pump, filter, VCO and coil), ramped from zero with PRESET held, shows what drifts. VBN overshoots to 1.20 V at 15 ns, falls to 0.96 V at 50 ns while the follower in the bias block is nearly off and VBN's 9.6 pF discharges through the 150 µA pull-down, and settles at 1.09 V only after about 70 ns. The VCO's tap string (2 pF a tap behind 10 kΩ units) is still far from its operating point at 80 ns (0.48 V against 0.74 V on the lowest tap). The held tank frequency falls by about 1.5 to 2 MHz/ns between 55 and 80 ns, in the whole deck held to its end and in the core alone. A type-2 loop follows a frequency ramp R with a time error of about R/(ωn² f), which is about 100 ps here, so the walk is the loop tracking the VCO's start-up drift. The bench releases PRESET at 60 ns, in the middle of it.

A model that adds the core run's drift would not close the gap, because the core's drift differs from the whole deck's by about 30% at 60 to 65 ns. Pre-charging the core's capacitor nodes to their operating point in the ramped deck either stops the run at its first time point (any bias-block node other than the capacitors' inner nodes) or is undone by the supply ramp (the taps rise from 0.74 to 1.01 V in the first 5 ns when VBVAR overshoots).

Three routes to an operating point of the whole deck at tt were tried and none converged: nodesets from the operating point of each block alone with its inputs held (each block converges alone, and the blocks together do not, even when they are not connected to one another), every ring node of the prescaler held apart during the operating point, and the same with self-heating off in every HBT. The HBT's temperature function receives NaN in the first iterations.

Not fixed. A start without drift needs either the whole deck's operating point or a start-up of 150 ns or more before the release, which would double the bench's run time.

## Fix of the ramped start

The VCO's taps now carry 0.25 pF each, PRESET is held for 75 ns, past VBN's settling at about 70 ns, and the ramped start comes first at every corner. In development runs of the loop bench on this revision (`signoff sim signoff/clockgen.toml loop`, schematic) agreement is 14.2% at tt, with 1.4 ps between the loops before the step and 0.3 ps of drift in the feedback path. At slow it is 121%: the start error lands 82 ps after REF against the 50 ps aimed at, and the error then walks up by 93 ps while the model's walks by 32 ps, so the slow VCO at the release still sits away from its block run. At slow the start from the operating point gave 50.6% with this VCO, where refbuf's output drifts 62 ps and the feedback path 32 ps. The slow corner is open.

## One run from the ramp

The transistor run is now one run of the whole deck from the supplies' ramp, paused at 120 ns to place the reference, with PRESET released at about 126 ns (loop-paused-run.md, loop-start-bias-ringing.md). In the clean-clone CI run of commit 1836e44 (schematic) agreement was 5.81% at tt, 31.58% at slow and 3.98% at fast. At slow the loop starts from VTUNE at about 0.55 V, some 0.1 V (about 65 MHz) below the band's preset, and the transistor error walks from +52 to +120 ps while the model's walks to +104 ps. The row stays missed at slow, with seven recorded attempts.
