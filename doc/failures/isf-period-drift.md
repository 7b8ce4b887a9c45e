# Ring period drifts during the kicked run

In the first kicked runs of the prescaler ring the first kick read a phase shift about 20 times that of its neighbours at both nodes tried. The ring's period was still falling by about 0.005 ps a cycle at the first kick and by 0.2 ps over the whole run, because the npn13G2 model heats itself with a thermal time constant of about 5 ns. The straight line fitted to the crossings over the 12 cycles before that kick turned this drift into a false step. The fit around each kick now has a drift term common to the crossings before and after the kick, and uses at most 8 cycles on each side. A test with a drifting synthetic oscillator keeps this covered.
