# Unit tail current follows the rppd sheet resistance

The unit tail (one npn13G2 over the w=1u l=1.7u rppd, 507 ohm at tt) carries 494 uA at tt, 450 uA at the slow corner and 546 uA at the fast corner (benches/bias_dc.py, schematic). Over temperature at tt it stays within 491 to 495 uA, and over 3.135 to 3.465 V within 492 to 496 uA, so the spread of -9% and +10% comes from process alone.

The reference current is a bandgap voltage over rppd, and the kit's corner files move rppd, rsil and rhigh together by 10 to 25%. No resistor on this kit gives an absolute current, so a 0.5 mA tail within a few percent over process cannot be reached this way. This is not fixed. The tail current times an rppd load, which sets every CML swing, holds over process, and IBCP times R1 of the loop filter holds for the same reason. A block whose swing goes into a fixed external resistance, such as the driver into 100 ohm, needs its own margin for the slow corner.
