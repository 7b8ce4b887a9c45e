# Loop bench sign check read the proportional kick

In the clean-clone CI run of the revision with the three-edge probes, the ten transistor cycles at tt started at +40.1 ps, counted 31 in every cycle and ended at −8.6 ps, and the settling run locked at +2.3 ps, yet the bench printed `transistor_right_sign = 0` and `locked = 0`. The check compared VTUNE's mean over the first and the last reference cycle with the sign of the mean error. VTUNE's cycle mean carries the proportional path's kick, about Q·R1/T for a cycle's charge Q, which follows that cycle's own error: a run that starts at +40 ps and ends below zero lowers VTUNE's cycle mean by some 50 mV while the integrating capacitor rises by a few millivolts. The check passed in the previous revision only because that run's mean error happened to be negative.

The check now compares the mean voltage of the filter's integrating capacitor (the node between R1 and C1), whose change is the net charge of the cycles between. This change was made after that CI run and was not run before the stop.
