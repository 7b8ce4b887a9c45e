# Spur testbench found no operating point with the oscillator on

The spur testbench runs the VCO of band 8 for its local gain in the same deck as the PFD, pump and filter. At ff, 3.465 V and -40 °C the operating point failed in every run, through gmin and source stepping, while the same deck without the VCO, or with ideal sources in place of the bias block, converged. A nodeset of 1.0 V on VBN made fast converge, but then the runs with the oscillator on failed at tt, where the tank was started by an initial condition of ±50 mV on its two nodes. Holding VCO_EN low until 20 ps into each run made every corner converge, but at slow the tail then came up so late that the tank had 2 to 3 mV of swing at 1 ns, where the frequency is read.

The tank is now started by a 30 ps current pulse of 2 mA between its nodes instead of an initial condition, the oscillator is on at the operating point, and the nodeset on VBN stays. The deck then converged at tt, slow and fast (bench spur, schematic).
