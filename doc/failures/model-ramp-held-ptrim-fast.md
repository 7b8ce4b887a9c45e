# Temperature ramp: the held PTRIM code loses divide-by-3 at 125 °C at fast

At the fast corner the cold start picks PTRIM 6 with the die at −40 °C, and the ramp to 125 °C then loses lock at both ratios, at 57.3 °C for N = 31 and at 99.1 °C for N = 30. The VCO is not the cause. It drifts by −30.4 ppm/°C, so the locked band needs only +60.5 and +62.6 MHz at 125 °C against a reach of +212.9 and +173.5 MHz. VTUNE leaves the window a few degrees before each loss (53.3 and 94.7 °C) only because the pulled prescaler slows the feedback and the loop drives VTUNE to the pump's limit (model bench, fast, schematic, `signoff sim signoff/clockgen.toml model --corner fast -j 1`).

The prescaler does not hold the ratios at 125 °C with the code picked at −40 °C. At PTRIM 6 the free ring falls by 1033 ppm/°C, and divide-by-3 locks statically on the prescaler bench's deck at these points:

| die | 11.1 GHz | 11.7 GHz | 12.0 GHz | 12.4 GHz | 12.7 GHz | 13.3 GHz | 15.0 GHz |
|---|---|---|---|---|---|---|---|
| −40 °C | locked | | | | | locked | not |
| 125 °C | locked | locked | not | not | not | not | |

Blank cells were not run, because the checks stop at the outermost point that locks. The 125 °C runs use the unit tail bias at 125 °C and the prescaler bench's drive at fast (0.338 V peak). With the bench's previous drive of 0.4 V peak and no resistor in the follower copy, 12.0 GHz locked at 125 °C and 12.1 to 12.7 GHz did not (single runs of the same deck builder outside the bench). The prescaler bench runs the held code the other way round at fast, picked at 125 °C and held at −40 °C, which the design review records as locked over the whole grid (case S1).

The model used to move both edges with the free ring, which left the modelled range at 125 °C 17% below its −40 °C value whatever the block did. It now takes the edges from the static checks at both temperatures and moves each edge on the straight line between them (−729 ppm/°C for the high edge, 0 for the low edge at the grid's resolution), so both losses are the block's own, because neither 12.0 nor 12.4 GHz locks at 125 °C. The temperatures at which they occur are only as good as a straight line between 0.1 GHz grid points, and the true high edge at 125 °C lies between 11.7 and 12.0 GHz. No fix has been made in the prescaler. The ring's drift at a held code must shrink to what the divide-by-3 range can pull, or PTRIM must be searched again when the die temperature has moved.

## Fix

The ring's tails now take a current of the prescaler's own that rises 2.2 times from −40 to 125 °C, so the ring drifts by −140 to +98 ppm/°C at the picked codes and the code picked at either end of the range is the same as at the other at every corner. The model's ramp holds lock for N = 30 and N = 31 at tt, slow and fast (`ramp_locked_n30` and `ramp_locked_n31`, model bench in the clean-clone CI run given in the README), and the pending row is removed (note "Prescaler ring drift over temperature").
