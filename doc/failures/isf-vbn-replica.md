# ISF bench operating point stalls on VBN

The ISF bench first made VBN with 0.5 mA from an ideal source into a diode-connected unit tail. Once the prescaler's trim decode passed VBN through switches to the tail segments' bases, the operating point failed at that replica transistor (timestep too small at the initial point), after gmin and source stepping had both failed. The high-impedance replica node could not settle against the switched base load during the operating-point search. VBN is now a stiff level found from a DC sweep of one unit tail for 0.5 mA at the corner, and the ring starts and oscillates with the current netlist.
