# VCO bench found no operating point with the prescaler as its load

When the vco bench loaded PS with the prescaler, the operating point failed at tt in every deck ("Transient op failed, timestep too small" in the core pair). The prescaler with the bias block and the follower levels alone failed in the same way, so the ring and its latches are the cause and not the varactor. KLU with a 100 Mohm shunt, an initial condition on the varactor's coupled nodes instead of the tank, and an initial condition on the ring did not help. Ramping only the prescaler's supplies from zero gave an operating point, but the tails of the unpowered prescaler then drew base current from VBN through their collector junctions, VBN fell from 1.09 to 0.92 V and the first time point failed in the VBN follower of the bias block.

The prescaler and its counter loads now take their tail bias from a source of their own at the unit-tail VBN of the corner, and their supplies, codes and modulus levels ramp from zero over the first 0.3 ns. The VCO, bias and driver start from their operating point. In band 8 at VTUNE 0.575 V at tt, the prescaler's output ran at 6.0856 GHz against 12.1855 GHz in the tank between 1.0 and 1.6 ns, so it divides by 2 during the measurement. The base currents of the prescaler's tails are missing from the VBN line in this bench.

At the slow corner a few points (band 3 at 0.85 V, band 12 at 0.30 and 0.575 V) still failed their operating point. The start kick was an initial condition of ±50 mV on the tank nodes, which the coil shorts at DC, so the operating point had to carry about 25 mA through the coil. With ±10 mV band 3 converged and band 12 did not, and without the initial condition both converged. The kick is now a current pulse of 5 mA for about 15 ps across the tank, which gives about 0.25 V, and the tank is at its full swing by 1.0 ns (band 12 at 0.30 V at slow, 0.548 V peak differential between 1.0 and 1.1 ns and 0.554 V at the end of the run).

At fast the operating point then failed in every deck, also with the prescaler unpowered and its inputs disconnected from the followers, and the log showed NaN in the HBT self-heating at the tank nodes. Without the prescaler it converged. A 1 Gohm shunt on every node with gmin at 1e-11 rescued band 0 and not bands 1 to 3. Seeding the loaded deck with the node voltages of the same deck solved without the prescaler and its loads, given as a nodeset, made every point at fast converge, but band 0 at tt then failed with the seed and with both fallbacks. The bench now tries each point without the seed first and, where that fails, with the seed, with the shunt and with KLU in turn.
