# Loop filter sections interact and cost phase margin

The first cut of the filter (R1 8.9 kΩ, C1 11 pF, C2 0.4 pF, R3 C3 at 128 MHz) sizes each section on its own. With C3 at 0.1 pF plus about 0.1 pF of the VCO's varactor gates on VTUNE, the open-loop check in tools/filter_design.py gives 54.0° to 57.7° over 0.8 to 1.25 times the loop gain, and a crossover of 7.7 MHz, instead of 59° to 62° at 8 MHz.

The R3 C3 section loads the first section below 128 MHz and pushes the two poles apart, so the lower one moves towards the crossover. An exact placement of both poles at 48 and 128 MHz has no solution once C3 and the load exceed about 55 fF, and the VCO's load alone is larger than that.

The fix keeps the zero at 1.6 MHz and the R3 C3 time constant at 128 MHz, and lowers C2 to 0.19 pF so that the margin at nominal gain equals that of the ideal zero and poles (60.9°). R1 is then set for a crossover of exactly 8 MHz. The margin becomes 59.0° to 61.7°. The price is 4.2 dB less attenuation of the 400 MHz reference than the ideal shape gives, which the spur bench has to absorb.

The VCO's load on VTUNE was measured with an .ac run of the first ip/vco.spice at tt with its tail off: 0.144 pF at 0.30 V, 0.077 pF at 0.575 V and 0.079 pF at 0.85 V. With the drawn values the margin is 57.1° to 60.3° at the low end of the window and 60.0° to 62.4° elsewhere. C2 is now small enough that the pump's output capacitance matters, so that capacitance has to come off the drawn C2 once the pump is final.
