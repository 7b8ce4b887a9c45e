# Spur deck without an operating point after the VCO's cascode

With the cascoded VCO tail the spur deck (PFD, pump, filter, bias and the VCO of band 8 on its own tuning node) found no operating point at tt. Dynamic and true gmin stepping and source stepping all failed, and the bias block's HBT temperature function received NaN, as in the loop deck. The same deck with the previous VCO converged, and the PFD and pump were not the cause (both their old and a trial version failed with the new VCO).

The deck already started VBN near its level with a nodeset, which the fast corner needed. Nodesets for the VCO's tail (2.4 V) and its base (1.1 V) as well let it converge at tt, slow and fast. Nodesets for the cascode's own nodes broke the fast corner, so they are not set. With the change the spur bench gives −81.26, −84.84 and −60.76 dBc at tt, slow and fast (`signoff sim signoff/clockgen.toml spur`, schematic), and the planted reset-length slip still fails the row at tt and slow (−41.59 and −40.01 dBc, hand-run copy of the tree).
