# Pump testbench read the charge before the pump settled

The first pump testbench released PRESET at 2 ns and took the change of OUT per cycle from 8 to 18 ns. The per-cycle steps were still drifting by a factor of two at 18 ns, because the replica loop and the dump buffer follow OUT with time constants of 10 to 20 ns and OUT ramps whenever the offset is away from the zero. A two-point fit then gave roots that moved by 15 ps between runs of different length. The runs now last 40.6 ns and measure from 28 ns. After two runs 20 ps apart, a third run is placed at the secant estimate and a fourth at the regula falsi estimate, and the zero is interpolated between the closest pair that brackets it. A straight fit was dropped because the charge bends near the window edges, where one run at 0.85 V gave a root of +241 ps.

At ss, 1.14 V and -40 °C the self-biased reference buffer starts with REF high, so the first REF rising edge came after 3.5 ns and the DN pulse of the first cycle lasted about 3 ns. With PRESET released at 2 ns that pulse pulled OUT from 0.575 to 0.10 V. PRESET is now released at 4.6 ns, after the first REF edge, and the same run holds OUT at 0.575 V until then.
