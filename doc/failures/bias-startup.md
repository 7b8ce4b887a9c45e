# Bias start-up oscillated before settling

The first start-up circuit sensed the core current with a PMOS leg into a long sg13_hv_nmos pull-down, and an inverter drove an NMOS that pulled the PMOS gate line down while the sense node was low. In a 10 ns supply ramp at tt, VBN had not settled after 200 ns. The gate capacitance of the long pull-down coupled the rising supply into the sense node and delayed the kick. The kick then released at about a third of the nominal current, where both inputs of the error amplifier are almost equal because the rppd resistors across the diodes carry most of the current. The amplifier output crept up, the current fell back, and the kick fired again. A heavy PMOS gate line (30 units of w=10u l=2u on a one-unit diode) added a pole near 8 MHz inside the loop.

The sense leg is now two units into a 100 kohm rppd, so the sense node sits within 0.3 V of VDD33 in operation. The kick is a PMOS from VDD33 into the amplifier output, gated by the sense node, so the core overshoots above its nominal current and the amplifier pulls it back from the side where it has gain. The mirror units were cut to w=4u l=1u and the diode to two units to move the gate-line pole up. After a 10 ns ramp, VBN is within 1% of its final value 49 ns after the ramp ends at tt, 43 ns at slow and 42 ns at fast (benches/bias_dc.py, schematic). A 1 us ramp reaches the same VBN.
