# VCO ISF run at half the time steps that jitter needs

The kicked transient from which the model bench takes the VCO's ISF ran at 100 steps a cycle of the 12.4 GHz tank. A figure that feeds the jitter estimate needs 200 steps a cycle. At 100 steps each 2 ps kick spanned only 2.5 steps.

The run now takes 200 steps a cycle. At tt (model bench, schematic, `signoff sim signoff/clockgen.toml model --corner tt`) the figures moved as follows.

| figure | 100 steps | 200 steps |
|---|---|---|
| `jitter_ps` | 0.367 | 0.368 |
| `jitter_vco_pair_fs` | 50.6 | 51.9 |
| `jitter_vco_bias_fs` | 6.2 | 10.5 |
| `jitter_coil_fs` | 39.9 | 40.2 |
| `vco_free_l_1mhz_dbc` | −102.5 | −102.2 |
| `vco_free_l_10mhz_dbc` | −122.5 | −122.3 |

The run took 17 CPU s at 100 steps and 30 CPU s at 200 steps.
