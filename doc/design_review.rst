Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan alone, by working concrete cases through it at the worst corner. Each finding below has its failing case, its severity, the fix that went into the plan, and the test or run that covers it. A run that belongs to a part not built yet is named as such, and the finding stays open on the pending list until that run exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - A 4-step binary band search at N = 31 keeps a band whose top is 11 MHz short of 12.4 GHz, the loop slips, and a per-window count still asserts LOCK.
     - serious
     - Fifth count of the unmeasured neighbour, count extended to single FBCK cycles by the Johnson bits, every band spans at least 2 steps, LOCK and LOL from counts accumulated since PRESET release, CAL_FAIL rules.
     - Band span: vco bench (``span_steps``, ``overlap_pct``). Search and lock detection: logic bench and model cold start, which come with the logic and are not built yet.
   * - R2
     - Zero at fc/4 and poles at 4 fc and 10 fc give 51.5° with the 1.25 ns sampling and 0.4 ns path delay, 48.7° at 1.25 times the gain.
     - serious
     - Zero at fc/5, poles at 6 fc and 16 fc, crossover 8 MHz.
     - ``tools/filter_design.py`` prints the margin over 0.8 to 1.25 times the gain with both delays, and ``ip/lf.spice`` carries its values. The model's ``pm_deg`` and ``bw_mhz`` rows come with the model bench, not built yet.
   * - R3
     - A stage delay of R_L·C moves about 1.2 times at the slow corner, so the first-cut lock range of 10.6 to 13.9 GHz drops to 8.8 to 11.6 GHz.
     - serious
     - PTRIM switches load-resistor segments with the tail scaled, 8 codes over 0.7 to 1.5 times the delay, picked from the free-running count.
     - prescaler bench: ``ptrim`` and the free-running frequencies of the codes that its search runs at every corner, rows ``prescaler_low`` and ``prescaler_high`` at the picked code. PTRIM became 4 bits in the review of the prescaler's range (P4).
   * - R4
     - At the fast corner band 8 sits near 12.80 GHz, the pulled ring makes the count read low, and the search climbs to band 15.
     - serious
     - The ring must lock within ±10% of the target at the picked code, and the model's divider miscounts outside the measured edges.
     - prescaler bench on its grid (11.1 to 13.3 GHz) at every corner. The model's cold start comes with the model and is not built yet.
   * - R5
     - A drift of about 50 MHz from −40 to 125 °C at fixed VTUNE (assumed varactor slope) uses up the margin left after the search.
     - serious
     - Span at least 2 steps, VBVAR from a replica that tracks the varactor, loss of lock from the accumulated count.
     - vco bench ``span_steps``. The drift run and the model's temperature ramp are not built yet.
   * - R6
     - At 1.14 V, ss and −40 °C neither an NMOS nor a PMOS 1.2 V input pair works from 0.50 to 0.67 V, so the pump op-amp rails mid-window.
     - serious
     - The op-amp's input range covers the whole window there, on 3.3 V with an sg13_hv pair where needed.
     - ``benches/pump_sweep.py``, a DC sweep of the pump over 0.30 to 0.85 V at tt and at 1.14 V, ss, −40 °C. The pump bench with mismatch at every corner is listed as pending until it runs.
   * - R7
     - Full-rate counters and a 23 mW driver push the total to 138 to 162 mW.
     - serious
     - ÷15 as ÷3 then ÷5, the swallow as one retimed gate, the driver booked at 33 mW, 114 mW in all.
     - loop bench ``power_mw`` and the current of every block at tt.
   * - R8
     - A bisection of every prescaler edge chained ahead of the model and the transistor loop takes about 100 minutes a corner.
     - serious
     - A fixed grid in CI, the full edge search as a make target, the loop bench independent of the model.
     - CI wall time, recorded in the README at each landing (1532 s on 8 cores for this revision).
   * - R9
     - The ÷2 ring has two lock states 83 ps apart and the counters start in states set by ``.ic``, so the starting error is unknown to more than 10 ps.
     - minor
     - The model's step starts from the error at the transistor run's first valid feedback edge, with a starting error under 100 ps.
     - loop bench ``agreement_pct``.
   * - R10
     - Lock detect over two 5.12 µs windows makes the lock time about 41 µs, not 31 µs.
     - minor
     - 2.56 µs windows at FBCK resolution, counted from the start of calibration, about 32 µs.
     - The model's ``lock_time_us``, not built yet.
   * - R11
     - A 10% drop of the tank capacitance at the fast corner lifts the bottom of an 11.3 to 13.2 GHz range above 11.90 GHz.
     - minor
     - Typical range 11.2 to 13.3 GHz.
     - vco bench ``cover_low_ghz`` and ``cover_high_ghz`` at every corner.

Second review
-------------

A second reading of the plan gave four more cases. Each was checked with the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or state
     - covering test or run
   * - S1
     - PTRIM is picked at one temperature and held while the die warms or cools, and 8 codes about 11% apart leave the ring up to 6% off target before the drift, so a ring calibrated at −40 °C may lose injection lock at 125 °C.
     - serious
     - The prescaler bench picks PTRIM at one end of the temperature range and holds it at the other, at slow (picked at −40 °C) and fast (picked at 125 °C), and now drives the prescaler at the VCO's own swing. At fast the held code locks the whole grid. At slow divide-by-3 locks only to 12.2 GHz at 0.263 V a side and needs 0.40 V at 12.7 GHz (``doc/failures/prescaler-vco-swing.md``). The reverse directions are not run in the prescaler bench. The model bench's static checks run the code picked at −40 °C at fast (PTRIM 6) at 125 °C, where divide-by-3 no longer locks at 12.0 GHz or above, so the model's ramp loses lock there (``doc/failures/model-ramp-held-ptrim-fast.md``). No trim follows temperature and the ring drifts by about −1000 ppm/°C at a held code. Open. Superseded by P1 and P2 of the review of the prescaler's range, where both directions run at every corner and the held cases lock.
     - prescaler bench ``div2_held`` and ``div3_held`` at slow and fast, counted in ``lock_low_ghz`` and ``lock_high_ghz``.
   * - S2
     - The Gray count of FB100 changes later than the Johnson bits wrap, so a CLK100 sample between the two reads four FBCK cycles low, which refuses lock or forces recalibration of a good loop.
     - serious
     - A copy of the Gray count's lowest bit is taken on the falling edge of FB100, and the carry in the Johnson quarters 1 and 2 is taken from it. The rule as first written (carry from the Johnson state alone) failed the phase-3 case, as ``doc/failures/logic-count-carry.md`` records.
     - Logic bench cases ``count_skew_phase0`` to ``count_skew_phase3``, with FB100 0.8 ns behind FBQ and up to 0.4 ns of jitter.
   * - S3
     - The register bus is synchronous to CLK100, which the user cannot see, so on some power-ups a write lands on the capturing edge.
     - serious
     - CLK100 is a port of the top level ``ip/clockgen.spice``, and the bus is registered on it. The input and output delays against CLK100 belong to the flow's constraints, not built yet.
     - Logic bench cases ``bus_phase0`` to ``bus_phase3`` (writes and reads at every phase of the user's CLK100). The flow's constraints are listed as open.
   * - S4
     - The pump is trimmed once per band, but the varactor's slope varies over the tuning window, so the bandwidth falls below 6 MHz once drift moves VTUNE to the flat end while the row still reads 8 MHz at the centre.
     - serious
     - The case held for the single varactor (band 8 at tt fell from about 800 to about 300 MHz/V). The varactor is now four AC-coupled segments on staggered taps of VBVAR, whose C-V steps spread over the window. The vco bench gives a largest-to-smallest Kvco ratio of 1.13, 1.21 and 1.18 at tt, slow and fast (development runs of this revision), and the model bench holds the margin and crossover over the whole window at every corner. Mended.
     - vco bench ``kvco_ratio`` over VTUNE 0.30 to 0.85 V for every band that serves the output range, and the model bench's ``pm_deg`` and ``bw_mhz`` as the worst over that window after the per-band pump trim.

Review of the first loop
------------------------

The first loop, which locked at typical, was reviewed from its block netlists, its benches and a clean-clone CI run, with the swallow pattern also run between the CI grid's points. Each finding has the run that shows it mended, or stays open on the pending list with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or state
     - covering test or run
   * - L1
     - The swallow pattern has no designed timing margin. It misses 12.7 GHz at slow and fast, and between the CI grid's points it is unlocked at 12.4 GHz (the N = 31 operating point) at slow and fast while 12.2 GHz locks.
     - serious
     - The select stayed high for a whole output cycle, so two edges of d went round e and f. The second detour had to be dropped by the ring through runt output cycles, one of which counted as an extra edge at 12.4 GHz at slow (waveforms of every ring node). The select is now cut to half an output cycle in scount (a latch on the other clock phase and an AND gate), so exactly one d edge takes the e/f path, and the output tap moved from b to a, which places both select edges about midway between d edges. In a clean-clone CI run of this revision the swallow pattern locks at every grid point with a least margin of 18.2, 20.5 and 10.3 ps at tt, slow and fast, and divide-by-3 with PTRIM held over temperature locks to 12.7 GHz at slow and 13.3 GHz at fast. Mended.
     - prescaler bench, swallow pattern on the 0.1 GHz grid from 11.7 to 12.7 GHz with ``swallow_margin_ps`` at every point, at tt, slow and fast.
   * - L2
     - The whole transistor deck finds no operating point at fast with any of the loop bench's solver settings.
     - serious
     - No single device was found at fault, and per-block nodesets, a frozen prescaler ring and self-heating off did not give the whole deck an operating point at tt either (``doc/failures/loop-agreement-start-drift.md``). Every corner now takes the ramped start first: every supply ramps from zero with PRESET held for 75 ns while the bias block, the VCO's taps and the feedback path settle, a held probe finds the FB edges, and the reference is placed so that the first counted FB edge lands about 50 ps after REF. The operating point is tried only where that fails. In development runs of this revision the loop bench locked at tt, slow and fast from the ramped start. Mended for lock.
     - loop bench at tt, slow and fast (``transistor_ramped_start`` names the path taken).
   * - L3
     - Agreement is measured on an unsettled start (71% at tt), with the model's pump mismatch fitted to a loop result.
     - serious
     - The reference source carries a 50 ps delay step behind its 50 Ω, placed before the third REF edge after the first valid FB edge, so that ten responses follow in a twelve-cycle run. The behavioural loop starts from the transistor run's filter state and first FB edge, is driven by the run's own REFCK edges, and takes its parameters from block runs at the corner (VCO with lf on VTUNE, pump currents and static offset, the loads on VCP and VTUNE, the PFD's reset pulse and delay). The path delay is still the filter design's 400 ps. The VCO's taps (2 pF each) and VBN kept the tank moving for 70 to 200 ns after a ramped start, and a start from the operating point leaves refbuf and cml2cmos drifting. With 0.25 pF taps and PRESET held for 75 ns, the ramped start gives 14.2% at tt and 10.7% at fast and 121% at slow in development runs of this revision (``doc/failures/loop-agreement-start-drift.md``). Open at slow.
     - loop bench ``agreement_pct``.
   * - L4
     - The static phase error is 29.1 ps at tt with no mismatch, and the bench takes 11 CPU minutes a sample, so the row's 10 samples cannot run.
     - serious
     - The pump switched between its current sources and cascodes, so the cascode sources floated between pulses and leaked about 12 µA into OUT. Steering moved to the cascode drains, and then the switch pairs became the cascodes, driven between a supply and a steering level so that they stay in saturation from 0.30 to 0.85 V. The bench is a plain deck of about 30 CPU seconds a sample, with the bias block feeding the pump. Sampling with mismatch on one device group at a time put the spread in the PFD (8.1 ps rms), the pump's sources (5.0 ps) and the replica and steering stages, and the kit's per-instance length deviation sets a floor that width does not lower (``doc/failures/cmos-pump-mismatch-spread.md``). Longer source fingers, a reset without buffers and light unused PFD outputs brought the worst of 10 samples to 24.8, 34.8 and 27.8 ps at tt, slow and fast (development runs of the pump bench). Open.
     - pump bench at tt, slow and fast with 10 mismatch samples, and ``make pump-sweep``.
   * - L5
     - The VCO's gain collapses across the window (band 0 at tt from about 750 to 170 MHz/V), so the crossover leaves 6 to 10 MHz once drift moves VTUNE.
     - serious
     - A varactor in four segments on staggered taps of a tracking VBVAR brought the ratio of the largest to the smallest local gain over the window to 1.14, 1.27 and 1.18 at tt, slow and fast in the serving bands (vco bench, schematic). It was backed out once because the whole deck then found no operating point at tt, and is back now that the deck starts from the seed of case L2 (``doc/failures/vco-gain-collapse.md``).
     - vco bench ``kvco_ratio``, and the model bench's ``pm_deg`` and ``bw_mhz`` over the whole window for every serving band.
   * - L6
     - The predicted and simulated prescaler ranges are not set side by side: the ISF tables come from two revisions of the ring, and the simulated edges lie beyond the grid.
     - minor
     - The ISF is run on the present ring at PTRIM 4, at the injected nodes only, and the static edges are bisected to 50 MHz, both in the prescaler bench at tt at the VCO's own swing (0.304 V a side). There ÷2 locks from 7.600 to 15.425 GHz and ÷3 from 8.225 to 14.425 GHz, against a prediction of 6.49 to 17.75 and 7.70 to 15.39 GHz, so `isf_error_pct` is 29.7% (clean-clone CI run of this revision), against 56.2% at the bench's earlier 0.4 V drive. The prediction is too wide because the injection is strong, and it agreed to 14.0% at 0.15 V drive on an earlier ring. Open, on a stretch row.
     - ``make isf``, ``make prescaler-edges`` and the prescaler bench's ``isf_error_pct`` at tt.
   * - L7
     - PTRIM picked at one temperature and held at the other (case S1) is not simulated.
     - serious
     - Simulated in the prescaler bench at slow and fast, in one direction each, and in the model bench's ramp in the other. At the VCO's own swing the held code fails at slow (divide-by-3 to 12.2 GHz) and, in the model's static checks, at fast from −40 to 125 °C. Open (case S1).
     - prescaler bench ``div2_held`` and ``div3_held``.
   * - L8
     - The VCO bench loads PS and DR with estimated capacitors, so the loop finds the loaded tank 8.8 MHz below the block run.
     - minor
     - The prescaler (PTRIM 4, ÷2, with the counters' clock inputs) and the driver into 100 Ω with its pads are in the VCO bench as transistors. A point costs about 10 CPU seconds instead of 2, so the bench takes 9 to 16 CPU minutes a corner against the plan's 4.
     - vco bench at every corner, and the loop bench's preset through the same runs.
   * - L9
     - ``make``, the main job, stops on a fresh clone because ``signoff sim`` exits non-zero on a missed row, so the plots are never drawn.
     - serious
     - The main job runs the loop and VCO benches side by side, carries on past a missed row, prints the table of rows, and fails only where a bench left no waveforms to plot.
     - ``make`` on a clean clone.
   * - L10
     - The filter design left out the drain capacitance of the pump's switches on VCP, so the simulated filter gave 54.75° of phase margin at slow, about 4° below the design.
     - serious
     - The drawn C2 was cut from 0.16 to 0.10 pF.
     - model bench ``pm_deg`` at every corner.
   * - L11
     - The model bench stopped in its filter run at slow and fast, so lock time and lock error had no figure there.
     - serious
     - One setting of the solver hit a singular matrix at one VTUNE point, and in the single deck every later operating point failed with it. Each point now runs in its own deck with the solver settings in turn, and a state whose VMID is more than 0.1 V from 0.575 V is refused, because its bandgap did not start (``doc/failures/model-filter-seed-options.md``).
     - model bench at tt, slow and fast.
   * - L12
     - With PTRIM and the band held, the temperature ramp after lock loses lock, and a second loss on drift leaves the sequencer in FAIL with CAL_FAIL set.
     - serious
     - The VCO's tail and follower tails stood above the HBT's open-base breakdown, and their avalanche current raised the tail current and the swing with temperature, which pulled the tank down by up to −280 ppm/°C at fast. The tail is now cascoded and each follower tail has a collector resistor, and the loaded VCO drifts by about −30 ppm/°C at every corner, so the held band's reach exceeds the need by 66 MHz or more (``doc/failures/vco-tail-avalanche.md``). The model now takes the prescaler's lock edges at both ends of the ramp from static-lock runs of the held code. The ramp holds at tt and slow. At fast the code picked at −40 °C (PTRIM 6) no longer locks divide-by-3 at 12.0 to 13.3 GHz at 125 °C, so lock is lost at 57.3 °C (N = 31) and 99.1 °C (N = 30). That is a fault of the prescaler's drift at a held code (case S1), and a loss on drift still ends in FAIL. Open (``doc/failures/model-ramp-held-ptrim-fast.md``).
     - model bench ``ramp_locked``, ``ramp_need_*`` and ``ramp_reach_*`` at tt, slow and fast.

Review of verification time
---------------------------

The CI run of the first loop took 84 minutes on 8 cores against the 30 aimed at, so the benches were reviewed for their run time before the drawn prescaler and the flow add to it. Each finding has its covering run, which is the clean-clone CI run of commit 1836e44 (1512 s of wall time and 6824 CPU seconds on 8 cores) unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or state
     - covering test or run
   * - V1
     - signoff starts the benches in the order of the table's rows, so the loop bench, the longest run, started about 20 minutes after the block benches, and every bench ran its own pool of two or three ngspice runs on top, with a load of 16 on 8 cores.
     - serious
     - ``make test`` gives signoff six jobs a core, so every bench starts at once, and the block benches run at lower priority. Each bench sizes its pool from ``CLOCKGEN_JOBS`` (a quarter of the cores) and the cores that it may use (``spice.jobs``).
     - ``.ci/run`` prints its wall time and CPU time. The loop bench at fast ended after about 1060 s and the prescaler bench at tt ended the spec group at about 1280 s. ``tests/test_spice_jobs.py``.
   * - V2
     - The loop bench ran the whole transistor deck twice from zero at every corner, a held probe of about 83 ns and the loop run of about 109 ns, for 2299 to 3276 CPU seconds a corner.
     - serious
     - One run of the whole deck from the supplies' ramp. It stops at 120 ns, the placement reads three frames of 31 and shifts the reference's phase so that an FB edge lands 50 ps after its REF edge, and the run resumes with PRESET released about 6 ns later. The settling run and the model's block runs go beside it.
     - loop bench: ``transistor_run_cpu_s`` 617, 594 and 831 s and ``bench_cpu_s`` 778, 756 and 1021 s at tt, slow and fast. ``lock_typical`` and ``lock_corners`` met. ``tests/test_loop_place.py``.
   * - V3
     - A PRESET hold of about 40 ns was aimed at, but the bias block's replica loop rings for about 70 ns after the ramp, and the VCO's taps, kicked by the tank's ramp, settle only after about 100 ns.
     - minor
     - The hold is set by the measured settling, and the bench prints ``start_settle_ns`` and each line's settling. Damped bias loops settled the bias lines in 30 to 43 ns but not the taps, made the slow corner's agreement worse and were not kept. A shorter hold needs a faster tap network in the VCO. Open, no row.
     - loop bench ``start_settle_ns`` 136.7, 129.2 and 115.2 ns. ``benches/bias_dc.py`` start check. ``doc/failures/loop-start-bias-ringing.md``, ``doc/failures/bias-start-ringing.md``.
   * - V4
     - At slow the agreement on the phase step was 121%, from a start error of +82 ps with the VCO still drifting from its block run.
     - serious
     - With the one-run start it is 31.58%. The loop starts from VTUNE about 0.1 V below the band's preset and the transistor error walks to +120 ps against the model's +104 ps. Open, seven recorded attempts.
     - loop bench ``agreement_pct`` 5.81, 31.58 and 3.98%. Pending row ``agreement``.
   * - V5
     - The vco, prescaler and model benches took 2.5 to 5 times their CPU budgets (vco 707 to 1178 s against 240, prescaler 2360 s at tt against 900, model 570 to 837 s against 480).
     - serious
     - vco: one operating point a corner held in every point's deck and a 0.78 ns run read over a pair of cycles. prescaler: four swallow frames with one to settle, and the ISF probe gives up a failed option set at its first AC point. model: each VCO point starts from the attempt that last served, and independent runs go side by side. No row, grid point or corner was dropped.
     - ``bench_cpu_s``: vco 151, 185 and 171 s, prescaler 730 (516 of them the ISF comparison), 264 and 333 s, model 253, 225 and 251 s. ``doc/failures/vco-bench-run-time.md``, ``prescaler-bench-cpu-time.md``, ``model-bench-cpu-time.md``.
   * - V6
     - The loop, step and model benches imported each other in a circle, and so did the prescaler bench and the edge search, so no bench read from the top down.
     - minor
     - The shared runs moved to modules of their own (``oscillator``, ``ring``, ``injection``, ``presets``, ``wholedeck``, ``charge``), and no bench imports another.
     - ``tests/test_bench_structure.py``.
   * - V7
     - The vco and model benches printed ``cpu_s`` and the pump and spur decks printed ngspice's ``rusage cputime`` as CPU time, which is the elapsed time.
     - minor
     - Every bench prints ``bench_cpu_s``. The decks read ngspice's own CPU time from the process table at their end, and the elapsed times are printed as elapsed.
     - ``bench_cpu_s`` of every bench in the CI run above. ``tests/test_pump.py``, ``tests/test_spur.py``.
   * - V8
     - The specification asks for the static phase error at the worst corner with mismatch, and the samples ran at tt alone.
     - serious
     - The locked row draws its ten samples at tt, slow and fast. Open on the worst sample, five recorded attempts.
     - pump bench: 24.8, 34.8 and 27.8 ps at tt, slow and fast. Pending row ``static_phase_error``.

Review of the loop's margins
----------------------------

The loop met its margin and crossover rows by about half a degree and half a megahertz, carried two terms of its model from the plan rather than from runs, and did not lock at slow_cold. Each finding has its covering run, which is the clean-clone CI run of commit c6ea867 (1427 s of wall time and 8555 CPU seconds on 8 cores, schematic netlists) unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or state
     - covering test or run
   * - M1
     - The pump's code step was 8.7% to 10.5% of the current at the codes in use, and the trim took the slope at VMID and the design current per code, so most bands ran one code high. The worst margin was 56.8°, 55.5° and 56.6° at tt, slow and fast and the highest crossover 9.44 to 9.46 MHz, against the 58° and 7 to 9 MHz of the Margins table.
     - serious
     - The code step is 4 fingers (14.5 µA at tt, 4.7% to 5.5%) on every up, down and replica path. Each band's code is aimed at a loop gain of 1.61 × 10⁹ Hz from the pump's measured current per code, the geometric mean of the band's local Kvco at the five window points and lf's gain at 8 MHz, because lf's resistors alone move the gain by −10% to +12% over the corners. The RTL's default table, the model bench and the loop bench use the rule.
     - model bench: ``pm_deg`` 63.87, 62.49 and 63.88° and crossover 7.64 to 8.68, 7.16 to 8.57 and 7.64 to 8.58 MHz at tt, slow and fast. ``tests/test_trim.py``. ``doc/failures/loop-trim-step.md``.
   * - M2
     - With the crossover centred, the loads on VCP and VTUNE left the worst margin at 57.9° at tt.
     - serious
     - lf's C1 is the largest MIM pair, which moves the zero from 1.6 to 1.05 MHz, and the drawn C3 falls from 88 to 45 fF. The pump and spur benches hold code 7, the loop's code at tt. The spur rose to −69.56, −71.85 and −64.06 dBc, inside the −42 dBc limit, and the PFD reset-length slip is no longer caught (pending row).
     - model bench as in M1. spur bench ``ref_spur_dbc``. ``tests/test_filter.py``, ``tests/test_model.py``.
   * - M3
     - The model's path delay was the plan's 400 ps.
     - minor
     - Two short runs at the corner, in the model bench and the loop bench alike: the ring's latency from four 4 ps delay steps of the drive into two prescaler copies, and the latency from the ring's edge that clocks pcount's retiming latch to FB at the PFD in a 32 ns run of the whole path. The loop bench first passed the PFD's own delay in its place, found from the printed figure and mended.
     - ``path_delay_ps`` 185.5, 235.8 and 141.3 ps (model bench) and ``model_path_delay_ps`` 186, 236 and 141 ps (loop bench). ``tests/test_frontend.py``, ``tests/test_step.py``. ``doc/failures/model-path-delay-settling.md``, ``doc/failures/loop-path-delay-name.md``.
   * - M4
     - The jitter estimate carried 250 fs for refbuf, the PFD and the dividers, a plan figure, and the phase-noise plot did not draw it.
     - serious
     - Each stage on the way to the PFD is held where its operating point crosses its middle on the edge, found by a DC sweep of its inputs along the transient, and ``.noise`` at its output over its slew gives the edge's timing noise. White noise is folded into 0 to 200 MHz and the result passes the closed loop. Every source is drawn.
     - model bench at tt: ``jitter_ps`` 0.422, of which refbuf 269.2, PFD 195.8, cml2cmos 62.3, pcount 31.0 and prescaler 24.1 fs. ``tests/test_noise.py``, ``tests/test_frontend.py``. ``doc/phase_noise.png``. ``doc/failures/model-edge-noise-operating-point.md``.
   * - M5
     - At slow_cold the loop bench counted 31 in every cycle but pumped no net charge, so it did not lock. The up steering level's sink took its gate from the replica amplifier's output, which starts low, and held the replica's up switch off, a second stable state after the supplies' ramp.
     - serious
     - The sink mirrors the pump's reference (gate vbr, 132 fingers of w=8u l=2u), so the level is set as soon as the reference is. ``make crossings`` ends with the loop bench at slow_cold.
     - loop bench at slow_cold, the last command of ``make crossings`` run alone on commit c6ea867: ``locked`` 1, agreement 2.11%, 97.50 mW (``doc/crossings.md``). ``doc/failures/loop-slow-cold.md``.
   * - M6
     - The whole deck preset VMID but not its capacitor's plate, so VMID fell to a few millivolts at the start and reached only about 0.52 V at the release, and pulled the filter down through PRESET's switch. At slow the loop then started about 0.1 V low, which was the agreement miss.
     - serious
     - VMID's capacitor is preset with VMID. The loop now starts from VMID, about 65 MHz from the target at tt, which the loop pulls in after the release.
     - loop bench ``agreement_pct`` 9.00, 10.95 and 4.82% at tt, slow and fast, all met. ``tests/test_settle.py``. ``doc/failures/loop-vmid-preset.md``.
   * - M7
     - With the loop started from VMID, the sign check read the integrating node's change against the sign of the mean error, and at fast and slow_cold the errors crossed the pump's own zero near +10 ps, so a working loop read as the wrong sign.
     - minor
     - The filter's net charge per cycle (each capacitor times its node voltage, half a period before each REF edge) is fitted against the cycle's error. The slope must have Kvco's sign with a correlation of at least 0.5, and errors spread over less than 20 ps are not judged.
     - loop bench ``transistor_pump_gain_ua`` 265.9, 133.9 and 350.0 µA with correlations of 0.991, 0.844 and 0.965 at tt, slow and fast. ``tests/test_pump_charge.py``. ``doc/failures/loop-right-sign-offset.md``.
   * - M8
     - The lock plot drew the transistor run and the behavioural loop through the 50 ps reference step without marking it, so the fall in the first 10 ns read as the loop's own settling.
     - minor
     - The step is marked with its time and size, and the settling run is drawn from its own start in a panel of its own.
     - ``doc/lock.png``. ``tests/test_plot_lock.py``.

Review of the prescaler's range
-------------------------------

The prescaler met its rows only at a drive a third harder than the VCO gives, its ring drifted by about −1150 ppm/°C at a held PTRIM, and its eight codes left the picked code one code from an end at slow and fast. Each finding has its covering run, which is the clean-clone CI run of commit 7909b01 (schematic netlists) unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or state
     - covering test or run
   * - P1
     - At a held PTRIM the ring's free-running frequency fell by about 1150 ppm/°C at every corner and code, 19% over −40 to 125 °C. Ideal resistors and capacitors still gave −900 ppm/°C, and holding the prescaler's HBTs at −40 °C removed three quarters of it, so the cause is the HBTs and not R·C. The model's temperature ramp lost lock at fast at 57.3 °C (N = 31) and 99.1 °C (N = 30).
     - serious
     - The ring's tails hang on a line VT of the prescaler's own: one Vbe plus the drop of a ΔVbe current (8:1 emitters, fed from VBN's reference current) across 2.2 kΩ of rsil and 1.5 kΩ of rppd, behind a follower and a 0.1 pF MIM. The tail current rises 2.2 times from −40 to 125 °C. The output buffer stays on VBN. The tail was chosen over the loads because it scales every code alike and leaves the load switches digital, and the cell needs no start-up device because it runs from VBN's reference.
     - prescaler bench ``ring_drift_ppm_per_c`` −54.9, −140.0 and +97.9 at tt, slow and fast. Model bench ``ramp_locked_n30`` and ``ramp_locked_n31`` 1 at every corner. ``doc/failures/prescaler-ring-drift.md``, ``prescaler-bias-start.md``, ``prescaler-cold-swing.md``.
   * - P2
     - The bench held the code in one direction a corner (picked at −40 °C at slow, at 125 °C at fast), so the case that the model's ramp found at fast, picked at −40 °C and held at 125 °C, was never run.
     - serious
     - At every corner the bench picks PTRIM at the corner, at −40 °C and at 125 °C, and holds each end's code at the other end over the static grid for both ratios. The held cases enter ``lock_low_ghz`` and ``lock_high_ghz``.
     - prescaler bench ``lockdiv2_held_hot``, ``lockdiv3_held_hot``, ``lockdiv2_held_cold`` and ``lockdiv3_held_cold`` at every corner, rows ``prescaler_low`` 11.7 and ``prescaler_high`` 12.7 GHz at tt, slow and fast. ``tests/test_prescaler_bench.py``.
   * - P3
     - At slow with the VCO's own swing (0.263 V a side) the swallow pattern did not lock at 11.7 and 11.8 GHz. The divide-by-2 injection's 38 fF led the input by about 20°, and each swallow's 6-stage cycle then pulled back to the old phase.
     - serious
     - The divide-by-2 capacitors are 0.22 pF, so the 1 kΩ sets a current almost in phase with the input, and the divide-by-3 injection into b and d goes through 540 Ω. The bench runs the swallow pattern and each held divide-by-3 at 11.7, 12.0, 12.4 and 12.7 GHz at 0.8 of the swing of their temperature.
     - prescaler bench ``drive_margin_ok`` 1 at tt, slow and fast. ``doc/failures/prescaler-drive.md``, ``prescaler-drive-margin.md``.
   * - P4
     - Eight codes about 11% apart left the picked code at 1 of 0 to 7 at slow and 6 at fast, before any layout slows the ring.
     - serious
     - PTRIM is 4 bits: a fixed 1.30 kΩ load and four switched segments, code 15 at 0.47 times the frequency of code 0, in steps of 2.9% near code 0 to 9% at code 15. The logic searches it in four steps and a neighbour count, as it searches the band, and the model takes 16 codes. Lock takes 38.82 µs from the start of the search.
     - prescaler bench ``ptrim``, ``ptrim_cold`` and ``ptrim_hot`` 8, 3 and 11 at tt, slow and fast, the same at both ends of the temperature range, ``ptrim_end_distance`` 7, 3 and 4. Logic bench (0 failures, ``ptrim_sweep`` cases). Model bench ``lock_time_us`` 38.82.
   * - P5
     - The bench took the VCO's swing from a typed table measured once in another bench's deck.
     - minor
     - ``benches/tank_swing.py`` runs the VCO's own deck at VMID in the band that serves 12.2 GHz, at the corner and at −40 and 125 °C, in every bench that drives the prescaler's follower copy.
     - prescaler bench ``tank_peak_v``, ``tank_peak_cold_v`` and ``tank_peak_hot_v``. ``tests/test_tank_swing.py``.
   * - P6
     - The prescaler bench at tt needs more CPU time than its budget with the ISF comparison.
     - minor
     - The ISF comparison's kicked nodes share one transient a ratio. The comparison still takes about 500 s against 300, because the four static edges lie about 3.3 GHz beyond the grid and the kicks need about 4.1 cycles each. Unmet, on the pending list.
     - prescaler bench ``isf_cpu_s`` and ``bench_cpu_s`` at tt. ``tests/test_isf_schedule.py``. ``doc/failures/prescaler-bench-tt-budget.md``, ``prescaler-isf-comparison-cpu.md``.

Review of the drawn prescaler
-----------------------------

The prescaler is the one drawn block. Before it was sized for layout, a ring with its hop wires was drawn and extracted, and each ring node's extracted wiring was set against what the schematic carried for it (its delay capacitor and its estimated wire), since the HBTs, resistor bodies and switch drains are in both netlists. The figures come from ``signoff extract`` of ``layout/prescaler.py`` in development runs, and from the free-running deck of ``benches/ring.py`` on the extracted netlist (ring alone with the schematic's bias and trim cells) against the schematic of commit e63d3ce.

.. list-table:: Ring node capacitance in fF, schematic against extraction
   :header-rows: 1
   :widths: 10 18 18 22 16 16

   * - node
     - schematic delay capacitor
     - schematic wire estimate
     - extracted wiring, p and n
     - drawn delay capacitor
     - total drawn against schematic
   * - a
     - 7.5
     - 3
     - 13.4, 13.0
     - none
     - 13.2 against 10.5
   * - b
     - 9.9
     - 3
     - 9.7, 10.7
     - 2.6
     - 12.8 against 12.9
   * - c
     - 9.9
     - 4
     - 11.5, 11.6
     - none
     - 11.5 against 13.9
   * - d
     - 9.9
     - 4
     - 12.1, 13.9
     - none
     - 13.0 against 13.9
   * - e
     - 6.3
     - 3
     - 9.0, 9.0
     - none
     - 9.0 against 9.3
   * - f
     - 6.3
     - 5
     - 11.5, 11.7
     - none
     - 11.6 against 11.3

The divide-by-2 loop (a to d) holds 50.5 fF of the four nodes' wiring and delay capacitance against 51.2 fF in the schematic, and the divide-by-3 loop 71.1 against 71.8 fF. The extraction therefore takes the place of the delay capacitors rather than adding to them, and no scaling of the loads and tails was needed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or state
     - covering test or run
   * - R17
     - The drawn ring's wiring is 9 to 14 fF a node, three times the schematic's estimate. Kept on top of the delay capacitors it would have slowed the ring by about a third, beyond the codes that slow leaves (code 3 of 0 to 15 on the schematic). The first drawing ran each node's p and n wires side by side and gave up to 19.5 fF a node (``doc/failures/prescaler-layout-track-coupling.md``).
     - serious
     - The tracks keep a node's p and n wires three lanes apart. Every delay capacitor but b's goes, and b keeps 2.6 fF (1.27 µm square, its top plate on ground), which brings b, its lightest node, back to the schematic's balance. Free-running divide-by-2 on the extracted block within −1.1 to +1.1% of the schematic at tt (codes 0, 4, 8 and 12), −2.8 to 0% at fast and +1 to +3.7% at slow. Until the loop's benches take the extraction, they simulate the schematic with the extraction's wiring (``layout/prescaler_wires.txt``, couplings of 0.2 fF or more between ring nodes kept as couplings, the rest to ground), which runs within −0.7 to +3.2% of the extracted block and picks its codes (``doc/failures/prescaler-wired-schematic.md``). A schematic with capacitors that are no kit devices fails LVS, so the wire loads live in that table and ``tools/wired_netlist.py`` adds them to a build copy.
     - ``signoff run signoff/prescaler.toml`` in the clean-clone CI run of commit 6074991: ``ring.ptrim`` 8, 4 and 11 at tt, slow and fast on the extracted block, ``ring_cover`` 100% at every corner. Prescaler bench on the wired schematic in the same run: ``ptrim`` 8, 4 and 11, ``ptrim_cold`` 8, 5 and 11, ``ptrim_hot`` 8, 4 and 12, ``drive_margin_ok`` 1, 0 and 0 (pending ``prescaler_drive_margin``).
   * - R18
     - The drawn block adds its own configuration to CI, and the extracted netlist (1065 fF of wiring in 1974 capacitors and 109 floating nets) slowed every deck that carries it. In development runs of the loop's benches on the extracted block at tt, the vco bench took 1209 CPU s against its 240, the prescaler bench 3296 (ISF comparison 1984, with KLU already in its ring decks) against 900 and printed ``drive_margin_ok`` 0, and the loop bench's transistor run 1685 against 1200, so the loop's benches cannot take the extraction within their ceilings yet.
     - serious
     - The ring decks run with KLU, which takes a third off the extracted ring's runs with the same edges. KLU took about two thirds off the VCO's held points on the extracted block too (1209 to 350 CPU s at tt), but it cannot hold some of the schematic's nodes, so the held points stay on the default solver until the loop's benches take the extraction. The two configurations run side by side in ``make test``. The prescaler's own bench runs the sequencer's search and the ten static points only; the free-running frequency at every code is ``make prescaler-codes``. The loop's benches stay on the wired schematic, and the extracted block in them stays on the pending list.
     - The clean-clone CI run of commit 6074991: 2976 s of wall time and 18190 CPU s in all, the prescaler's configuration 1009 s for its ring bench at 227, 216 and 272 CPU s a corner. Every bench of ``signoff/clockgen.toml`` but spur passed its ceiling on that machine (pending rows ``ci_time`` and the benches' CPU rows); the vco bench of commit e63d3ce took 308 CPU s at tt alone on the same machine against 181 in its own CI.
   * - R19
     - At fast, code 12 picked hot lost divide-by-3 at 12.7 GHz when held at −40 °C.
     - serious
     - Load switches beside their segments' tops, so the loops' ratio no longer climbs to 1.82 with code.
     - ``make prescaler-held``, 100% at every corner.
