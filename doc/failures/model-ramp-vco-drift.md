# Temperature ramp: the held band runs out of tuning range at fast

At the fast corner the cold start locked at −40 °C on band 2 at N = 30 and band 5 at N = 31, with PTRIM 6, and the ramp toward 125 °C lost lock at both ratios. VTUNE rose from 0.54 and 0.61 V, left the tuning window at 0.85 V near 0 to 15 °C, reached the rail, and LOCK fell at about 34 °C (N = 31) and 47 °C (N = 30). The loaded VCO fell by 280 ppm/°C at VMID (runs at −40 and 125 °C, band 5), which is about 570 MHz over the range and more than one band covers across the window (model bench, fast, schematic).

The drift came from avalanche in the VCO's tail, which raised the tail current with temperature. The tail cascode and the smaller tap capacitors of the VCO fixed it (see the note "VCO tail current rose with temperature through avalanche in the tail"). The loaded VCO now drifts by about −30 ppm/°C at every corner, and the locked band reaches far beyond what the ramp needs:

| corner | vco_tc | ratio | band | need at the far end | reach | ramp |
|---|---|---|---|---|---|---|
| tt (27 °C) | −33.3 ppm/°C | 30 | 7 | +39.3 MHz at 125 °C, −26.7 MHz at −40 °C | +224.4 MHz, −117.1 MHz | held |
| | | 31 | 10 | +40.6 MHz at 125 °C, −27.6 MHz at −40 °C | +253.3 MHz, −114.9 MHz | held |
| slow (125 °C) | −25.8 ppm/°C | 30 | 11 | −51.0 MHz at −40 °C | −117.7 MHz | held |
| | | 31 | 13 | −52.7 MHz at −40 °C | −229.2 MHz | held |
| fast (−40 °C) | −30.4 ppm/°C | 30 | 2 | +60.5 MHz at 125 °C | +212.9 MHz | lost at 99.1 °C |
| | | 31 | 5 | +62.6 MHz at 125 °C | +173.5 MHz | lost at 57.3 °C |

Every figure comes from the model bench on the schematic blocks, `signoff sim signoff/clockgen.toml model --corner C -j 1`, one run a corner. At fast the VCO is no longer the cause. The remaining loss comes from the prescaler, whose divide-by-3 range with PTRIM held from −40 °C no longer reaches 12.0 GHz at 125 °C (see the note "Temperature ramp: the held PTRIM code loses divide-by-3 at 125 °C at fast").
