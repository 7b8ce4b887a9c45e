# Tank loss missing from the VCO noise

The tank is held at each bias point through 1 Ω sense resistors, which cannot be done with the coil in place, so the first VCO noise decks had no coil. The coil's series and substrate resistance set the tank's own loss noise, the floor of any LC VCO. A copy of the coil with both ends held at the centre-tap supply through its own sense resistors now runs once in the same deck, and its noise enters every bias point.
