# Pump down cascode starved the down path

The first pump had NMOS cascodes at l=0.13u under down sources at l=0.5u, with the cascode gate 0.15 V above the mirror diode. At minimum length the sg13_lv_nmos threshold is about 0.15 V higher than at 0.5 µm, so the cascode needed more gate voltage than the bias gave. Its source fell to a few millivolts, the down current dropped below 300 µA, and the replica op-amp railed at the clamp (0.95 V) while the replica node sat at 0.98 V. The cascodes now use the same finger (w=2u l=0.5u, PMOS w=3u l=0.3u) as the sources they sit on. The DC sweep at tt then balanced the pump within 0.1% (benches/pump_sweep.py, schematic). Each cascode is now 60 fingers, shared by all code segments, to keep its drain capacitance small.
