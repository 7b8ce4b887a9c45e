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

Every figure comes from the schematic netlists of the blocks with estimated wire loads; nothing is drawn or extracted yet. Figures marked *signoff* come from `signoff run signoff/clockgen.toml` in the CI run of this revision on a clean clone (1532 s of wall time on 8 cores). Unmet rows are on the pending list.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low | ≤ 11.90 GHz | 11.146 | 10.588 | 11.728 | vco bench, *signoff* |
| range_high | ≥ 12.50 GHz | 13.363 | 12.739 | 13.913 | vco bench, *signoff* |
| band_overlap | ≥ 30% of a step | 118.4 | 117.2 | 126.5 | vco bench, *signoff* |
| prescaler_low | ≤ 11.7 GHz | 11.7 | 11.7 | 11.7 | prescaler bench, *signoff*, PTRIM 4, 1, 6 |
| prescaler_high | ≥ 12.7 GHz | 12.7 | 12.2 (unmet) | 12.7 | prescaler bench, *signoff*: the swallow pattern fails at 12.7 GHz at slow |
| static_phase_error | ≤ 20 ps | 29.1 (unmet) | not run | not run | `benches/pump.py` at tt without mismatch, outside signoff |
| lock_typical, lock_corners | locked | 1 | no count of 31 | no operating point | loop bench, *signoff* |
| agreement | ≤ 20% | 71.2 (unmet) | no figure | no figure | loop bench, *signoff* |
| power | ≤ 140 mW | 107.6 | | | loop bench, *signoff* |
| ref_spur, jitter, phase_margin, bandwidth, lock_time, lock_error, logic and flow rows | | not built | | | pending |

The prescaler's lock range predicted from its ISF is set beside the simulated one below. The prediction uses the ISF measured at every injected node and the current that a copy of the VCO's follower drives into each injection network (`benches/isf_ring.py`, tt, PTRIM 4, schematic). The simulated edges lie beyond the prescaler bench's grid, so only its ends are known, and `isf_error_pct` is not computed in CI because the kicked runs take about 45 CPU minutes.

| ratio | predicted from the ISF | simulated (prescaler bench, tt) |
|---|---|---|
| ÷2 | 8.51 to 15.56 GHz | locked over the whole grid, 11.1 to 13.3 GHz |
| ÷3 | 10.96 to 14.12 GHz | locked over the whole grid, 11.1 to 13.3 GHz |
| swallow pattern | not predicted | 11.7 to 12.7 GHz (only that window is run) |

The filter was designed for an 8 MHz crossover with the zero at fc/5 and poles at 6 fc and 16 fc. `tools/filter_design.py` gives 59.0° to 61.7° of phase margin over 0.8 to 1.25 times the loop gain with 1.25 ns of sampling delay and 0.4 ns of path delay (model arithmetic). Across the tuning window the VCO's slope falls from about 800 to about 300 MHz/V, so with the pump trimmed at the preset the crossover drops to about 4 MHz at the flat end (second review, case S4, open).

The loop bench measures the band, the preset VTUNE and the local Kvco with short VCO runs, trims the pump to hold Icp·Kvco, picks PTRIM from the free-running ring, and then makes two runs, because the whole PLL as transistors simulates at about 3 ns a CPU minute. Ten reference cycles with every block as transistors, started within 100 ps of lock, must give a count of 31 in every cycle and move VTUNE with the sign of the phase error. The settling run, with refbuf, pfd, cp, lf and bias as transistors and a behavioural oscillator and divider fitted to the VCO runs, must lock in 300 ns. In the CI run at tt the band is 9, the preset VTUNE 0.572 V, the local Kvco 614 MHz/V, the pump code 3 (275 µA) and PTRIM 4. The ten transistor cycles start at +38.5 ps, count 31 in every cycle, move VTUNE up as the error asks, and end at −16.3 ps. The settling run locks at −12.4 ps with a spread of 0.5 ps over the last 20 cycles. The closed loop with every block as transistors for 300 ns (`make loop-full`) was started but not run to its end.

![lock transient at tt](doc/lock.png) ![tuning curves at tt](doc/tuning.png)

Both plots are generated by `make` (`tools/plot_lock.py` and `tools/plot_tuning.py`); the committed ones were drawn from the CI run's loop and vco benches at tt.

Power at tt by block, over the last five cycles of the transistor run in CI (mW): VCO 22.9, prescaler 11.2, pcount 25.2, scount 5.7, cml2cmos 3.3, driver 34.5, bias 2.7, pump 0.5 on 3.3 V, and 1.5 on 1.2 V for refbuf, pfd, pump and the two div4, 107.6 in all.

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
