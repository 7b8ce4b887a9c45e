# PFD complement outputs skewed

UP and DN came through an inverter, a pass gate and a driver, while UPB and DNB came through three inverters. With a pass gate of w=1u and w=2u the true outputs led their complements by 12 ps, and because the pump's steering commands take one edge from each, the pump saw the up pulse 17 ps longer than the down pulse for the same input offset. A pass gate of w=0.6u reversed the skew to 15 ps. At w=0.8u and w=1.6u the outputs agree within 5 ps and the steering commands within 3 ps at tt (14 ns transient with refbuf, pfd, cp and lf, schematic). The skew was not checked at the other corners.

The PFD's devices were later doubled in width with their ratios kept. The skew was not measured again.

The pump takes UP and DNB only, so the skew between the true and complement outputs does not reach it. UPB and DN now have light drivers, and what matters is the delay from qu to UP against the delay from qd to DNB, which the pump testbench includes.
