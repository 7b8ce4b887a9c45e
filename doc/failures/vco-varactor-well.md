# VCO varactor well junction missing from the model

The first PMOS varactor had its well tied to its source and drain on the coupled node. The sg13_hv_pmos model has no junction from the n-well to the substrate, so about 24 fF a side of real capacitance was missing from that node. A development run with the kit's deep n-well diode (ddnwpsub, 20 um by 4.5 um) in its place lowered band 0 from 11.11 to 10.99 GHz at VTUNE 0.30 V and cut its span from 267 to 229 MHz at tt. The diode cannot stay in the block, because it is not one of the block devices and the signoff netlist check rejects it.

The well was moved to VBVAR. Its junction to the substrate now loads a decoupled bias line and not the tank, and the junctions that remain on the coupled node are the p+ source and drain, which the model covers through their areas and perimeters. The varactor was then cut from 36 to 32 um, the coupling capacitors raised from 300 to 400 fF and the fixed tank capacitor set to 198 fF, to restore the range.
