# New PFD outputs out of step at the pump

The first version of the faster PFD drove DNB from qdb through a pass gate and UP from qub through one inverter. Both outputs crossed mid-rail together, but DNB's edges were slow, and the wide pull-up and narrow pull-down of the pump's c0 gate turned the slow rising edge into a late end of the down command. The pump testbench without mismatch gave +48.3, +33.8 and +55.9 ps at VTUNE 0.30, 0.575 and 0.85 V (tt, schematic, pump unchanged).

Driving DNB from qd through an inverter instead, with no pass gate, gave sharp edges but placed DNB 30 to 45 ps after UP at both edges. The result was +46.3, +25.8 and +63.5 ps, although the two commands lasted equally long within 6 ps. While only one of the two currents flowed, OUT stepped by 35 to 95 mV (0.85 V, hand-run copy of the pump testbench), and near 0.85 V the up switch has little headroom to spare. The up and down commands must therefore switch together at both edges, not only last equally long.

The pass gate now sits in the UP path (qub, pass gate, UP inverter), and DNB comes from qd through an inverter. The outputs leave the PFD within 6 ps of each other at both edges, and the static error without mismatch fell to +7.3, +6.9 and +10.6 ps before the pump's commands were trimmed again. With the final sizes UP and DNB lie 7 ps apart at the set edge and 14 ps apart at the reset edge (tt), and the c0 trim in the pump takes up the difference.

This PFD was tried and not kept (see "Static error spread over mismatch samples", the section on the PFD with one gate from each edge).
