# Replica node lags OUT at ss and -40 °C

In one 20 ns transient at ss, 1.14 V and -40 °C (refbuf, pfd, cp and lf, FB 110 ps early, VTUNE preset to 0.575 V, schematic), the replica node stayed between 0.60 and 0.62 V while OUT fell from 0.575 to 0.46 V, and vbn moved only from 0.51 to 0.58 V. In the DC sweep at the same corner the replica follows OUT within 8 mV over the whole window, so the replica loop is too slow rather than out of range at this corner. Its bandwidth and phase margin were not measured, and the pump bench was not run at this corner.

The lag fits the slow exit from the pump's start-up latch, in which the up steering level's sink took its gate from vbn and held the replica's up switch off. xhps now mirrors the pump's reference, and the loop bench locks at this corner (doc/failures/loop-slow-cold.md). This 20 ns transient was not run again on the new pump.
