# Settling run: PFD starting with UP set

In the first settling decks the operating point left the PFD's reference flip-flop set, so UP was high at zero time. The pump charged the filter for 0.75 ns before the first FB edge cleared it, and VTUNE jumped from 0.575 V to 0.79 V. The behavioural divider also gave an FB edge 0.15 ns into the run, long before the first REF edge, which made a second unwanted pump pulse. The starting error was then swamped by the start-up itself.

The flip-flops are bistable and the operating point has no history, so it may land in either state. The reference input also sat at refbuf's trip point at zero time, which left REFCK at an undefined level.

The deck now starts the reference sine at its minimum, so REFCK is firmly low, and sets the nodes of both PFD flip-flops to the cleared state with REF and FB low through .ic. The behavioural divider holds FB low until its divided phase passes 0.8 of a cycle, so the first FB edge is the one that the alignment places after the first REF edge.
