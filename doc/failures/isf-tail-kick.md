# Tail kicks lost in crossing noise

Kicks of 2% of a node's own charge swing gave phase shifts of well under 1 mrad at the stage tails, whose swing is about 40 mV on 13 fF. The output crossings of a noiseless run scatter by about 0.005 ps at 7 GHz, which is of the same order, so the tail ISF came out as noise. Every node of a ring is now kicked with the same charge, 2% of the largest load-node swing. The largest phase shift of each run is printed, so that a kick too large for a linear result is seen.
