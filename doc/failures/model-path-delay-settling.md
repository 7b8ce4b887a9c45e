# Path delay read before the feedback path had settled

The first run of the feedback path started from ramped supplies, stepped the tank's delay in a second copy of the whole path and read both FB and the ring's edges within 20 ns. FB did not yet come every 31 tank cycles (31.18, 31.12, 31.08, 31.05 and 31.03 cycles between the FB edges from 7 to 20 ns), and the time from the ring's edge that clocks FB's retiming latch to FB at the PFD grew from 111 ps to 135 ps over those edges. The pcount clock buffer (14 ps) and the retiming latch (15 ps) held their delays, so the drift lay in cml2cmos, whose coupling node centres itself only within about 20 ns of the first FB edge.

The delay is now split in two runs at the corner. Two copies of the prescaler at divide-by-2 with the counters' clock loads take four delay steps of the tank (4 ps each, 1.2 ns apart) and give the ring's mean latency. One copy of the whole path runs for 32 ns, and the latency from the ring to FB is read on its last two FB edges, which must agree within 2 ps. In the model bench the ring gave 47.8 ps and the counters and cml2cmos 137.7 ps at tt (PTRIM 4), 185.5 ps in all against the plan's 400 ps, 235.8 ps at slow and 141.3 ps at fast. The first run's figures come from build/frontend/try and the others from the model bench's runs under build/frontend, all on the schematic netlists.
