# Free-running ratio of the two rings

Delay capacitors of 11 fF on every ring node gave free-running frequencies of 6.36 GHz for the 4-stage ring and 3.48 GHz for the 6-stage ring at code 4, a ratio of 1.83 instead of 1.5. With 300 mV swing the stages behave close to single-pole amplifiers, so each stage supplies 45 degrees of phase in the short ring and 30 degrees in the long one, and the ratio tends to tan 45° / tan 30° = 1.73 rather than to the 6/4 of switching stages. The mux stage adds its own load to both loops. The delay capacitors were taken off the two added stages (e and f), which brought the ratio to 1.53. The later balance, with a smaller capacitor on e and f, is in prescaler-ratio-drift.md.
