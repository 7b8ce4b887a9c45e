# Prescaler tail shorted by a node name

The first ring did not start and its tail stage carried no current in the always-on segment. The tail subcircuit had a port named E and an internal emitter node named e, and SPICE node names are not case-sensitive, so the unit transistor had its collector tied to its own emitter. The internal node was renamed em. Internal node names in the prescaler now never repeat a port name in another case.
