# Loop deck start at the corners

The whole transistor deck found no operating point at fast (ff, 1.26 V and 3.465 V, −40 °C, bcs), none at slow, and with the segmented varactor none at tt either. With the single varactor it converges at tt. Every failing run printed that the temperature limiting function of an HBT's self-heating received NaN, and the singular matrices that followed named the prescaler's load and injection resistors, its trim level shifter (`xps.xs0.xmng`), the pump's `vbn`, the driver or the VCO pair.

## Cause

The NaN message is not the failure. It is printed by ngspice whenever a Newton iterate drives an HBT's thermal node to NaN, and the direct Newton iterations from zero do that in runs that converge as well. The bias block alone prints it and converges in dynamic gmin stepping, and so does the whole deck at tt with the single varactor. In the bias block the message comes only from the tail replica `xqr` and the VBN follower `xqf`, and only while the 20-unit replica mirror and the PG diode are in the deck. The operating point fails when gmin and source stepping fail after it, and no single device decides that.

The smallest deck that fails at tt is the prescaler alone in a development deck (operating point only) with ideal sources for VBN, the follower levels, the modulus levels and PTRIM. Its balanced ring fails the electrothermal operating point at some codes and converges at every code with self-heating off in its HBTs. At fast and PTRIM 4, self-heating had to be off in both the ring's pairs and its tails, and either set alone was not enough. The first singular node was the emitter of a tail segment (`xps.xa.xt.e0`).

| corner | PTRIM codes that fail, self-heating on | self-heating off |
|---|---|---|
| tt | 4, 6 | every code converges |
| slow | none | every code converges |
| fast | 0, 1, 2, 4 | every code converges |

In the whole deck the same sensitivity shows up as a dependence on which HBTs heat. At tt the single-varactor deck without the presets converged with self-heating off in any one of the bias block, the prescaler or the counters. The segmented deck converged with it off in the VCO's upper follower pairs, and failed with it off in the VCO core or the follower tails.

At slow and fast the cause is a second one. With self-heating off in every HBT, the first Newton iterate still gives NaN at every node, and gmin and source stepping then fail. The smallest failing deck found at fast holds the bias block, pump, filter and prescaler with ideal follower levels. Bias with prescaler, bias with pump and filter, and VCO with prescaler each converge. No sizing or topology change of one block was found that removes this.

## Fix

Where none of the three option sets converges, the loop bench makes a seed. The same deck is solved with `selft=0` added to every npn13G2 instance, and its node voltages, without the thermal nodes and the held nodes, become nodesets of the real deck. The seed guides only the solver, so the operating point found is that of the deck with self-heating. Later probes of the same deck start from the seed directly. At tt the segmented deck then converges in dynamic gmin stepping. In the loop bench at tt with the segmented varactor (`signoff sim`, schematic, band 10, icp 3, ptrim 4) the seed run took 20 s and the first probe from the seed 3.7 minutes. The twelve cycles started at +51.6 ps, counted 31 in every cycle and ended at −43.1 ps, the settling run locked at +2.0 ps, `locked` read 1 and the loop drew 113.4 mW.

At slow and fast the seed deck itself fails, so the bench starts from zero there. The first such start let the loop run closed from zero and counted the cycles from the first valid FB edge after 60 ns. In the loop bench at tt (band 9, icp 3, ptrim 4) that run drifted from −183 ps to −363 ps and slipped counts, because the bias block was still settling and the VCO drifted with it while the loop pulled in. The start is now held open. Every supply and code ramps up over 1 ns with `uic`, and PRESET holds VCP at VMID as the sequencer does until the bias block has settled. The filter's nodes and VMID start at the core's VMID. A probe run held to 60 ns plus three reference cycles gives the FB edges. The reference is then delayed so that the first FB edge after the release lands 50 ps after its REF edge, and PRESET falls 0.5 ns after the FB edge before it, once the PFD has reset. The cycles are counted from that edge. The tuning nodes therefore start at VMID, where the band search also holds them, and not at the preset VTUNE of the band curve.

| development run (schematic, outside signoff) | codes | count after release | first error | error after ten cycles |
|---|---|---|---|---|
| tt, segmented varactor | band 9, icp 3, ptrim 4 | 31 in all 10 cycles | +43.4 ps | −0.4 ps |
| fast, single varactor | band 5, icp 8, ptrim 6 | 31 in all 11 cycles | +49.9 ps | −84.5 ps, turning |

In the loop bench at fast (`signoff sim`, schematic, segmented varactor, band 5, icp 2, ptrim 6 from its own block runs) the held VCO ran at 12.46 GHz and PRESET fell at 63.9 ns. The counted cycles started at +39.0 ps, counted 31 in every cycle, took the reference's 50 ps step and ended at −43.7 ps. The settling run locked at +12.2 ps, `locked` read 1 and the loop drew 129.9 mW. The bench took 3223 CPU seconds and 50 minutes of wall time, most of it in the two runs from zero.

The codes of the two development runs in the table came from earlier block runs, not from the bench's own. At fast, band 5 ran at 12.52 GHz at VMID, 125 MHz above the target, so the error swung to −85.7 ps while the loop pulled the frequency in. In both runs the VCO was still drifting by about 1.3 MHz/ns at the release. VMID falls at the start, while the bias block has no current, and recovers through the 7 pF on VMID and the filter's C1, which PRESET ties to it, so VTUNE rose from 0.45 V at 40 ns to 0.50 V at the release at tt.

## Attempts

Each of these was run on the whole deck at fast unless noted, and failed.

| attempt | result |
|---|---|
| the three option sets of the bench, the default sparse solver, `rshunt` 1e7, `gmin` 1e-12, 5000 iterations, 200 source steps | NaN in the first iteration, then gmin and source stepping fail |
| `noopiter` added to the first option set, at tt (segmented) and fast | same |
| no `.ic` at all, or VCO_EN low in the operating point | same |
| the fast models at 27 °C and 1.2 V / 3.3 V, or the tt models at −40 °C and 1.26 V / 3.465 V | same |
| `.nodeset` from the tt operating point, from a 15 ns ramped run of the same deck, and from that run with the bias block's own operating point laid over it | NaN in the first iteration, then 2 to 4 CPU minutes of stepping before failing |
| `optran` with and without the first iteration, 1 ps to 50 ps steps, 3 ns to 60 ns | the transient operating point stops at its first step |
| `uic` from the node voltages of a ramped run (`wrnodev`), with the pump and filter from their own operating point | fails at the first time step at fast. At slow VTUNE falls from 0.575 V to 0.15 V at once, because the devices' inner nodes start at 0 V |
| the seed (self-heating off) at slow and at fast, and at fast also with the default sparse solver or with KLU and no shunt | the seed deck fails in the same way as the real one |
| the kick on the tank nodes instead of the varactor in the `uic` start | the followers' bases step by 50 mV, twelve times their current at −40 °C, and the first time step fails |

The kick on the varactor's coupled nodes is taken from the core's own operating point, because the segmented varactor moved their bias from about 1.0 V to 1.49 V at tt.
