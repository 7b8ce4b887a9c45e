# Prescaler short of its range at the slow corner with the VCO's own swing

The prescaler bench drove its copy of the VCO follower from a sine of 0.4 V a side behind 50 Ω, and the copy lacked the 0.9 kΩ collector resistor that each follower tail of the VCO now carries. The loaded tank of the VCO bench's deck gives less than that. In the band that serves 12.2 GHz at VMID it gives 0.304 V a side at tt (band 9), 0.263 V at slow (band 12, 125 °C) and 0.338 V at fast (band 5, −40 °C), and over −40 to 125 °C the slow corner stays between 0.263 and 0.281 V. With 0.4 V the bench met every row at every corner, so it drove the prescaler about a third harder than the circuit that it stands for, and half as hard again at slow.

The bench now copies the VCO's prescaler follower exactly and drives it with the corner's own swing. At tt the prescaler's differential input peak is then 0.527 V at 12.2 GHz, against 0.528 V at the prescaler input in the VCO's own deck. The tt and fast corners still lock every case over 11.7 to 12.7 GHz. The slow corner does not:

| Case at slow, 0.263 V a side | Locked | Not locked |
|---|---|---|
| swallow pattern, PTRIM 1 (picked at 125 °C) | 11.9 to 12.7 GHz | 11.7 and 11.8 GHz |
| static divide-by-3, PTRIM 3 (picked at −40 °C, held) | 11.1 to 12.2 GHz | 12.7 GHz and above |

So prescaler_low reads 11.9 GHz (at most 11.7) and prescaler_high 12.2 GHz (at least 12.7). The swallow run at 11.7 GHz locks from 0.30 V a side (not at 0.29 V), with 18.6 ps of select margin at 0.30 V. The held divide-by-3 run at 12.7 GHz locks only at 0.40 V (not at 0.39 V), which is the case of the note "Divide-by-3 lost with PTRIM held from −40 °C at the slow corner", covered up by the old drive. Neither passes at 0.281 V, the most that the VCO gives at the slow corner over temperature. The figures come from the prescaler bench on the schematic at the slow corner, and the drive sweep repeated the bench's own swallow and static runs with only the swing changed.

No fix has been made. The bench keeps the VCO's swing, and the prescaler is unchanged because the loop's lock edges depend on it. A fix needs more swing from the VCO at the slow corner, more injection into the ring for the swallow pattern at the low end, or a trim that follows the die temperature for the held code. The swing figures must be measured again whenever the VCO or its loads change.

## Fix

The bench now measures the swing in the VCO's own deck at the corner and at −40 and 125 °C (`benches/tank_swing.py`), the ring's tails take a current of the prescaler's own that cancels its drift over temperature, and the divide-by-2 injection is in phase with the input. At slow the swallow pattern then locks at every 0.1 GHz from 11.7 to 12.7 GHz at 0.264 V a side and at 0.8 of it, and divide-by-3 with the code held from either end of the range locks over the whole grid (notes "Prescaler ring drift over temperature" and "Swallow pattern and held divide-by-3 lost with 0.8 of the VCO's swing"). prescaler_low and prescaler_high read 11.7 and 12.7 GHz at every corner in the clean-clone CI run given in the README.
