# Agreement: start drifts of refbuf and the feedback path

The loop bench compares the whole transistor deck with the behavioural loop on a delay step of the reference source, placed at a trough of the source sine before the third REF edge after the first valid one. The model starts from the transistor run's filter node voltages 0.5 ns ahead of that first valid pair of edges, with its first FB edge on the transistor's. All of its parameters come from block runs of the bench at the corner.

Two blocks of the transistor deck start away from their running bias, and the model has neither. refbuf's input sits on a 0.6 pF coupling capacitor with a 20 kΩ bias resistor, and cml2cmos has a 150 fF coupling capacitor with its own bias resistor. In a copy of the loop bench's tt deck with a 20 ps step added and run by hand, made before the latest prescaler and scount changes, REFCK's edges drifted 20 ps later over the run (apart from the step) and the feedback path's delay (FBCK minus the last tank edge before it) grew by 18 ps. In the bench's own runs at tt on the present blocks, REFCK drifted about 70 ps and the feedback delay about 3 ps.

The first comparison gave the model REF edges at the source's timing. On the hand-run deck the two drifts largely cancelled and agreement was 25.9%, but in the bench's first run (20 ps step) REFCK's drift stood alone and agreement was 241%. refbuf is outside the loop, so the model now takes the transistor run's own REF edges, which carry the step as the PFD receives it, and refbuf's drift is common to both. On the hand-run deck that gave 59.6%, since its feedback drift then stood alone, and on the first bench run's waveform 23.7% (recomputed outside the bench).

The bench prints both drifts (`refck_drift_ps`, `fb_delay_drift_ps`) and the largest difference of the two loops before the step (`model_gap_before_step_ps`). The step is now 50 ps, where 20% is 10 ps, and the bench's second run at tt gave 20.95%, with 4.1 ps between the loops before the step. The feedback drift and the tank's own settling come from the deck's start and not from the loop, and a start with cml2cmos's coupled node and the VCO's bias at their running values would remove them. refbuf's input is held at the value of its warm-up run now, yet REFCK still drifts, so that warm-up does not match its load or timing in the whole deck.
