# Flicker upconversion taken without sign

The first noise budget converted each device's low-frequency noise through the mean of |ISF| times the noise amplitude over the cycle, because `.noise` gives magnitudes only. In a run of the bench outside signoff at tt, on the VCO netlist before its varactor was changed, that bound made the bias block the largest source (598 fs of 712 fs) and put the free-running VCO at −83 dBc/Hz at 1 MHz.

A device on one side of the tank (a pair transistor, a varactor bias resistor) injects with a fixed sign, and a common-mode source (the tail and the bias behind it) is steered by the pair, so its sign follows the tank's difference. The budget now takes the larger of the two conversions for every device, which gives 159 fs for the bias block and −94.6 dBc/Hz at 1 MHz on the same run.
