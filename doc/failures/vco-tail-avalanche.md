# VCO tail current rose with temperature through avalanche in the tail

The loaded VCO fell with temperature by 103 ppm/°C at tt (27 to 125 °C) and by 280 ppm/°C at fast (−40 to 125 °C), and the curve was strongly bent, so the band held after calibration could not follow the temperature ramp at fast. The figures below come from the vco bench's own loaded deck (prescaler on PS, driver on DR, both as transistors) run outside signoff at one band and VMID, with `.temp` set in the corner's header (schematic).

| corner, band | design | −40 °C | 0 °C | 27 °C | 75 °C | 125 °C | drift |
|---|---|---|---|---|---|---|---|
| fast, band 5 | before | 12.3726 | 12.3558 | no operating point | 12.1168 | 11.8017 GHz | −280 ppm/°C |
| | after | 12.3826 | 12.3766 | 12.3699 | 12.3517 | 12.3206 GHz | −30 ppm/°C |
| tt, band 9 | before | 12.3247 | 12.3181 | 12.3117 | 12.2817 | 12.1876 GHz | −103 ppm/°C from 27 °C |
| | after | 12.3336 | 12.3281 | 12.3231 | 12.3104 | 12.2872 GHz | −30 ppm/°C from 27 °C |
| slow, band 12 | before | 12.2480 | 12.2408 | 12.2356 | 12.2203 | 12.1883 GHz | −30 ppm/°C |
| | after | 12.2578 | 12.2502 | 12.2447 | 12.2306 | 12.2082 GHz | −25 ppm/°C |

At fast the drift was −34 ppm/°C between −40 and 0 °C and −520 ppm/°C between 75 and 125 °C. Over the same range the tail's emitter voltage rose from 0.29 to 0.49 V, so the tail current went from about 2.9 to 4.9 mA against 2.5 mA by design, and the differential peak from 0.67 to 0.83 V.

The pair's emitters sit a base-emitter drop below VDD33, so the single tail device had 2.2 to 2.4 V across it, above the open-base breakdown of npn13G2. Its avalanche current leaves through the base, and the base is fed from VBN through the enable's PMOS pass, which is a high impedance. In the operating point the tail's base stood 20 mV above VBN at tt and 27 °C, 64 mV at tt and 125 °C, and 71 mV at fast and 125 °C. The four follower tails (about 2.2 V across each) pushed their avalanche current into VBN itself, which held at 1.14 V at fast and 125 °C where it falls to 1.01 V once the avalanche is gone. The extra current raised the swing, the pair's base-collector junctions conducted harder on the peaks, and the tank fell. Every step of this grows with temperature, with VDD33 and with the fast HBT, hence the bend and the spread over the corners.

The split below holds one group of devices at 27 °C (`dtemp` or `trise` on the instances) while the rest follow the die, in the same deck at tt, band 9, VMID, −40 to 125 °C. The groups interact through the swing, so the figures show which paths matter and do not add up.

| held at 27 °C | drift |
|---|---|
| nothing | −67 ppm/°C |
| core pair | −22 ppm/°C |
| tail device, its resistor and the enable switches | −10 ppm/°C |
| band switches | −72 ppm/°C |
| varactor devices and tap string | −16 ppm/°C |
| VBVAR replica in the bias block | −126 ppm/°C |

The band switches play no part. VBVAR's replica takes back 55 to 60 ppm/°C of the varactor's own drift at tt and at fast, as designed.

The tail is now cascoded. A second six-unit device with its base on a decoupled divider at 0.6 of VDD33 takes about 1.3 V, and the current source keeps about 0.9 V. The tail's base now sits 5 to 9 mV below VBN at tt, and the tail current stays within 1% over the range. A 0.9 kΩ resistor in the collector of each follower tail holds it at 1.3 V at tt and 1.5 V at fast and 125 °C. The tail went from five to six units, because without the avalanche current five units gave only 0.51 V of differential peak at tt.

A level shift of the pair's bases through 150 fF coupling capacitors, with the bases 1 V below the collectors, gave −2 to −10 ppm/°C at all three corners, but the model bench's noise grouping finds the pair by its bases on TANKP and TANKN and stops with an error without it. The cascode keeps the cross-coupled pair, and the remaining drift comes mostly from its base-collector junctions at the peaks.

The vco bench keeps its rows with the change (`signoff sim`, schematic):

| corner | range | overlap | worst Kvco ratio | power |
|---|---|---|---|---|
| tt | 11.111 to 13.405 GHz | 135.7% | 1.129 | 22.85 mW |
| slow | 10.608 to 12.842 GHz | 115.7% | 1.210 | 19.46 mW |
| fast | 11.656 to 13.944 GHz | 160.5% | 1.175 | 26.64 mW |

At tt, band 9 and VMID, the VDD33 current is 6.93 mA against 6.95 mA before, and the prescaler's differential input peak is 0.528 V against 0.536 V.

The model bench's ramp budget (schematic) now reads:

| corner | VCO drift | ratio | need at 125 °C | reach up | need at −40 °C | reach down | ramp |
|---|---|---|---|---|---|---|---|
| tt | −33 ppm/°C | 30 | +39 MHz | +224 MHz | −27 MHz | −117 MHz | held |
| | | 31 | +41 MHz | +253 MHz | −28 MHz | −115 MHz | held |
| slow | −26 ppm/°C | 30 | | | −51 MHz | −118 MHz | held |
| | | 31 | | | −53 MHz | −229 MHz | held |
| fast | −30 ppm/°C | 30 | +60 MHz | +213 MHz | | | lost at 17 °C |
| | | 31 | +62 MHz | +174 MHz | | | lost at −13 °C |

At fast the loss no longer comes from the VCO. VTUNE ran to the pump's limit when the prescaler's divide-by-3 range, which the model moves with the ring's drift of −1033 ppm/°C from its measured upper edge of 12.7 GHz at PTRIM 6, fell below the output frequency. That happens 23 °C above −40 °C at 12.4 GHz and 53 °C above it at 12.0 GHz, where the ramp left the window (−16.7 and 13.9 °C). The same bench with the previous VCO and the same other blocks (model bench script, fast, schematic) left the window at 13.5 and −16.9 °C and lost lock at 18.9 and −12.7 °C, so the present prescaler fails the ramp at fast with either VCO. The earlier fast figures (lost at 47 and 34 °C) came from the previous prescaler netlist. It is the held-trim case of the prescaler (Divide-by-3 lost with PTRIM held from −40 °C at the slow corner) and needs a trim that follows temperature or a new PTRIM search.

At tt the model bench gives the same loop and noise figures with both VCOs, within 0.05° of phase margin and 0.2 dB of free-running phase noise (−102.4 against −102.2 dBc/Hz at 1 MHz, −122.4 dBc/Hz at 10 MHz for both), and 0.347 against 0.345 ps of jitter.
