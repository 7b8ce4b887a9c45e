# Phase margin short at slow

The model bench at slow (signoff sim, schematic blocks) gave `pm_deg` 54.75° against the specification's 55°, at band 11 and VTUNE 0.30 V, where that band's local Kvco is highest (613 MHz/V) and the ICP table's code 4 drives about 300 µA. The same bench gave 56.11° at tt and 55.94° at fast, and the crossover stays within 6.97 to 8.88 MHz at slow.

Every band and VTUNE sits between 54.7° and 56.9° at all three corners, about 4° below the 59° to 62° that `tools/filter_design.py` gives for the drawn values. The filter in the bench is simulated from the devices of `ip/lf.spice` with the pump's output and the VCO's VTUNE input on it, so it carries the pump's output capacitance on VCP, which the design left out, and the resistors' own capacitance.

Three changes were tried as arithmetic on the block runs of that slow run, not as bench runs:

| change | pm_deg | bw_low_mhz to bw_high_mhz |
|---|---|---|
| ICP code from the band's largest local Kvco instead of the slope at VMID | 54.75 | 6.95 to 8.88 |
| ICP code rounded down instead of to the nearest | 55.42 | 6.38 to 8.45 |
| C2 less 40 fF, taken through a fit of the simulated transimpedance | 55.76 | 6.99 to 8.93 |

The fix belongs to the filter and the ICP table: C2 must come down by the pump's output capacitance, as the note on the filter's section interaction foresaw, or the table must round its codes down. Rounding down alone leaves the lowest crossover 0.38 MHz above its limit.
