# Cold start: tuning tables as Verilog-A parameters

The oscillator's frequency depends on the band through a measured table of 16 curves, the ring's on PTRIM through 8 values, and the pump's current on the ICP code. OpenVAF rejects array parameters ("unexpected token '['"), and 80 or more scalar parameters would have to be written out by hand in the module.

The tables are XSPICE `pwl` models instead, keyed by one voltage. The key of the VCO table is 10 V for every band plus VTUNE, so the 16 curves lie side by side on one axis, each held flat 3 V beyond its points. The pump's table is keyed the same way by the ICP code and the pump's output voltage, and the ring's by the PTRIM code. The Verilog-A module `feedback.va` only combines the looked-up frequencies, so it stays free of tables and of the constructs that OpenVAF gets wrong.
