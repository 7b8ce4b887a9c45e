# Cold start: a serving band read from a stand-in curve

The model bench measures at VMID only the bands that a copy of the sequencer's search counts at this corner, and gives the other bands a stand-in curve. The first wiring filled every band outside the counted set with a stand-in, including serving bands whose whole window had already been measured. At tt the temperature ramp then lost lock at about 92 °C at N = 31, the logic recalibrated at the hot end and counted band 11, which was read from its stand-in. The check on the logic's listing stopped the bench (model bench, tt, schematic).

Every band measured at VMID now keeps its measured curve, and stand-ins go only to bands that were neither measured nor counted. The check stays: a band or PTRIM code that the logic holds for a whole window must have been measured, and the band it locks on must be a serving band.
