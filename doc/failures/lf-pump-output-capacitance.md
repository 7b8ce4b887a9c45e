# Filter C2 without the pump's output capacitance

The model bench, which simulates `lf` with the pump on VCP, gave 54.75° of phase margin at slow (band 11, VTUNE 0.30 V), about 4° below the 59° to 62° of the filter design. The design took C2 as the drawn capacitor with the resistors' own capacitance and the wire, and left out the drain capacitance of the pump's steering switches, which sits on VCP in parallel with C2. The wider switches of the present pump add about 60 fF there.

The drawn C2 was cut from 0.16 pF to 0.10 pF (8.23 µm square), so that the total on VCP stays near the designed 0.19 pF. A fit of the simulated filter in the slow run gave 55.25°, 55.76° and 56.28° for cuts of 20, 40 and 60 fF (model arithmetic on that run's block data, not a new run).
