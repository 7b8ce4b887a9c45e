# ISF prediction wider than the simulated lock range

At tt and PTRIM 4 the lock range predicted from the ISF of the injected nodes is 4.78 to 19.30 GHz for divide by 2 and 6.43 to 16.50 GHz for divide by 3, against static edges of 6.569 to 15.456 GHz and 8.475 to 14.706 GHz from the prescaler bench's own bisection (prescaler bench, tt, schematic). The worse ratio is off by 43.3% of its simulated range, against 20% for the stretch row. The prediction is linear in the injected current and uses the ISF of the free-running ring, while at 0.4 V a side on the followers the tails of b and d take about 0.28 mA amplitude against a stage tail of about 0.3 mA. The injection is strong, so it changes the waveform whose ISF the prediction assumes. The kick count does not bear on it (30, 24 and 20 kicks gave the same divide-by-2 edges within 0.05 GHz). With the followers at 0.15 V a side the same tools predict 8.53 to 15.57 GHz against simulated edges of 9.387 to 15.544 GHz, an error of 14.0%, which places the miss in the strong drive rather than in the tools. The bench keeps the design's drive for the comparison, the row stays open with its figure, and the ring is not changed for it.
