# Pump steering at the cascode drains

The second pump steered each cascode drain between OUT and the dump node through transmission gates. The first gates (w=2u NMOS, w=4u PMOS) dropped 0.6 V at 530 µA with OUT at 0.3 V, which pushed the up cascode out of saturation and made the up current fall by 25% across the window. Gates of w=10u and w=20u fixed the DC sweep, but in the pump bench the cascode drains still sat 0.1 to 0.2 V away from OUT and swung by 50 to 150 mV at every switching edge. Complementary commands also left a short gap in which neither gate conducted. With the loop filter on OUT the static error moved between +56 and -89 ps over the window (tt, schematic).

The switches now sit between the sources and two cascodes, one to OUT and one to the dump node, so no cascode drain changes its node. The commands overlap by 70 to 110 ps at tt, so one switch is always closed and the source drains never float. In one version a node name shared by a NAND and a hand-written NOR (su_0) shorted the steering NOR, and the up current read 106 µA until the NOR nodes were renamed. The first overlapping commands drove the up switch straight from a NOR and switched it in 250 ps, so every command now has its own inverter driver.
