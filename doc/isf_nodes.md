# Prescaler ISF at the injection nodes

The prescaler is injection-locked at the nodes that its input networks feed. In the 4-stage ring (a to d, divide by 2) these are the tails of b and d (eb, ed) and the loads of b and d (bp, bn, dp, dn), because the divide-by-3 networks of b and d stay connected. In the 6-stage ring (a to f, divide by 3) the loads of f (fp, fn) are added. The impulse sensitivity function (ISF) is measured at each of these nodes at the trim code that the sequencer's rule picks at typical (PTRIM 4). A negative load node is taken as its positive node half a cycle later, which holds for a balanced differential ring, so the kicked nodes are eb, ed, bp and dp for divide by 2 and eb, ed, bp, dp and fp for divide by 3.

The kicked nodes of one ratio share one free-running transient of the ring, with 20 charge kicks of equal size at each node. From cycle 16 the nodes are kicked in turn, one kick every 4.1545 cycles for divide by 2 and every 4.1236 cycles for divide by 3. Each gap holds the 2 cycles that a kick is left to settle and two rising crossings of OUTP − OUTN, and the kicks at any one node then lie a whole number of cycles and 0.618 of a cycle apart, so that they land evenly over the cycle. The phase shift of each kick is read from the crossings between it and its neighbours, and the fit also spans the gaps next to them, with a step of their own at the neighbouring kicks, because two crossings a side leave no room for the ring's slow period drift. The ISF is that shift per injected charge (Hong, Periodically Disturbed Oscillators, Section 4.2). Every node of one ratio gets the same kick, 2% of the largest load-node charge swing, and the largest phase shift of any run is 12.5 mrad.

The inputs INP and INN are driven by the prescaler bench's copy of the VCO's followers (a 50 Ω source, an npn13G2 follower with a 1 mA tail, 0.4 V peak a side), so that the prediction and the simulated lock range see the same drive. The current that each injection network carries is folded over one input period with the follower driven at N times the ring's free-running frequency. The lock characteristics of all injected nodes are summed and the lock range is read from their extremes (Hong, Periodically Disturbed Oscillators, Sections 4.3, 6.7 and 8.4). The tools are `tools/isf.py` and `benches/isf_ring.py`.

## Harmonics

Harmonics are given per femtocoulomb of injected charge, in Hong's convention ISF = Γ0/2 + Σ |Γn| cos(nx + ∠Γn). The normalized harmonics follow by multiplying with the node's charge swing, which is its small-signal capacitance at three times the ring frequency times half its peak-to-peak swing. The tails are low-impedance emitter nodes whose capacitance is a rough figure, so their harmonics are better compared per femtocoulomb.

Divide by 2, PTRIM 4, free-running 6.034 GHz, kick 0.082 fC:

| node | Γ1 (rad/fC) | Γ2 (rad/fC) | Γ3 (rad/fC) | Γ4 (rad/fC) | charge swing (fC) |
|---|---|---|---|---|---|
| eb | 0.0013 | 0.0856 | 0.0013 | 0.0236 | 0.55 |
| ed | 0.0003 | 0.0832 | 0.0003 | 0.0260 | 0.59 |
| bp | 0.1186 | 0.0082 | 0.0321 | 0.0025 | 4.11 |
| dp | 0.1153 | 0.0015 | 0.0337 | 0.0010 | 4.10 |

Divide by 3, PTRIM 4, free-running 3.822 GHz, kick 0.149 fC:

| node | Γ1 (rad/fC) | Γ2 (rad/fC) | Γ3 (rad/fC) | Γ4 (rad/fC) | charge swing (fC) |
|---|---|---|---|---|---|
| eb | 0.0012 | 0.0350 | 0.0008 | 0.0214 | 0.71 |
| ed | 0.0017 | 0.0366 | 0.0011 | 0.0216 | 0.67 |
| bp | 0.0492 | 0.0044 | 0.0207 | 0.0011 | 7.38 |
| dp | 0.0481 | 0.0015 | 0.0193 | 0.0023 | 7.45 |
| fp | 0.0485 | 0.0022 | 0.0198 | 0.0018 | 6.44 |

The tails carry only even harmonics, because a tail node repeats twice a cycle, so in the 6-stage ring eb and ed add almost nothing at the third harmonic. The load nodes of b, d and f carry about the same Γ3 in the 6-stage ring.

## Predicted and simulated lock range

The simulated edges are the static lock edges at PTRIM 4, found by bisection to 50 MHz with the prescaler bench's own deck and lock judgement (10 ns runs, judged over their second half). The edge given is the last input frequency that locked, and the run next to it, at most 50 MHz further out, did not lock. The error is the larger of the two edge differences as a share of the simulated range.

| ratio | free-running ring (GHz) | predicted (GHz) | simulated, `make prescaler-edges` (GHz) | simulated, prescaler bench (GHz) | error against the bench (%) |
|---|---|---|---|---|---|
| 2 | 6.034 | 4.78 to 19.30 | 6.575 to 15.606 | 6.569 to 15.456 | 43.3 |
| 3 | 3.822 | 6.43 to 16.50 | 8.481 to 14.825 | 8.475 to 14.706 | 32.8 |

The free-running frequency is that of the kicked runs' deck. The prescaler bench's own 4 ns run gives 6.170 GHz at the same code, and this difference, which moves the predicted divide-by-2 range by about 0.27 GHz, has not been traced.

The two bisections agree on the low edges but not on the high ones, because the lock is not contiguous there. At divide by 2, 15.4875 and 15.55 GHz do not lock while 15.575 GHz does, in 20 ns runs as well, and 15.606 GHz passes the 10 ns judgement but slips in a 20 ns run. At divide by 3, 14.7375 and 14.8 GHz do not lock while 14.825 GHz does in a 20 ns run. A bisection therefore ends anywhere in about 0.15 GHz below the last locked island, depending on where it starts. The prescaler bench starts from the ends of its grid.

The prediction is wider than the simulation at both ends, by far more than the uncertainty of the high edges. It assumes weak injection, where the ring keeps the waveform and ISF of the free-running ring. With 0.4 V a side on the followers the tails of b and d take about 0.28 mA amplitude against a stage tail of about 0.3 mA, and each injected load takes 0.15 to 0.29 mA, so the injection is strong. At 0.15 V a side the same ISF predicts 8.53 to 15.57 GHz for divide by 2, against static edges of 9.387 to 15.544 GHz, an error of 14.0%. The tools therefore hold at a weaker drive, and the miss at the bench's drive is the limit of the linear model. Note that the simulated high edge hardly moves between the two drives, while the low edge moves from 9.39 to 6.57 GHz.

## Runs

The tables of this page were made on the ring before it took its own tail bias and 4-bit PTRIM and before the divide-by-2 injection was brought into phase with the input, and `make isf` and `make prescaler-edges` were not run again on the present ring. The present ring's prediction and simulated edges at tt come from the prescaler bench in CI and are given in the README.

All figures come from the schematic at tt (typical models, 3.3 V and 1.2 V, 27 °C) with ip/prescaler.spice as it stands with the 19 fF and 540 Ω divide-by-3 injection into f. The ISF tables and the predicted ranges come from `python3 benches/isf_ring.py --ptrim 4` (872 CPU seconds for both ratios on two workers, files under build/runs/isf_ring). The first simulated column comes from `python3 benches/prescaler_edges.py --ptrim 4` (40 runs, 356 CPU seconds, files under build/runs/prescaler_edges). Without `--ptrim`, as `make isf` and `make prescaler-edges` run them, both scripts pick the code themselves. The rule of the prescaler bench, which `benches/prescaler_edges.py` uses, picked PTRIM 4 in the bench's run at tt. The weak-drive figures come from `python3 benches/isf_ring.py --ptrim 4 --divide 2 --amplitude 0.15` and `python3 benches/prescaler_edges.py --ptrim 4 --divide 2 --peak 0.15`. The second simulated column and the errors come from `signoff sim signoff/clockgen.toml prescaler --corner tt`. The 20 ns runs were made once, outside any make target, with the bench's deck and judgement and a longer stop time.

The prescaler bench prints `isf_error_pct` at tt only. There it bisects the static divide-by-2 and divide-by-3 edges outward from the ends of its grid (at most 12 runs an edge), predicts both ratios from one kicked run and one injection run a ratio, and prints the worse of the two errors. The row is a stretch row, which signoff judges at every corner where its figure is printed, so the comparison is made once, at typical. A search that reaches no unlocked point fails the figure. At tt the whole bench took 1200 CPU s, of which the ISF comparison took 573 s (`isf_cpu_s`).

## Kick arrangement check

The shared transient replaced one transient a node, whose kicks were 6.618 cycles apart. Both arrangements were run once on the same copy of the netlist at tt, at the picked code (PTRIM 8), with the VCO's own swing of 0.304 V a side. The table gives Γ1 to Γ4 in rad/fC, one transient a node first.

| ratio | node | Γ1 | Γ2 | Γ3 | Γ4 |
|---|---|---|---|---|---|
| 2 | bp | 0.0983 / 0.0993 | 0.0107 / 0.0108 | 0.0311 / 0.0337 | 0.0044 / 0.0038 |
| 2 | dp | 0.0988 / 0.0991 | 0.0023 / 0.0024 | 0.0289 / 0.0265 | 0.0001 / 0.0036 |
| 2 | eb | 0.0017 / 0.0021 | 0.0674 / 0.0655 | 0.0015 / 0.0020 | 0.0229 / 0.0227 |
| 2 | ed | 0.0010 / 0.0005 | 0.0738 / 0.0735 | 0.0010 / 0.0007 | 0.0254 / 0.0250 |
| 3 | bp | 0.0382 / 0.0391 | 0.0024 / 0.0031 | 0.0170 / 0.0216 | 0.0018 / 0.0031 |
| 3 | dp | 0.0418 / 0.0385 | 0.0006 / 0.0037 | 0.0161 / 0.0100 | 0.0006 / 0.0040 |
| 3 | eb | 0.0011 / 0.0008 | 0.0247 / 0.0313 | 0.0009 / 0.0005 | 0.0184 / 0.0176 |
| 3 | ed | 0.0004 / 0.0006 | 0.0301 / 0.0243 | 0.0004 / 0.0006 | 0.0187 / 0.0185 |
| 3 | fp | 0.0404 / 0.0378 | 0.0025 / 0.0011 | 0.0181 / 0.0143 | 0.0022 / 0.0047 |

No harmonic moved by more than 0.0035 rad/fC at divide by 2 or 0.0066 rad/fC at divide by 3. That is the scatter of 20 kicks a node. The kicks of the old runs scatter about their own four-harmonic fit by 0.0031 to 0.0076 rad/fC rms, and the new kicks scatter about the old fit by 0.0026 to 0.0081 rad/fC rms. Re-reading the old runs with 3 or 4 settling cycles instead of 2, or with fit windows of 2.1 instead of 8 cycles, moves no harmonic by more than 0.0008 rad/fC, so the differences are not a settling bias of the shorter gaps. The tolerance of the check is therefore 0.007 rad/fC on any harmonic and 0.25 GHz on a predicted edge.

| ratio | predicted, one run a node (GHz) | predicted, shared run (GHz) | simulated edges (GHz) |
|---|---|---|---|
| 2 | 6.931 to 17.183 | 7.029 to 17.094 | 7.850 to 16.581 |
| 3 | 7.633 to 14.505 | 7.880 to 14.260 | 7.756 to 14.269 |

The errors against the simulated edges are 10.5% and 3.6% for one run a node and 9.4% and 1.9% for the shared run. The simulated edges come from the bench's own bisection, which is unchanged. A first bracketing step of 1.6 GHz instead of 1 GHz was also run and gave edges within 0.031 GHz of these, but it took the same 33 runs, because the edges lie 3.2 to 3.4 GHz beyond the grid except the divide-by-3 high edge, so it was not kept.

The ISF decks took 222 and 305 CPU s for divide by 2 and 3 with one transient a node, and 149 and 222 CPU s with the shared run, each including its probe and injection decks. The bisection took 174 CPU s. The figures come from the schematic at tt, from a script under build/isf_cpu that calls the bench's functions with `SIGNOFF_NETLIST` set to a copy of the netlist, two decks at once.
