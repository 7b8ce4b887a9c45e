# Loop count of 32

The first integrated run at tt counted 32 VCO cycles in every FB period instead of 31, so the loop pulled the VCO towards 12.8 GHz. The swallow pulse reached the prescaler's selector at a point of the ring cycle where the ring divided by 3 for two output cycles. The retiming of MC in scount and the prescaler's output tap were changed so that MC switches the ring between two of its transitions. The next integrated run counted 31 in every period. The margin is small at the slow corner (see the prescaler's swallow-timing note).
