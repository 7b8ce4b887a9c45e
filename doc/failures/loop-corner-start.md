# Loop deck start at the corners

The whole transistor deck found no operating point at fast (ff, 1.26 V and 3.465 V, −40 °C, bcs), and with the present revisions of bias, cp and vco it finds none at slow or tt either. The same deck with the blocks of the last committed revision still converges at tt, and swapping in any one of the new bias, cp or vco breaks it again, so no single block is at fault and the deck sits at the edge of convergence.

In every failing run the first Newton iteration already gives NaN in the self-heating of an HBT (ngspice reports that its temperature limiting function received NaN), and the singular matrices that follow name whichever node the NaN reaches first: the prescaler's load and injection resistors (`xps.xa.xlp.xr0`, `xps.xr2d`), its trim stage (`xps.xs0.xmng`), the pump's `vbn`, the driver's `mn` or the VCO pair. A lone npn13G2 of any size converges cleanly at fast. Bias, pump, filter, VCO and coil alone converge at tt, slow and fast in about 4 s, although bias alone also prints the NaN message and recovers in gmin stepping. Adding the prescaler or the driver to that core makes it fail.

## Fix

A transient that starts from zero with every supply ramped does not meet the problem, so the loop bench now falls back to one when no option set finds the operating point. Every supply and code ramps up over 1 ns with `uic`, the filter's nodes start at the preset VTUNE, and the reference runs from zero time. The bias block takes 50 to 60 ns to settle after its start-up, and the loop pulls in meanwhile, so the ten cycles are counted from the first valid FB edge after 60 ns. The run from the operating point is still used wherever it converges.

With the present blocks every corner takes the fallback. Runs of the ramped deck (schematic, codes not taken from the corner's block runs) gave the first FB edge that ends a count of 31 at 18.2 ns at tt (band 9, icp 3, ptrim 4, VTUNE 0.572 V) and at 18.3 ns at fast (band 8, icp 8, ptrim 6, VTUNE 0.575 V). At slow (band 8, icp 8, ptrim 1) the deck starts but counts 29 and 30 up to 30 ns, which is the swallow failure of the prescaler at slow.

In the loop bench at tt (`signoff sim signoff/clockgen.toml loop --corner tt`, schematic, band, pump code and PTRIM from its own block runs) the ramped run takes 16.5 minutes of wall time for 91 ns, but the loop does not pull in. After 31 counts from 18.2 ns the error drifts from −183 ps to −363 ps by 38 ns with VTUNE falling from 0.40 V to 0.32 V, the count then slips to 29, 30 and 32, and from 74 ns on it counts 31 again about 1 ns away from lock. The bench then stops, because the settling run and the model need a starting error under 100 ps.

The same bench at fast (run outside signoff with the corner's header, band 5 and VTUNE 0.45 V from its block runs) counts 31 from 18.7 ns and pulls in from +387 ps to −8.5 ps by 43 ns. From 46 ns the count falls to 29 and 30 and the loop loses lock, which is the swallow timing of the prescaler at fast rather than the start.

The ramped start differs from the one it replaces in two ways. The loop reaches the counted cycles from its own pull-in, so the starting error is whatever that leaves rather than a chosen 50 ps. VBN is still within about 5% of its final value at 60 ns (1.08 V against 1.14 V at fast), and the VCO's tap string and varactor bias are still settling with it, so the VCO drifts during the counted cycles. At tt the FB period stays near 2.476 ns while VTUNE falls by 0.13 V, which points at that drift.

## Attempts

Each of these was run on the whole deck at fast, and failed.

| attempt | result |
|---|---|
| the three option sets of the bench, the default sparse solver, `rshunt` 1e7, `gmin` 1e-12, 5000 iterations, 200 source steps | NaN in the first iteration, then gmin and source stepping fail |
| no `.ic` at all, or VCO_EN low in the operating point | same |
| the fast models at 27 °C and 1.2 V / 3.3 V, or the tt models at −40 °C and 1.26 V / 3.465 V | same, so neither the models nor the conditions alone are the cause |
| `.nodeset` from the tt operating point, from a 15 ns ramped run of the same deck, and from that run with the bias block's own operating point laid over it | NaN in the first iteration, then 2 to 4 CPU minutes of stepping before failing |
| `optran` with and without the first iteration, 1 ps to 50 ps steps, 3 ns to 60 ns | the transient operating point stops at its first step |
| `uic` from the node voltages of a ramped run (`wrnodev`), with the pump and filter from their own operating point and the presets laid over them | fails at the first time step at fast; at slow it runs, but VTUNE falls from 0.575 V to 0.15 V at once and VBN moves by 0.3 V, because the devices' inner nodes (the varactors' gates, the HBTs' inner bases) start at 0 V and share charge with the nodes that were set |
| the kick on the tank nodes instead of the varactor in that start | the followers' bases step by 50 mV, twelve times their current at −40 °C, and the first time step fails |

The kick on the varactor's coupled nodes is now taken from the core's own operating point, because the segmented varactor moved their bias from about 1.0 V to 1.49 V at tt and the fixed 1.15 V and 0.85 V of the first deck held both nodes far below it.
