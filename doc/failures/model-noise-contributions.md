# Noise runs without device contributions

The first VCO noise decks ran `noise v(tankp,tankn) vnin dec 20 1k 20g` and wrote only the total output and input noise, so no source could be named. ngspice stores each device's contribution only when the noise command is given a points-per-summary count. Every noise command now ends in 1, and `noise.devices()` checks that the devices add up to the total within 2%, which is how the omission was caught.

The `ac` and `noise` analyses of ngspice step a decade sweep differently (1122.04 Hz against 1122.02 Hz after the first point), so the noise densities are interpolated onto the ac grid rather than matched point by point.
