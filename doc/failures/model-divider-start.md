# Feedback divider starting high

In a test deck of the XSPICE `d_fdiv` at N = 31 with 15 high cycles, `i_count` values of 1 and 2 started the output high, with the first fall on the next input edge. In the loop this would give the PFD an FB level already high at zero time and no clean first FB edge, so the starting error would not be the one requested.

The output is high while the count is below `high_cycles`, and the count starts at `i_count`. The model now starts the count at high_cycles + 1, so the output starts low and first rises on VCO edge N − high_cycles, and the reference is delayed to match that edge.
