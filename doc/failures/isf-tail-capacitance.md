# No charge swing at an emitter node

The first divide-by-3 run of the ISF bench stopped before any kick, because the capacitance estimate at the tail of stage f came out negative (−2.7 fF). The estimate is the imaginary part of the node admittance at three times the ring frequency, and an emitter node fed from a base with series resistance looks inductive there, so no charge swing could be formed to normalize the ISF. The bench now keeps the ISF in radians per femtocoulomb at every node, which needs no swing and is all that the lock-range prediction uses, and gives the normalized harmonics only where the capacitance estimate is positive.
