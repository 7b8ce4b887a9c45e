# PFD testbench without initial conditions finds no operating point

The model bench measures the reset pulse in a deck of pfd, cp and bias with no initial conditions. With the new PFD this deck failed at slow, and at fast with other device sizes. The first Newton iteration already gives NaN in the bias block's HBT temperature limiting, with the old PFD as well. The old PFD then recovers through dynamic gmin stepping. With the new one, gmin stepping and source stepping both failed, and only the transient operating point was left, which converged at tt and failed at slow (hand-run copies of the deck, `op` only).

Taking out the hold devices of qub and qdb (the hold-low device and the idle pull-up stack), or driving UP from qub without the pass gate, let gmin stepping complete, so the hold latch of qub and qu takes part in the failure. The idle pull-up stacks of qub and qdb were narrowed from w=1u to w=0.5u. They only hold the idle level, and dynamic gmin stepping now completes at tt, slow and fast. The model bench's reset pulse is 181.0, 253.2 and 131.6 ps there.

Why these sizes converge and others do not was not found. Every change to the PFD must be checked with the model bench's PFD deck at all three corners, and the NaN in the bias block remains.

This PFD was tried and not kept (see "Static error spread over mismatch samples", the section on the PFD with one gate from each edge).
