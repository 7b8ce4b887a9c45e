# Bias start: both loops rang for about 65 ns

The bias block holds two loops. In the bandgap loop, the error amplifier drives O1, xmn2 pulls the mirror gate line PG, and the mirror feeds the core at A and B. In the tail replica loop, xmref charges node C, the follower xqf drives VBN, and xqr pulls C down. After the loop bench's 1 ns supply ramp, VBN swung between 1.0 and 1.3 V with a period of 25 to 30 ns in the whole deck (see the note on the loop start).

## What the runs showed

The start runs were made with the bias block alone, loaded as in the bias bench (61 unit tails and the pump's mirror), with every supply ramped over 1 ns, trap integration and a 20 ps step. The figures come from the schematic. At tt, the start-up kick took PG down to 0.99 V at 10 ns, so the core ran at several times its current. The amplifier pulled O1 back, and PG overshot to 2.12 V at 28 ns, against 2.018 V at its operating point. From 25 to 40 ns, the amplifier's input (B minus A) stayed between -25 and -29 mV while O1 rose by only 2 to 4 mV/ns. The bandgap loop's crossover was therefore near 5 MHz, and PG crept back with a time constant of 10 to 15 ns. The replica loop rang on top of that, with C charged by the mirror's 0.5 mA into 5.4 pF. VBN, IBCP and VBVAR came within 2 mV of their final values at 64, 59 and 66 ns at tt, and VBN at 77 ns at slow.

A larger amplifier capacitor (40 um square) made the loop slower still (173 ns). A smaller one (10 um square) made PG ring with a period of 20 to 25 ns, because the gate line's own pole lay close by. That pole was set by a diode of two units against the gates of about 35 units, 20 of them the replica's.

## Damped loops, tried and not kept

The device changes below were tried. Each keeps the operating point, because every added current flows at the density of the device it copies and the capacitors carry no DC.

| device | before | after | reason |
|---|---|---|---|
| xmpd | 2 units | 3 units | gate line pole further above the bandgap loop's crossover |
| xmn2 | w=8u | w=12u | same density as the amplifier's load |
| xcc | 20 um square | 15 um square with 2.6 kohm in series (xrcc) | faster loop, and a zero that damps it against the gate line pole |
| xcc2 | 60 um square | 40 um square with 1.2 kohm in series (xrz) | C keeps up with the start, and a zero that damps the replica loop against the pole at VBN |

The series resistors are placed on the ground side of their capacitors. With them on the node side, the operating point of the loop bench's pump run at fast failed at three of six output voltages within 0.6 mV of the bench's own (dynamic gmin, true gmin and source stepping all gave up, then the transient operating point stopped at xq1), while the previous block passed at all six.

With the same loads and ramp, VBN, IBCP, VBVAR and PG come within 2 mV of their final values at these times (PG from the same start run by hand, the others from the bias bench's start run, schematic).

| corner | VBN (ns) | IBCP (ns) | VBVAR (ns) | PG (ns) |
|---|---|---|---|---|
| tt | 33.5 | 31.4 | 37.9 | 34.7 |
| slow | 43.2 | 34.4 | 43.1 | 37.2 |
| fast | 40.7 | 27.7 | 31.8 | 36.6 |

The bias bench (`benches/bias_dc.py`, schematic) gives the operating points below, against the previous block's in parentheses. The differences are at most 0.1 mV and 0.01%.

| corner | VBN (V) | IBCP (uA) | VMID (V) | VBVAR (V) | power (mW) |
|---|---|---|---|---|---|
| tt | 1.0927 (1.0927) | 50.111 (50.109) | 0.5746 (0.5746) | 1.6376 (1.6376) | 3.37 (3.29) |
| slow | 1.0165 (1.0165) | 45.656 (45.652) | 0.5870 (0.5870) | 1.5668 (1.5668) | 3.11 (3.04) |
| fast | 1.1423 (1.1423) | 55.367 (55.367) | 0.5665 (0.5665) | 1.6189 (1.6188) | 3.82 (3.73) |

## Other changes tried

A diode of eight units with an amplifier tail of two units brought the same start down to 24 to 32 ns at tt and 40 ns at slow. The operating point then failed in the loop bench's VCO band search at tt (all five attempts at band 8), in its analog core at slow and in its pump run at fast. Every diode of four units or more failed the pump run at fast. A follower current of 225 uA in place of 150 uA changed the start by less than 2 ns, and with it the operating point of the loop bench's VTUNE load run failed at fast, so it was dropped. A smaller VBN capacitor (50 um square) also sped VBN up, but it was not kept, since it holds VBN against the tails' switching.

## What still sets the hold

The bias lines no longer set the start. The VCO's taps do, and VBVAR follows them. The tank's ramp to VDD33 kicks the taps through the varactors' coupling capacitors and junctions to 1.2 to 1.4 V, against 0.75 to 1.25 V at their operating point. They then decay with a time constant of about 21 ns and come within 2 mV at about 100 to 110 ns. VBVAR is the top of two diode-connected devices, about 1.4 kohm, so it moves by about a seventh of the top tap's error. These figures come from a start run of the bias block, VCO, coil and driver with the bias bench's tail bank at tt (schematic). The VCO's cascode base (2 pF on 13 and 20 kohm) settles at about the same time. A hold of about 40 ns therefore needs a change in the VCO's tap network, and the loop bench's pause stays close to 100 ns.

VMID is slower than the other lines for a reason of its own. With the loop filter tied to it by PRESET and both preset to its operating point, as in the loop bench, the start's dip recovers through the 11.5 kohm string against about 16 pF, and VMID comes within 2 mV at 412, 498 and 231 ns at tt, slow and fast (previous block 534, 755 and 557 ns, bias bench, schematic).

## Loop bench

The loop bench was run with the new block (`signoff sim signoff/clockgen.toml loop`, `CLOCKGEN_JOBS=1`, schematic). With PAUSE at 100 ns and the follower at 225 uA, tt and slow locked, with 7.09% and 51.84% agreement, release at 107.0 and 106.8 ns and `start_settle_ns` of 118.1 and 104.8 ns, set by VBVAR and the taps. The transistor run took 544 and 514 s. The run at fast stopped at the VTUNE load run's operating point. The slow corner's agreement fell from 31.58% to 51.84% with the shorter hold, and the pause stays at 120 ns.

With the pause at 120 ns, the final block gave the figures below, against the previous block's in parentheses.

| corner | locked | agreement | release (ns) | start_settle_ns | VBN settled (ns) | bias block at VDD33 (mW) | transistor run CPU (s) | bench CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 6.63% (5.81%) | 126.2 | 136.7 (136.7) | 35.3 | 3.187 (3.105) | 621 (660) | 781 (822) |
| slow | 1 | 38.48% (31.58%) | 128.0 | 132.8 | 41.2 | 2.899 (2.827) | 596 (637) | 751 (798) |
| fast | 1 | 7.21% (3.98%) | 126.2 | 126.2 (115.2) | 41.1 | 3.608 (3.513) | 812 (883) | 987 (1073) |

## Why the damped block was not kept

The damped block sped up the bias lines but not the start, because the hold is set by the VCO's taps, and the pause stayed at 120 ns. It made the slow corner's agreement worse (31.58% to 38.48%), and the runs above showed the operating points of the loop bench's pump, VTUNE-load and analog-core runs to be within a fraction of a millivolt of failing under changes of the bias block. The vco, prescaler, pump, spur and model benches were not run with it. The block in `ip/bias.spice` is therefore the previous one, and the start-up check in `benches/bias_dc.py` stays, with the previous block's times of 64, 59 and 66 ns (VBN, IBCP, VBVAR) at tt. A shorter hold needs a faster tap network in the VCO first, and the damped loops can come with it once every bench is run on them.
