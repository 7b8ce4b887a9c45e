# ISF probe at PTRIM 10 without an operating point

With four trim bits the sequencer's rule picks PTRIM 10 at tt, and the divide-by-3 probe deck of the ISF comparison found no operating point with any of the three option sets (`rshunt=1e12 noopiter`, none, `rshunt=1e12`). Its first AC point failed each time with a transient operating point that ran out of time steps in a follower HBT (`xqfp`), so the bench stopped without `isf_error_pct`. The divide-by-2 probe and every divide-by-2 kicked and injection deck converged with the first set. The run was the prescaler bench on the schematic at tt (`signoff sim`, the bench's netlist extended by the VCO's blocks).

The failed deck was run again by hand, one option set at a time, each to its first AC point or to its end.

| options | result | CPU s |
|---|---|---|
| `noopiter` | no operating point | 21 |
| `rshunt=1e11 noopiter` | every AC point and the transient | 15 |
| `rshunt=1e12 noopiter itl1=1000 gminsteps=100 srcsteps=100` | no operating point | 18 |
| `rshunt=1e10` | no operating point | 22 |
| `rshunt=1e12 noopiter gmin=1e-11` | no operating point | 24 |

A shunt of 100 GΩ on every node without the plain first Newton attempt is now the second set, tried after the first fails, because it is the only one that brought the deck in and it is still far below any conductance that the ring sees at its frequency. Decks that converge with the first set are unchanged. In the later runs every divide-by-2 deck at tt failed the first set and converged with the second, so each paid for a failed operating point. The injection and kicked decks of a ratio now try the set that served its probe first and the others after it in order. With it the bench at tt ran both ratios' predictions and printed `isf_error_pct` = 21.6 %, predicted 6.98 to 18.00 GHz against simulated 8.04 to 16.24 GHz at divide-by-2 and 8.00 to 14.80 GHz against 8.38 to 14.21 GHz at divide-by-3, all at the measured swing of 0.304 V a side. The stretch row (at most 20 %) is missed on the divide-by-2 upper edge, which the ISF puts 1.76 GHz above the simulated one.

On the ring of the last run at tt (PTRIM 9) every ISF deck converges with the first set again, and `isf_error_pct` is 28.7 %. The ISF predicts 6.53 to 17.51 GHz against a simulated 7.60 to 15.30 GHz at divide-by-2, and 7.28 to 13.98 GHz against 7.69 to 13.33 GHz at divide-by-3, so the divide-by-2 upper edge still sets the error.
