# ISF probe without an operating point at tt

Once the ring decks took VBN at the bias block's operating point (1.093 V at tt), the prescaler bench's divide-by-2 ISF probe at PTRIM 8 at tt found no operating point with any of its four option sets (1 TΩ or 100 GΩ shunts without the first plain Newton attempt, the plain solve, a 1 TΩ shunt): gmin and source stepping failed, with the trouble at the follower copy's HBT. The bench stopped at the ISF comparison, `isf_error_pct` went unmeasured, and signoff judged `prescaler_low` and `prescaler_high` at tt as errors, although the bench had printed 11.7 and 12.7 GHz (clean-clone CI of commit 94ba0cb).

## Fix

The KLU solver is the fifth option set, tried only where the other four fail (`benches/injection.py`). On that deck it found the operating point and ran the probe's transient to its end, as did a 10 GΩ shunt; the two gave node capacitances within 0.002% of each other and waveforms within 0.8 mV.
