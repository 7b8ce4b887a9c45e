# Prescaler ISF at the injection nodes

The prescaler is injection-locked at the nodes that its input networks feed. In the 4-stage ring (a to d, divide by 2) these are the tails of b and d (eb, ed) and the loads of b and d (bp, bn, dp, dn), because the divide-by-3 networks of b and d stay connected. In the 6-stage ring (a to f, divide by 3) the loads of f (fp, fn) are added. The impulse sensitivity function (ISF) is measured at each of these nodes at the trim code that the sequencer's rule picks at typical (PTRIM 4). A negative load node is taken as its positive node half a cycle later, which holds for a balanced differential ring, so the kicked nodes are eb, ed, bp and dp for divide by 2 and eb, ed, bp, dp and fp for divide by 3.

Each kicked node gets one free-running transient of the ring with 20 charge kicks of equal size, 6.618 cycles apart from cycle 16, so that they land evenly over the cycle. The phase shift of each kick is read from the rising crossings of OUTP − OUTN before and after it, and the ISF is that shift per injected charge (Hong, Periodically Disturbed Oscillators, Section 4.2). The kicked runs of one ratio run side by side, one folder each. Every node of one ratio gets the same kick, 2% of the largest load-node charge swing, and the largest phase shift of any run is 12.5 mrad.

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

All figures come from the schematic at tt (typical models, 3.3 V and 1.2 V, 27 °C) with ip/prescaler.spice as it stands with the 19 fF and 540 Ω divide-by-3 injection into f. The ISF tables and the predicted ranges come from `python3 benches/isf_ring.py --ptrim 4` (872 CPU seconds for both ratios on two workers, files under build/runs/isf_ring). The first simulated column comes from `python3 benches/prescaler_edges.py --ptrim 4` (40 runs, 356 CPU seconds, files under build/runs/prescaler_edges). Without `--ptrim`, as `make isf` and `make prescaler-edges` run them, both scripts pick the code themselves. The rule of the prescaler bench, which `benches/prescaler_edges.py` uses, picked PTRIM 4 in the bench's run at tt. The weak-drive figures come from `python3 benches/isf_ring.py --ptrim 4 --divide 2 --amplitude 0.15` and `python3 benches/prescaler_edges.py --ptrim 4 --divide 2 --peak 0.15`. The second simulated column and the errors come from `signoff sim signoff/clockgen.toml prescaler --corner tt`. The 20 ns runs were made once, outside any make target, with the bench's deck and judgement and a longer stop time.

The prescaler bench prints `isf_error_pct` at tt only. There it bisects the static divide-by-2 and divide-by-3 edges outward from the ends of its grid (at most 12 runs an edge), predicts both ratios from the kicked runs on three workers, and prints the worse of the two errors. The row is a stretch row, which signoff judges at every corner where its figure is printed, so the comparison is made once, at typical. A search that reaches no unlocked point fails the figure. At tt the whole bench took 1753 CPU seconds, of which the kicked runs and the injection runs take about 870.
