# Prescaler output crossings at −40 °C with a small ring swing

Once the ring's tails took a current rising 2.2 times from −40 to 125 °C, the swing rose with it. With the main tail at about today's 0.22 mA at 125 °C and 1.14 kΩ of fixed load, the ring's differential peak was 80 mV at −40 °C and 180 mV at 125 °C, against 160 to 240 mV for the old ring at both ends. At −40 °C the output buffer still gave about 250 mV, but the input's feedthrough through the divide-by-3 injection and the ring added a second pair of crossings to the output in every cycle (at 12.2 GHz rising edges 69 ps and 95 ps apart in divide-by-2, and 60 ps and 186 ps apart in divide-by-3 with 1.4 times the current). The ring followed the input, yet the lock check saw two edges a cycle, so static divide-by-3 at tt and fast and divide-by-2 at fast failed at every grid point at −40 °C, at 0.8 times the tank swing. With 1.4 times the tail current (111 mV at −40 °C) divide-by-2 locked and divide-by-3 did not.

The tails now carry about 1.7 times that current and the loads are 15 % higher, which gives 147 to 155 mV at −40 °C and 309 to 323 mV at 125 °C at the picked codes. Divide-by-2 and divide-by-3 then lock at −40 °C at every corner at 0.8 and 1.0 times the tank swing. The cost is power at 125 °C (5.06 mA from VDD33 at slow) and a larger swing at the hot end, where the input pairs' bases rise about 0.3 V above their collectors. The figures come from development runs of benches/ring.py's decks on the schematic.
