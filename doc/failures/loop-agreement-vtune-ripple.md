# Agreement: model VCO measured with 1 pF on VTUNE

The first behavioural loop for the phase step took the VCO from the loop bench's own band runs, which use the vco bench's deck with VTUNE set through 1 kΩ and 1 pF. Against a copy of the loop bench's tt deck with a 20 ps step, run by hand (band 9, pump code 3, preset VTUNE 0.552 V), the two loops drifted apart from the first cycle, and at the cycle mean of VCP the transistor tank ran 3 to 14 MHz away from the model's curve.

The tank's swing reaches VTUNE through the gates of the varactor. The vco bench's 1 pF shorts that ripple, while lf's C3 of about 0.1 pF behind R3 leaves roughly ±30 mV of it on VTUNE, and the varactor's nonlinearity turns the ripple into a frequency shift. With lf between the set voltage and VTUNE the same deck gives 12.4139 GHz at 0.552 V instead of 12.3998 GHz (both measured from 1.0 to 1.6 ns). The tank is also still settling at 1 ns, and the same point measured from 6 to 8 ns gives 12.4065 GHz.

The model's VCO now comes from the vco bench's deck with lf on VTUNE, measured from 6 to 8 ns at the preset and 50 mV either side (`loop_vco_lf`). Over cycles 4 to 13 of the hand-run deck the tank stayed within −0.5 and +2.6 MHz of that curve at VCP's cycle mean. Note that the loop bench's band search and preset still use the 1 pF deck, so at tt the loop starts about 14 MHz above the target.

The model also left out loads and delays that its filter and PFD see in the deck. The pump's output adds 126.5 fF on VCP at code 3 and 0.552 V (an AC run of the idle pump, `loop_pump_load`), more than the 60 fF that the filter design allowed for, and VTUNE carries 66 fF of the varactor's gates with the tank at rest (`loop_vtune_load`). Both, with the top level's wire loads, are now on the model's filter nodes. The PFD's outputs follow its clocks by 290 ps at tt, which the model's flip-flops (20 ps) left out, and the model now takes that delay from the PFD's own run, the one that gives its reset pulse. On the bench run's waveform at tt the delay moved agreement from 23.7% to 22.1% (recomputed outside the bench).
