# Pump cascode sources floated between pulses

With the steering switches between the current sources and two cascodes (one to OUT, one to the dump node), the OUT cascode's source was left floating whenever its switch opened. The cascode kept conducting in weak inversion while that node decayed, and about 12 µA went on flowing into OUT for the rest of the reference cycle. At the same time the cascode gates sat too close to the sources' levels for 400 µA: the down sources had 24 mV across them and the up sources 85 mV, so both were in triode and the replica op-amp drove vbn 0.15 V above the reference diode to make up the current. In the short pump testbench (refbuf, pfd, cp and lf at tt, schematic) the zero of the net charge came at +51, +24 and -10 ps for VTUNE of 0.30, 0.575 and 0.85 V, and the charge per cycle was still drifting by 2 fC a cycle after 15 ns.

The pump now has one cascode for each polarity, and its drain is steered between OUT and the dump node by a switch pair (PMOS for up, NMOS for down). The overlapping commands keep one switch of each pair closed, so no node floats and the tail after a pulse is below 0.5 µA. Near the middle of the window each pair works as a common-gate stage and isolates OUT from the dump node. The bias resistors xrb and xrp are 16 µm long. The down sources then have about 0.07 V across them with OUT at 0.30 V (DC sweep at tt), which leaves the down cascode 0.2 V. The down steering driver has the same strength as the up driver (w=4u and 8u), because the weak driver that had been there delayed the down switch by an amount that depended on VTUNE.

The switches are small (8 PMOS and 11 NMOS fingers), because each switching edge moves a fixed charge between OUT, the dump node and the shared drain, and larger switches made that charge depend more on VTUNE. The NMOS count was chosen for the least spread over the window at tt. The steering gates and the PFD were then doubled in width, which lowered the spread with mismatch at 0.575 V from 12.7 to about 8 ps (ten samples at tt). With the pump testbench at tt and no mismatch, the zero of the net charge now lies at 0.0, -10.4 and -8.9 ps for VTUNE of 0.30, 0.575 and 0.85 V (bench pump, schematic). The low end of the window is still the weak point, as the note on the pump gain at the low end of the window describes.

Status: superseded. The separate cascodes and the overlapping rail-to-rail commands have since been replaced by switch pairs that act as the cascodes and are driven from steering levels, as the note on the steering pairs out of saturation at the window ends describes.
