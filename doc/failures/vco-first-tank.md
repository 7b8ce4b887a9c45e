# VCO first tank ran at 18 to 30 GHz

The first tank used a 0.41 nH coil with a bank of 20 fF MIM pairs and no fixed capacitance, and it oscillated at 18.0 GHz in band 0 and 29.6 GHz in band 15 at tt. The transistors, followers and switches added only about 70 fF differential, far less than the 360 fF that 13.3 GHz needs with that coil. The coil was raised to 0.55 nH (two 190 pH halves coupled by 0.45), the bank LSB was cut to 15.5 fF with a 6.2 um switch, and a fixed 200 fF MIM was placed across the tank. The bench then gave 11.11 to 13.37 GHz at tt.
