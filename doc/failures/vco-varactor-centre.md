# VCO varactor tunes mostly in the lower half of the window

In the first tank, an sg13_hv_nmos varactor with its gate on the coupled side at VBVAR and its source and drain on VTUNE moved band 0 by 1.05 GHz between VTUNE 0 and 0.575 V and by only 30 MHz above 0.575 V. Its threshold, raised by the source-bulk bias, puts the depletion floor inside the window. The varactor was changed to an sg13_hv_pmos with its gate on VTUNE and its source and drain on the coupled side at VBVAR. That moved the steep part to about VTUNE 0.45 V, and frequency still rises with VTUNE.

The curve is still not centred. In the final design at tt, band 8 gains 110, 94, 71 and 41 MHz over the four quarters of 0.30 to 0.85 V, so Kvco is about 600 MHz/V at VMID and near 300 MHz/V at 0.85 V. A development run of an earlier version with ideal sources and VBVAR at 1.15 V gave 89, 114, 106 and 79 MHz, which is centred, but VBVAR is 1.0 V by the port contract and the hv PMOS threshold is fixed. A channel of 1 um or 0.45 um and a smaller coupling capacitor did not change the shape. The design keeps VBVAR at 1.0 V. A span of 2 steps of 124 MHz over 0.55 V needs an average slope of 450 MHz/V, and the slope of a curved varactor at VMID is above its average, so Kvco at VMID is 530 to 613 MHz/V at tt while every band keeps a span above 2 steps.
