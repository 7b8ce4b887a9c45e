# Behavioural loop

The behavioural PLL is an ngspice deck that `model/loop.py` writes and runs. The oscillator, the charge pump and the loop filter are Verilog-A modules compiled by OpenVAF and loaded as OSDI devices. The phase detector and the feedback divider are XSPICE digital models, because OpenVAF gives wrong results for `cross`, `timer`, `transition`, `idtmod` and `absdelay`, so the Verilog-A modules use continuous-time constructs only.

Build command (writes `build/model/*.osdi`, which are never committed):

    python3 model/loop.py build

`make -C model` runs the same command, and `run()` also compiles a module whose source is newer than its OSDI file.

## Blocks

| block | element | behaviour |
|---|---|---|
| reference | pulse source and `adc_bridge` | f_ref with 1 ps edges, delayed so that the first FB edge arrives the requested error after the first REF edge |
| phase detector | two `d_dff` with D high, `d_and` reset | tri-state, reset after `reset_delay` (150 ps), so UP and DN are both on for about 170 ps each cycle |
| pump | `pump_model` (`pump.va`) | Icp switched by UP and DN through tanh steps at 0.6 V, DN scaled by 1 + mismatch, soft compliance at 0.1 V and 1.1 V |
| filter | `lf_model` (`lf.va`) or `ip/lf.spice` | R1 C1 in parallel with C2, then R3 C3 |
| oscillator | `vco_model` (`vco.va`) | phase integrator at f0 + Kvco (VTUNE − V0), tanh-shaped differential output of 0.6 V peak-to-peak around 2.45 V, 0.1 pF of varactor load on VTUNE |
| divider | `adc_bridge` and `d_fdiv` | ÷N with the path delay as its output delay |

The filter values default to those of `tools/filter_design.py`. With `filter="lf"` the deck uses the drawn filter and the kit models at the corner of `benches/spice.py`. The filter nodes start at the initial VTUNE through leaks of seconds' time constant in the operating point, and the oscillator's phase node through `.ic`, so the run needs no `uic`.

## Parameters of run(params, folder)

| key | default | meaning |
|---|---|---|
| f_ref | 400 MHz | reference frequency |
| n | 31 | division ratio |
| kvco | 450 MHz/V | VCO gain |
| f0, v0 | 12.4 GHz, 0.575 V | VCO frequency at the reference VTUNE |
| icp, mismatch | 400 µA, 0 | pump current and relative DN excess |
| filter | design values | dict of r1, c1, c2, r3, c3, or "lf" |
| load | 0.1 pF | VCO's capacitance on VTUNE |
| path_delay | 0.4 ns | latency from the VCO edge that ends the count to FB at the PFD; the model and loop benches set it from a run of the feedback path |
| reset_delay | 150 ps | PFD reset delay |
| vtune | 0.575 V | initial VTUNE |
| error | 100 ps | initial FB minus REF time |
| stop | 300 ns | stop time |
| steps_per_cycle | 50 | maximum time step as a share of the VCO period |

`run()` returns the REF and FB edge times, the REF time and phase error of each FB edge, the VCO cycle count between FB edges, the time points and VTUNE. Edges are taken at 0.6 V from the outputs of one `dac_bridge` that both PFD inputs pass through, so the error is the one that the PFD sees.

## Lock transient

Both runs start from a 100 ps initial error at N = 31 with the designed filter and the default parameters. The figures come from the model, not from a schematic.

| run | start error | within 5 ps after | undershoot | mean of last 20 cycles | counts | locked |
|---|---|---|---|---|---|---|
| `run({}, folder)`, 50 steps a cycle | 101.6 ps | 160 ns | −15.1 ps | −1.3 ps | all 31 | 1 |
| `run({"steps_per_cycle": 200}, folder)` | 100.5 ps | 155 ns | −14.5 ps | −1.1 ps | all 31 | 1 |

`python3 model/loop.py lock FOLDER` prints the figures of the first row.

`linear_error()` gives the response of the continuous-time loop with the sampling taken as half a reference period of delay. The behavioural response differs from it by at most 11% of the start error, and the undershoot of the linear loop is −15.5 ps. The model runs about one reference cycle ahead of the linear loop at the start because its first correction acts at once rather than after the averaged sampling delay. The run with the drawn filter follows the Verilog-A filter to within 2 ps.

## Limits

The `adc_bridge` reports a crossing at the first time point after it, so REF and FB edges move in steps of up to one time step (1.6 ps at 50 steps a cycle). Use 200 steps a cycle where the error must be known better than that.

`benches/loop.py` also takes the module name `loop`. Import the model as `from model import loop` with the repository root on `sys.path`, or load it from its path.

## Settling run

`model/settle.py` runs the loop with refbuf, pfd, cp, lf and bias as transistors at the corner that signoff sets, and with the oscillator and its whole divider chain as one Verilog-A module (`vcodiv.va`). The module integrates the VCO's phase from f0 + Kvco (VTUNE − V0) + Kvco2 (VTUNE − V0)², divides it by N and drives FBCK with 30 ps edges, high for 60% of the period, through 200 Ω into the PFD. No 12 GHz waveform exists in the deck, so the step is 10 ps and 300 ns take about 5 CPU minutes at tt. The loop bench uses it as the settling run that the specification allows where the transistor loop would take over 30 minutes a corner.

## Cold start and temperature ramp

`model/coldstart.py` runs the whole calibration of the loop from reset, with the logic of `rtl/` in Icarus through `d_cosim` (`simulation="ivlng"`) behind a wrapper with single-bit ports (`model/coldstart_logic.sv`). No 12 GHz waveform exists in the deck. An XSPICE `d_osc` integrates the feedback phase and delivers FBCK edges after the path delay, at a rate that `model/feedback.va` works out from the band's tuning curve, VCO_EN, S, the temperature and the prescaler's lock edges. With VCO_EN low the ring runs free and FBCK is the ring's frequency over 15 + S/2. Outside the lock edges the prescaler's output is that of an injection-pulled ring: it equals half the VCO frequency at the edge and tends to the middle of the lock range far outside it. The pump (`model/pumpcode.va`) looks up its current per ICP code from a table over VCP and holds VTUNE at VMID through 2 kΩ while PRESET is asserted. The filter is `ip/lf` on the kit models, and the PFD, the reference ÷4 for CLK100 and the Johnson ÷4 for FB100 and FBQ are XSPICE gates with every delay set.

OpenVAF takes no array parameters, so the tuning curves, ring frequencies and pump currents are XSPICE `pwl` tables, each looked up by one key voltage. Each curve is held flat beyond its measured points, so VTUNE 0.30 to 0.85 V is the tuning limit of the model.

Each ratio (N = 30 with S = 0, N = 31 with S = 1) runs as one deck. Once LOCK is asserted the deck holds for 2 µs, over which `lock_error_ps` is taken as the largest deviation of the REF to FB error from its mean, and then ramps the temperature at 20 °C/µs from the corner's own temperature to the far end of −40 to 125 °C and back to the other end. The VCO and the free-running ring drift by `vco_tc` and `ring_tc` (fraction a degree). The lock edges move with the PTRIM code as the ring's frequency at the corner's temperature does, because the PTRIM search and any later code change need that, but they do not follow the ring's drift. Each edge has its own drift instead, on the straight line through the edges measured at the corner's temperature and at the far end of the ramp with the code held, and the line is run on to the other end of the range where the corner lies inside it. At tt the edges at −40 °C are therefore the line's and not a run's. `ramp_locked` is 1 only when LOCK stays high and LOL low to the end of the ramp.

| key of run(params, folder) | meaning |
|---|---|
| tuning | per band, VTUNE points and frequencies (Hz); every band needs VMID |
| ring | per PTRIM code 0 to 15, the free-running ÷2 output (Hz) |
| edges | low and high lock edge at the VCO input (Hz), and the code at which they were measured |
| edges_far | low and high lock edge at the VCO input (Hz) at the same code with the die at another temperature, and that temperature (°C) |
| pump | per ICP code, VCP points and the up and down currents |
| reset_pulse, path_delay | PFD reset pulse and the feedback path's latency from the VCO edge to FB at the PFD (s) |
| vco_tc, ring_tc | drift a degree |
| temp, preset_resistance, ramp_rate, hold, max_step | optional |

The model bench measures these at its corner, names every stand-in in its log, and prints the worse of the two ratios. Its PTRIM search is a copy of the sequencer's, on the count that each code's free-running run gives, so only the five or fewer codes that the logic counts are run, and the other ring codes stand in on the straight line through them in log frequency, since each code steps the delay by about the same ratio. The bench fails where the logic holds a stand-in code or band long enough to count it. Its edges are the outermost divide-by-3 static check points that lock on the prescaler bench's deck, on a 0.1 GHz grid. At the far temperature the checks go inwards from the grid end and the window end to the ratios' own frequencies (12.4 and 12.0 GHz). When the held code does not lock at a ratio's frequency there, the model's edge lies inside that frequency and the loop loses lock during the ramp. The model has no noise source, so once it settles the feedback edges are exactly periodic and `lock_error_ps` reads close to zero. `python3 model/coldstart.py FOLDER` runs with plausible figures at tt that are not simulated, among them a ring of 16 codes 5.2% apart with PTRIM 7 at 6.1 GHz. With them both ratios lock on PTRIM 7, 38.82 µs after the start of the PTRIM search, and hold lock over the ramp, in 15 CPU seconds a ratio.
