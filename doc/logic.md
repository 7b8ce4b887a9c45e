# Logic

The logic is not built yet. It will hold the start-up sequencer, the prescaler trim search, band search by counting, the pump-current table per band, lock and loss-of-lock detection and the register block, in SystemVerilog clocked by CLK100 (the reference divided by 4). The rules below come from the design review and must hold when it is written.

## Feedback count

FB100 is counted in its own domain with a Gray counter, and the two Johnson bits FBQ[1:0] of the feedback div4 extend the count to single FBCK cycles. The Gray counter changes after its clock tree and flip-flop delay, later than FBQ wraps, so a CLK100 sample between the two reads the new quarter with the old count, four FBCK cycles low. To avoid this, the Gray counter is incremented half an FB100 period away from the Johnson wrap, and the carry is resolved from the sampled Johnson state. The logic bench must apply this skew at all four relative phases of the two dividers.

## Register port

The register port (ADDR, WDATA, WE, RDATA) is synchronous to CLK100, which is a top port of `ip/clockgen.spice` so that the user clocks the bus from it. Its ÷4 starts in any of four phases after power-up, so a user clock made from the reference by another divider can be off by a quarter period. The input setup and hold and the output delay of the port are specified and constrained against CLK100, and the flow's timing covers them.
