# Front-end testbench operating point failed at ss and -40 °C

A testbench with two refbuf, a pfd and a div4 stopped at ss, 1.14 V and -40 °C with "timestep too small" in the operating point. At DC the self-biased buffers hold REF and FB at mid-rail, which leaves every latch of the PFD and the divider balanced. Source stepping (.options itl1=1000 itl6=200) finds the operating point, and the pump testbench now sets it. The blocks themselves were not changed.
