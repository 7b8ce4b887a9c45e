# autosync-clockgen

autosync-clockgen is a 12 GHz integer-N charge-pump LC PLL on IHP SG13G2 that clocks a 12 GS/s 6-bit ADC. A 400 MHz reference is buffered, compared with the divided VCO in a tri-state PFD and turned into a tuning voltage by a charge pump and a third-order passive filter. The VCO is an HBT cross-coupled LC oscillator with a 4-bit MIM bank and an AC-coupled MOS varactor. Its feedback path starts with an injection-locked ÷2/÷3 prescaler, carried from a published CMOS design to HBT CML and sized from its impulse sensitivity function, followed by CML counters with N = 2M + S, M = 15 and S of 0 or 1 (12.0 or 12.4 GHz). A CML driver delivers the clock into 100 Ω differential.

```
            +--------+ REFCK  +-----+ UP,DN +----+ VCP +----+ VTUNE +-----+ TANK +------+
 REFIN ---->| refbuf |---+--->| pfd |------>| cp |---->| lf |------>| vco |======| coil |
            +--------+   |    +--^--+       +----+     +----+       +-+-+-+      +------+
                         |       | FBCK                             PS | | DR
                         |  +----+-----+  FB  +--------+ PCK +---------v+ |   +-----+
                         |  | cml2cmos |<-----| pcount |<----|prescaler | +-->| drv |--> CKOUT (100 ohm)
                         |  +----+-----+      | scount |---->|          |     +-----+
                         |       |            +--------+ MC  +----------+
                     +---v--+ +--v---+
                     | div4 | | div4 |        bias: VBN, IBCP, VMID and VBVAR to every block
                     +---+--+ +--+---+
                  CLK100 |       | FBQ[1:0]
```

## Results

Every figure comes from the schematic netlists of the blocks with estimated wire loads, since nothing is drawn or extracted yet. The table's figures come from `signoff run signoff/clockgen.toml` in clean-clone CI runs of this revision's blocks, made before the loop bench's start was last changed, and each names its bench. At slow and fast the model bench stopped in its filter run, whose operating point with the present pump on VCP fails (listed), and the loop bench's slow and fast runs had not ended when this was written, so those cells are empty. Rows that are not met stand on the pending list with their reason.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| range_low | ≤ 11.90 GHz | 11.144 | 10.587 | 11.727 | vco |
| range_high | ≥ 12.50 GHz | 13.400 | 12.771 | 13.953 | vco |
| band_overlap | ≥ 30% of a step | 121.9 | 120.3 | 128.6 | vco |
| prescaler_low | ≤ 11.7 GHz | 11.7 | 11.7 | 11.7 | prescaler, PTRIM 4, 1 and 6 |
| prescaler_high | ≥ 12.7 GHz | 12.7 | 12.2 (unmet) | 12.7 | prescaler: at slow the swallow pattern fails from 12.3 GHz, and ÷3 with the code held from −40 °C fails from 12.3 GHz |
| prescaler_isf (stretch) | ≤ 20% | 43.3 (unmet) | | | prescaler, at tt only |
| ref_spur | ≤ −42 dBc | −69.2 | −62.7 | −71.1 | spur |
| static_phase_error | ≤ 20 ps | 32.8 (unmet) | | | pump, worst of 10 mismatch samples at tt |
| jitter | ≤ 1.5 ps rms | 0.414 | | | model, estimate |
| phase_margin | ≥ 55° | 47.6 (unmet) | stopped | stopped | model, worst over the window and the serving bands |
| bandwidth | 6 to 10 MHz | 2.07 (unmet) | stopped | stopped | model, the crossover farther outside the range |
| lock_time | ≤ 50 µs | 35.76 | stopped | stopped | model, cold start with the logic through d_cosim |
| lock_error | ≤ 5 ps | 0.010 | stopped | stopped | model, noiseless |
| lock_typical, lock_corners | locked | 0 (see below) |  |  | loop |
| agreement | ≤ 20% | 35.6 (unmet) | | | loop, still the unsettled start (the phase step is not built) |
| power | ≤ 140 mW | 109.0 | | | loop |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic, once (190 checks) |
| flow rows | | not built | | | pending |

The VCO's single varactor is back in this revision. A varactor in four segments on staggered taps of a tracking VBVAR flattened the gain across the window (ratio of the largest to the smallest local Kvco over 0.30 to 0.85 V of 1.14, 1.27 and 1.18 at tt, slow and fast, against 8.5, 3.2 and 6.2 with the single varactor), and with it the model bench gave 56.5°, 55.2° and 56.2° of phase margin and a crossover of about 9.5 MHz at every corner. With the segments the whole transistor deck found no operating point at tt, which would have lost lock at typical, a row once met (`doc/failures/vco-gain-collapse.md`). The phase margin and bandwidth rows therefore stand unmet with the single varactor's figures.

The vco bench loads PS with the prescaler and DR with the driver, both as transistors, and prints `kvco_ratio` over the window for every band that serves the output range. The prescaler bench runs the swallow pattern at every 0.1 GHz from 11.7 to 12.7 GHz and prints the least time between the select's crossing at the ring's input mux and any transition of the two mux inputs: 1.0 ps at tt, 5.6 ps at slow and 2.7 ps at fast (least over the grid). At slow and fast it also picks PTRIM at one end of the temperature range and holds it at the other. The pump bench is a plain ngspice deck (`benches/pump.sp`) with refbuf, PFD, pump, filter and bias as transistors. Without mismatch it gives 3.3, 11.7 and 7.7 ps at tt, slow and fast (`signoff sim`, outside the table), so the row is missed on the spread between mismatch samples.

The prescaler's lock range predicted from its ISF is set beside the simulated one below, at tt and PTRIM 4 on the schematic. The prediction sums the lock characteristics of every injected node from kicked ring runs and the current that the bench's follower copy (0.4 V peak a side) drives into each injection network (`make isf`). The simulated edges are the static edges, bisected to 50 MHz with the prescaler bench's deck and lock judgement (`make prescaler-edges`). In CI the prescaler bench repeats both at tt and prints `isf_error_pct`, the larger edge difference as a share of the simulated range for the worse ratio. The injection is strong, so the linear prediction is too wide, and at 0.15 V drive it agrees to 14.0% for ÷2. Near the high edges lock is not contiguous, so those edges are known to about 0.15 GHz.

| ratio | predicted from the ISF | simulated static edges (`make prescaler-edges`) | simulated static edges (prescaler bench in CI, tt) | error |
|---|---|---|---|---|
| ÷2 | 4.78 to 19.30 GHz | 6.575 to 15.606 GHz | 6.569 to 15.456 GHz | 43.3% |
| ÷3 | 6.43 to 16.50 GHz | 8.481 to 14.825 GHz | 8.475 to 14.706 GHz | 32.8% |
| swallow pattern | not predicted | | 11.7 to 12.7 GHz (only that window is run) | |

The filter was designed for an 8 MHz crossover with the zero at fc/5 and poles at 6 fc and 16 fc, for 59° to 62° of phase margin over 0.8 to 1.25 times the loop gain with 1.25 ns of sampling delay and 0.4 ns of path delay (`tools/filter_design.py`, model arithmetic). The drawn C2 leaves room for the 61 fF of the pump's switch drains on VCP. The model bench measures the filter's transimpedance with the pump and the VCO's input in place, the pump's currents per code, the PFD's reset pulse and every serving band's tuning curve at the corner, and judges the margin and crossover over the whole window after the per-band pump trim. The noise budget takes the VCO's ISF from 20 charge kicks in one transient of the tank and the sources from `.noise` at the cycle's bias points. At tt the pump contributes 295 fs, the VCO with its bias 140 fs, the filter 60 fs, and refbuf, PFD and dividers 250 fs, which is the plan's budget figure and not a simulation.

The cold start runs the calibration from reset at N = 30 and N = 31, with the logic of `rtl/` in Icarus through `d_cosim` and an oscillator and divider fitted to the block runs of the same corner (`model/README.md`). It locks 35.76 µs after the start of the PTRIM search at every corner, a time set by the logic's windows. The temperature ramp after lock, with PTRIM and the band held, loses lock (`ramp_locked` 0 at tt), which is listed.

The loop bench measures the band, the preset VTUNE and the local Kvco with short VCO runs, trims the pump to hold Icp·Kvco, picks PTRIM from the free-running ring, and then makes two runs, because the whole PLL as transistors simulates at about 3 ns a CPU minute. Ten reference cycles with every block as transistors, started within 100 ps of lock, must give a count of 31 in every cycle and move VTUNE with the sign of the phase error. The settling run, with refbuf, pfd, cp, lf and bias as transistors and a behavioural oscillator and divider fitted to the VCO runs, must lock in 300 ns. Short probe runs place the reference so that the first counted FB edge lands about 50 ps after its REF edge. In the clean-clone runs above the first probe cleared the PFD's feedback flip-flop against the level at which FBCK starts, which set DN and pumped VTUNE from 0.55 to 0.1 V, and the second probe held a single count of 32 from the first frame, so no count of 31 was found and the bench stopped. The bench now repeats a probe with the right clearing and runs each probe over three FB edges. In the clean-clone run of that revision at tt (band 9, pump code 3, PTRIM 4) the ten transistor cycles started at +40.1 ps, counted 31 in every cycle and ended at −8.6 ps, the settling run locked at +2.3 ps, and the loop drew 109.0 mW, but `locked` read 0 because the sign check compared VTUNE's cycle means, which carry the proportional path's kick (`doc/failures/loop-right-sign.md`). The check now reads the filter's integrating capacitor. That change was not run before this revision was submitted. With the present pump and PFD the settling run alone at tt (`python3 model/settle.py`, N = 31, pump code 8) locks at −0.72 ps with a spread of 0.24 ps. Where the whole deck finds no operating point (slow and fast) the bench starts from zero with every supply ramped, as `doc/failures/loop-corner-start.md` describes.

![lock transient at tt](doc/lock.png) ![tuning curves at tt](doc/tuning.png) ![phase noise by source at tt](doc/phase_noise.png)

The three plots are drawn by `make` (`tools/plot_lock.py`, `tools/plot_tuning.py` and `model/noise.py plot`). The tuning curves and the phase noise were drawn from the clean-clone CI runs' vco and model benches at tt. The lock transient is the one of the previous revision's CI run, since no run of this revision has drawn one yet. The phase-noise total includes the 250 fs budget figure of the front end, which is not a simulated source and is not drawn as one.

Power at tt by block is printed by the loop bench. The previous revision gave 107.6 mW in all (VCO 22.9, prescaler 11.2, pcount 25.2, scount 5.7, cml2cmos 3.3, driver 34.5, bias 2.7, pump 0.5 on 3.3 V, and 1.5 on 1.2 V for refbuf, pfd, pump and the two div4). The pump's two steering levels add about 1 mW on 1.2 V, and the prescaler bench gives 11.0 mW for the prescaler at tt.

## Sign-off

The project is judged by `signoff`, a tool installed on the machine that the project needs and does not contain (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints and which also lists every part not built yet.

`signoff/clockgen.limits.toml` is an exact copy of the locked specification table. `signoff/clockgen.toml` lists the twelve leaf blocks and defines the benches that print the table's figures.

## Set-up

On a fresh machine with the tool image (ngspice 45, OpenVAF, signoff and the IHP SG13G2 kit under `$PDK_ROOT`), two commands do all the set-up:

    make          # the loop, VCO and model benches at typical, with doc/lock.png, doc/tuning.png and doc/phase_noise.png
    make test     # the Python tests, then signoff run on every configuration in signoff/

`.ci/run` installs scipy, matplotlib and pytest from PyPI into the interpreter and calls `make test`.

Runs outside CI, with their results recorded here when they are made:

| target | what it runs |
|---|---|
| `make isf` | the prescaler's ISF at the injected nodes of both ratios, with the predicted lock range, about 15 CPU minutes |
| `make prescaler-edges` | the prescaler's static ÷2 and ÷3 lock edges at typical, bisected to 50 MHz, about 6 CPU minutes |
| `make pump-sweep` | the pump's DC sweep over the tuning window at typical and at 1.14 V, ss, −40 °C |
| `make crossings` | the vco, prescaler, pump and driver benches at the crossings of the specification's ranges (`benches/crossings.toml`), not run yet |
| `make loop-full` | the closed loop with every block as transistors for 300 ns at typical, about 100 CPU minutes |

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the coil's pi model and the top level `clockgen.spice` |
| `benches/` | the benches of `signoff/clockgen.toml` and development benches, in Python around ngspice decks |
| `rtl/` | the calibration logic in SystemVerilog (sequencer, count of the feedback clock, registers) |
| `model/` | the behavioural loop (Verilog-A compiled by OpenVAF, XSPICE), the settling run, the cold start with the logic through d_cosim, the loop's transfer functions and the noise budget |
| `tools/` | filter design, the ISF tool and plotting |
| `tests/` | pytest tests, the logic's testbenches in `tests/logic/`, planted faults in `tests/faults/`, and inputs written here in `tests/cases/` |
| `doc/` | block ports, the design review, design failures and plots |
