# Prescaler free-running frequency at every trim code

The drawn prescaler's free-running output frequency at every PTRIM code, in GHz, from `make prescaler-codes` on commit 281de7b (`benches/prescaler_codes.py` behind the copy of the VCO's follower held at DC, the counters' clock loads on its outputs, VBN at the bias block's operating point, the corner's own temperature). The extracted column is the block as drawn and extracted by signoff. The bare column is the schematic of the same commit without wire loads, which no bench of the loop takes. The e63d3ce column is the schematic before the layout, with its delay capacitors and estimated wire loads and VBN set for 0.5 mA in a unit tail, from a development run of the ring bench on that commit. Code 0 is the fastest. The sequencer picks the code whose doubled divide-by-2 frequency lies nearest 12.2 GHz: 8, 3 and 11 on the extracted block at tt, slow and fast.

Each load switch stands just above its own segment's top, so the ratio of the two loops' frequencies holds within 1.51 to 1.72 over the codes at every corner, where it climbed to 1.82 at code 15 when the switches stood in a row above the supply rail (`doc/failures/prescaler-switch-node-wire.md`). The steps are about 2 to 3% a code at the fast end and 6 to 8% at the slow end, largest where a binary segment turns off (codes 3 to 4, 7 to 8 and 11 to 12), because the load conductance steps evenly and the frequency follows it.

## Divide-by-2

| code | tt extracted | tt e63d3ce | tt bare | slow extracted | slow e63d3ce | slow bare | fast extracted | fast e63d3ce | fast bare |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 8.111 | 8.243 | 13.426 | 6.639 | 6.625 | 10.534 | 9.685 | 10.075 | 16.689 |
| 1 | 7.923 | 8.019 | 13.152 | 6.503 | 6.457 | 10.341 | 9.456 | 9.795 | 16.332 |
| 2 | 7.686 | 7.753 | 12.815 | 6.318 | 6.249 | 10.088 | 9.162 | 9.458 | 15.906 |
| 3 | 7.478 | 7.509 | 12.514 | 6.169 | 6.065 | 9.873 | 8.900 | 9.150 | 15.514 |
| 4 | 7.035 | 7.171 | 11.771 | 5.804 | 5.808 | 9.302 | 8.353 | 8.724 | 14.576 |
| 5 | 6.816 | 6.911 | 11.444 | 5.640 | 5.611 | 9.068 | 8.078 | 8.396 | 14.154 |
| 6 | 6.549 | 6.624 | 11.054 | 5.437 | 5.392 | 8.772 | 7.754 | 8.030 | 13.652 |
| 7 | 6.314 | 6.338 | 10.691 | 5.254 | 5.171 | 8.511 | 7.446 | 7.673 | 13.182 |
| 8 | 5.901 | 6.039 | 9.897 | 4.937 | 4.945 | 7.918 | 6.954 | 7.300 | 12.169 |
| 9 | 5.659 | 5.747 | 9.522 | 4.751 | 4.724 | 7.647 | 6.657 | 6.934 | 11.684 |
| 10 | 5.383 | 5.455 | 9.081 | 4.534 | 4.501 | 7.318 | 6.318 | 6.566 | 11.119 |
| 11 | 5.118 | 5.139 | 8.665 | 4.330 | 4.259 | 7.015 | 5.987 | 6.168 | 10.575 |
| 12 | 4.758 | 4.865 | 7.939 | 4.038 | 4.045 | 6.468 | 5.554 | 5.824 | 9.642 |
| 13 | 4.480 | 4.538 | 7.502 | 3.824 | 3.794 | 6.144 | 5.209 | 5.413 | 9.075 |
| 14 | 4.202 | 4.260 | 7.020 | 3.604 | 3.578 | 5.788 | 4.874 | 5.060 | 8.457 |
| 15 | 3.896 | 3.913 | 6.528 | 3.373 | 3.313 | 5.423 | 4.496 | 4.628 | 7.825 |

## Divide-by-3

The divide-by-3 loop of the extracted block and of the bare schematic (the run before the layout did not sweep it).

| code | tt extracted | tt bare | slow extracted | slow bare | fast extracted | fast bare |
|---|---|---|---|---|---|---|
| 0 | 5.353 | 8.761 | 4.337 | 6.773 | 6.413 | 10.942 |
| 1 | 5.150 | 8.480 | 4.185 | 6.570 | 6.161 | 10.582 |
| 2 | 4.944 | 8.147 | 4.023 | 6.319 | 5.902 | 10.156 |
| 3 | 4.719 | 7.831 | 3.855 | 6.089 | 5.624 | 9.751 |
| 4 | 4.500 | 7.359 | 3.678 | 5.753 | 5.353 | 9.124 |
| 5 | 4.273 | 7.024 | 3.506 | 5.510 | 5.075 | 8.696 |
| 6 | 4.064 | 6.670 | 3.348 | 5.253 | 4.815 | 8.232 |
| 7 | 3.823 | 6.296 | 3.162 | 4.974 | 4.512 | 7.754 |
| 8 | 3.737 | 6.003 | 3.098 | 4.774 | 4.416 | 7.364 |
| 9 | 3.498 | 5.634 | 2.913 | 4.504 | 4.125 | 6.894 |
| 10 | 3.307 | 5.296 | 2.765 | 4.255 | 3.890 | 6.451 |
| 11 | 3.055 | 4.896 | 2.570 | 3.960 | 3.580 | 5.942 |
| 12 | 2.948 | 4.640 | 2.482 | 3.772 | 3.452 | 5.604 |
| 13 | 2.704 | 4.249 | 2.290 | 3.479 | 3.152 | 5.106 |
| 14 | 2.540 | 3.956 | 2.161 | 3.261 | 2.953 | 4.731 |
| 15 | 2.291 | 3.554 | 1.967 | 2.960 | 2.650 | 4.224 |
