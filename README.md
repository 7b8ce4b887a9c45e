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

RESULTS_TABLE

## Sign-off

The project is judged by `signoff`, a tool installed on the machine that the project needs and does not contain (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints and which also lists every part not built yet.

`signoff/clockgen.limits.toml` is an exact copy of the locked specification table. `signoff/clockgen.toml` lists the twelve leaf blocks and defines the benches that print the table's figures.

## Set-up

On a fresh machine with the tool image (ngspice 45, OpenVAF, signoff and the IHP SG13G2 kit under `$PDK_ROOT`), two commands do all the set-up:

    make          # the closed loop at typical, with doc/lock.png and doc/tuning.png
    make test     # the Python tests, then signoff run on every configuration in signoff/

`.ci/run` installs scipy, matplotlib and pytest from PyPI into the interpreter and calls `make test`.

Runs outside CI, with their results recorded here when they are made:

| target | what it runs |
|---|---|
| `make isf` | the prescaler's ISF at every candidate injection node, with the predicted lock range |
| `make pump-sweep` | the pump's DC sweep over the tuning window at typical and at 1.14 V, ss, −40 °C |
| `make loop-full` | the closed loop with every block as transistors for 300 ns at typical |

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the coil's pi model and the top level `clockgen.spice` |
| `benches/` | the benches of `signoff/clockgen.toml` and development benches, in Python around ngspice decks |
| `model/` | the behavioural loop (Verilog-A compiled by OpenVAF, XSPICE) and the settling run |
| `tools/` | filter design, the ISF tool and plotting |
| `tests/` | pytest tests, with inputs written here in `tests/cases/` |
| `doc/` | block ports, the design review, design failures and plots |
