# Driver swing short at the slow corner

The first driver had a 16-unit (8 mA) output tail, a 2 mA predriver with 150 ohm loads and Nx=8 output devices. It gave 400 mV peak-to-peak differential at 12.5 GHz at tt and 373 mV at the slow corner (benches/drv.py, schematic). The tail current falls with the rppd sheet resistance at the slow corner while the external 100 ohm load does not, and the 300 mV predriver swing into the large output devices did not switch the output pair fully when the devices were slow.

The output tail is now 18 units (9 mA) as two Nx=9 devices, the output pair is Nx=6, and the predriver runs 1.5 mA into 280 ohm loads for 420 mV. A 160 ohm common resistor above the predriver loads lowers the output stage so that the output tails see about 1.8 V collector to emitter instead of 2.05 V. The swing at 12.5 GHz is 450 mV at tt, 415 mV at the slow corner and 478 mV at the fast corner, and the driver draws 10.5 mA (34.7 mW) at tt, against a budget of 33 mW.
