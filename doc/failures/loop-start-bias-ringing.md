# Loop start: the bias block rings for about 70 ns

The loop bench's transistor run is one run of the whole deck from the supplies' ramp. It pauses with ngspice's `stop when`, places the reference and PRESET's release from the FB edges written at the pause, and resumes. The aim was a PRESET hold of about 40 ns in place of 75 ns, with the slow nodes preset from the bench's DC run of the analog core. The hold could not be cut that far, because the bias block does not settle in 40 ns from any start that the deck allows.

## What the runs showed

Each run below was the loop bench's own deck (`benches/wholedeck.py`, schematic, tt, band 10, ICP 3, PTRIM 4), run by hand for 45 ns with PRESET held. The figures come from the schematic.

| start | VBN at 6 / 20 / 34 / 44 ns (V) | VMID at 44 ns (V) | lowest tap at 44 ns (V) | tank at 44 ns (GHz) |
|---|---|---|---|---|
| every supply ramped over 1 ns, no preset | 0.03 / 1.18 / 1.02 / 0.99 | 0.463 | 0.809 | 12.366 |
| ramped, inner plates of the bias and tap capacitors and refbuf's input preset | 1.34 / 1.04 / 1.27 / 1.11 | 0.651 | 0.894 | 12.407 |
| bias block's own supplies up at zero time, same presets | 1.41 / 1.06 / 1.25 / 1.11 | 0.657 | 0.900 | 12.407 |
| bias block's own supplies up at zero time, no preset | 1.34 / 1.05 / 1.30 / 1.13 | 0.520 | 0.867 | 12.324 |

The core's operating point gives 1.093 V on VBN, 0.575 V on VMID and 0.740 V on the lowest tap. In every start, VBN swings between about 1.0 and 1.3 V with a period of 25 to 30 ns. The replica collector (node C, 5.4 pF) swings between 1.15 and 2.14 V with it, so this is the bias block's own tail-replica loop and not its supply ramp. The VCO follows it, and the tank moved between 12.04 and 12.31 GHz from 27 to 40 ns in the preset start. The first paused run of the bench (pause at 40 ns) stopped in its placement, because the divider counted 30 in a frame ending at 34.0 ns while the tank and its swing moved with VBN.

Presetting the capacitors' inner plates from the core's operating point does not help, because the mirror gate PG and the small nodes start at zero and the loop is kicked either way. Presets on any other bias node, the HBTs' thermal nodes, or every capacitor of bias, pump and VCO stop the run at its first time point ("Timestep too small" at `xbias.xq1`, `xbias.xqf` or `xvco.xq1`), since those junctions start biased with no supply.

## Fix

The deck keeps only refbuf's coupled input preset, because its 12 ns time constant would otherwise move REFCK's edges through the hold. The hold is set by the measured settling instead of the 40 ns aimed at. The bench prints `start_settle_ns`, the time after which VBN, IBCP and VBVAR (over the whole run) and VMID, the taps, the tank's frequency (within 2 MHz) and its swing (within 1%) (up to the release) stay settled, each node within 2 mV.

The first bench runs paused at 64 ns and released PRESET at about 71 ns, close to the earlier 75 ns hold. They gave 30.9% agreement at tt, 159% at slow and 15.4% at fast, with `start_settle_ns` of 112 to 117 ns, since VBVAR and the taps were still moving through the counted cycles. These runs also counted 16 cycles and started one frame late (see the note on the paused run). With the pause at 120 ns, PRESET falls at about 126 ns. The loop bench's runs of the final code (`signoff sim signoff/clockgen.toml loop`, `CLOCKGEN_JOBS=1`, schematic) gave these figures.

| corner | release (ns) | start_settle_ns | latest node | agreement | transistor run CPU (s) | bench CPU (s) |
|---|---|---|---|---|---|---|
| tt | 126.2 | 136.7 | VBVAR | 5.81% | 660 | 822 |
| slow | 126.2 | 129.2 | VBVAR | 31.58% | 637 | 798 |
| fast | 127.6 | 115.2 | lowest tap but one | 3.98% | 883 | 1073 |

The one run of about 160 ns costs less than the earlier two runs of 83 and 109 ns, so the longer hold fits the budget of 20 CPU minutes for the transistor run and 25 for the bench. At tt and slow, VBVAR still moves by more than 2 mV for 3 to 10 ns after the release. At slow the loop starts from VTUNE at 0.55 V, about 0.1 V (some 65 MHz) below the band's preset, and the error walks from +52 to +120 ps while the model's walks to +104 ps, so agreement stays missed there.

A hold of about 40 ns needs a bias block whose replica loop settles within about 30 ns of its supply (more damping on node C or VBN, or a start-up that leaves PG near its running level). That is a change to the bias block, and it is not made here.

Damped bias loops were tried afterwards (bias-start-ringing.md). They settle the bias lines in 30 to 43 ns, but the VCO's taps, kicked by the tank's ramp, still need about 100 to 110 ns, so the hold did not shorten and that block was not kept.
