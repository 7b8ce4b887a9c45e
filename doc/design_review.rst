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
     - prescaler bench: ``ptrim`` and ``free_ghz_code0`` to ``free_ghz_code7`` at every corner, rows ``prescaler_low`` and ``prescaler_high`` at the picked code.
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
     - Not simulated yet. The prescaler bench picks PTRIM at each corner's own temperature, so its rows do not show this case. Open and listed.
     - The prescaler bench must also pick PTRIM at each temperature end and hold it at the other, reporting the worst edges in the existing rows and handing them to the model's temperature ramp.
   * - S2
     - The Gray count of FB100 changes later than the Johnson bits wrap, so a CLK100 sample between the two reads four FBCK cycles low, which refuses lock or forces recalibration of a good loop.
     - serious
     - The logic is not built. The rule (increment half an FB100 period away from the wrap, carry from the sampled Johnson state) is written into the logic's description in ``doc/logic.md``.
     - Logic bench with the skew at all four relative divider phases, not built yet, listed.
   * - S3
     - The register bus is synchronous to CLK100, which the user cannot see, so on some power-ups a write lands on the capturing edge.
     - serious
     - CLK100 is a port of the top level ``ip/clockgen.spice``. The bus timing against it belongs to the logic and its flow, not built yet.
     - Flow constraints for the bus against CLK100, listed.
   * - S4
     - The pump is trimmed once per band, but the varactor's slope varies over the tuning window, so the bandwidth falls below 6 MHz once drift moves VTUNE to the flat end while the row still reads 8 MHz at the centre.
     - serious
     - The case holds for this VCO. Across band 8 at tt the slope falls from about 800 to about 300 MHz/V (vco bench, schematic). With the pump trimmed at the preset (code 3, 275 µA for 614 MHz/V) ``tools/filter_design.py`` gives a crossover of 7.7 MHz at the preset and 4.0 MHz where the slope is 298 MHz/V (model arithmetic, not a loop simulation). The fix belongs to the VCO (a flatter varactor, centred by VBVAR near 1.15 V) and to the model bench, which must judge bandwidth and margin from the local Kvco across the whole window.
     - Model bench over the window for every band that serves 11.90 to 12.50 GHz, not built yet, listed.
