# Divide-by-3 lost at 12.7 GHz with the code picked at 125 °C held at −40 °C

At the fast corner the drawn prescaler, with VBN from the bias block, picked PTRIM 12 at 125 °C, where twice its free-running divide-by-2 frequency was 11.700 GHz against 12.712 GHz at code 11. Held at −40 °C, code 12 ran its divide-by-3 loop free at 3.317 GHz, so static divide-by-3 had to pull 27.6% to reach 12.7 GHz. It locked from 11.7 to 12.45 GHz and fell into divide-by-4 at 12.7 GHz (`make prescaler-held` at fast, 80%, extracted). The ring decks had set VBN for 0.5 mA in a unit tail, while the bias block gives 0.546 mA at fast and 0.450 mA at slow, so with that VBN the sequencer picked 11 at 125 °C and the held case did not come up.

The ratio of the divide-by-2 to the divide-by-3 free-running frequency rose with the code, from 1.52 at code 0 to 1.82 at code 15 (extracted, fast, −40 °C). The step from code 11 to 12 was 8.0%, against about 5% elsewhere. The switches of the load segments stood in a row above the 3.3 V rail, and the tops of the shorter segments lay 16 to 30 µm below them, so the node between a segment and its switch carried 2.5 to 4.4 fF of wire. While a switch is off, that wire hangs on the ring node through the segment's 3 to 18 kΩ, and the branch's corner lies close to the ring's frequencies. It therefore loads the divide-by-3 loop more than the faster divide-by-2 loop, and it also made the steps uneven at the codes where a large segment turns off. On the wired schematic at fast, taking that wire out alone brought the ratio to 1.51 to 1.65 over the codes.

## Fix

Each load switch now stands just above its own segment's top, in a well of its own with its tie, and its gate and supply lines come down to it. The segment nodes carry 0.8 to 1.7 fF. The output buffer's pair in stage a moved 6.5 µm up to make room, and its bases are tapped onto the ring's hop drops of node a. On the extracted block at fast the ratio is 1.51 to 1.70 over the codes at −40 °C and 1.53 to 1.74 at 125 °C, the step from code 11 to 12 is 7.2% at −40 °C, and the sequencer picks 11 at −40 °C and at 125 °C (11.974 and 12.100 GHz). Code 11 held at −40 °C runs divide-by-3 free at 10.741 GHz (three times its frequency), 15% below 12.7 GHz, and locks static divide-by-3 beyond 13.3 GHz. `make prescaler-held` holds both codes beside the target at each end at the other end and gives 100% at tt, slow and fast. The ring decks now take VBN at the bias block's operating point.

The held divide-by-3 edge at 125 °C still lies between 12.7 and 12.9 GHz for code 8 at tt and code 4 at slow (extracted). Shorter loads and tail resistors on the added stages e and f widened it beyond 13.1 GHz on the wired schematic, but lost the swallow pattern at slow with code 3: at 11.7 GHz with 0.85 of every length, and at 11.6 GHz with 0.9 of them, where the layout without that balance locks at both. A divide-by-3 cycle that runs short of three input periods leaves the divide-by-2 cycles after it more phase to absorb at the low end, so the balance was not kept.
