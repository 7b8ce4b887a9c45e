# Prescaler free-running frequency at every trim code

The drawn prescaler's free-running output frequency at every PTRIM code, in GHz, from `make prescaler-codes` on commit 6074991 (`benches/prescaler_codes.py` behind the copy of the VCO's follower held at DC, the counters' clock loads on its outputs, the corner's own temperature). The extracted column is the block as drawn and extracted by signoff. The bare column is the schematic of the same commit without wire loads, which no bench of the loop takes. The e63d3ce column is the schematic before the layout, with its delay capacitors and estimated wire loads, from a development run of the ring bench on that commit. Code 0 is the fastest. The sequencer picks the code whose doubled divide-by-2 frequency lies nearest 12.2 GHz: 8, 4 and 11 on the extracted block at tt, slow and fast, against 8, 3 and 11 before the layout.

## Divide-by-2

| code | tt extracted | tt e63d3ce | tt bare | slow extracted | slow e63d3ce | slow bare | fast extracted | fast e63d3ce | fast bare |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 8.180 | 8.243 | 13.425 | 6.718 | 6.625 | 10.555 | 9.737 | 10.075 | 16.646 |
| 1 | 8.007 | 8.019 | 13.151 | 6.590 | 6.457 | 10.364 | 9.524 | 9.795 | 16.290 |
| 2 | 7.848 | 7.753 | 12.814 | 6.466 | 6.249 | 10.110 | 9.329 | 9.458 | 15.862 |
| 3 | 7.647 | 7.509 | 12.513 | 6.322 | 6.065 | 9.897 | 9.074 | 9.150 | 15.468 |
| 4 | 7.286 | 7.171 | 11.770 | 6.015 | 5.808 | 9.324 | 8.645 | 8.724 | 14.533 |
| 5 | 7.076 | 6.911 | 11.443 | 5.859 | 5.611 | 9.092 | 8.380 | 8.396 | 14.110 |
| 6 | 6.804 | 6.624 | 11.053 | 5.656 | 5.392 | 8.797 | 8.034 | 8.030 | 13.609 |
| 7 | 6.552 | 6.338 | 10.689 | 5.471 | 5.171 | 8.536 | 7.726 | 7.673 | 13.136 |
| 8 | 6.053 | 6.039 | 9.896 | 5.062 | 4.945 | 7.939 | 7.122 | 7.300 | 12.131 |
| 9 | 5.808 | 5.747 | 9.521 | 4.886 | 4.724 | 7.670 | 6.815 | 6.934 | 11.644 |
| 10 | 5.594 | 5.455 | 9.080 | 4.714 | 4.501 | 7.341 | 6.563 | 6.566 | 11.078 |
| 11 | 5.306 | 5.139 | 8.664 | 4.501 | 4.259 | 7.039 | 6.197 | 6.168 | 10.535 |
| 12 | 4.905 | 4.865 | 7.939 | 4.170 | 4.045 | 6.488 | 5.705 | 5.824 | 9.610 |
| 13 | 4.609 | 4.538 | 7.501 | 3.942 | 3.794 | 6.165 | 5.343 | 5.413 | 9.042 |
| 14 | 4.289 | 4.260 | 7.019 | 3.696 | 3.578 | 5.808 | 4.946 | 5.060 | 8.425 |
| 15 | 3.946 | 3.913 | 6.527 | 3.442 | 3.313 | 5.444 | 4.527 | 4.628 | 7.791 |

## Divide-by-3

The divide-by-3 loop of the extracted block and of the bare schematic (the run before the layout did not sweep it).

| code | tt extracted | tt bare | slow extracted | slow bare | fast extracted | fast bare |
|---|---|---|---|---|---|---|
| 0 | 5.377 | 8.760 | 4.364 | 6.788 | 6.423 | 10.900 |
| 1 | 5.191 | 8.479 | 4.225 | 6.585 | 6.191 | 10.540 |
| 2 | 5.039 | 8.147 | 4.102 | 6.334 | 6.003 | 10.114 |
| 3 | 4.818 | 7.831 | 3.938 | 6.106 | 5.727 | 9.707 |
| 4 | 4.549 | 7.358 | 3.720 | 5.767 | 5.400 | 9.085 |
| 5 | 4.330 | 7.024 | 3.554 | 5.526 | 5.133 | 8.654 |
| 6 | 4.109 | 6.669 | 3.386 | 5.268 | 4.850 | 8.191 |
| 7 | 3.856 | 6.296 | 3.196 | 4.990 | 4.535 | 7.712 |
| 8 | 3.678 | 6.002 | 3.057 | 4.787 | 4.326 | 7.332 |
| 9 | 3.443 | 5.634 | 2.877 | 4.516 | 4.042 | 6.861 |
| 10 | 3.270 | 5.295 | 2.742 | 4.268 | 3.829 | 6.420 |
| 11 | 3.005 | 4.895 | 2.539 | 3.974 | 3.502 | 5.912 |
| 12 | 2.838 | 4.639 | 2.403 | 3.783 | 3.302 | 5.579 |
| 13 | 2.592 | 4.248 | 2.210 | 3.491 | 2.999 | 5.080 |
| 14 | 2.421 | 3.955 | 2.074 | 3.272 | 2.793 | 4.709 |
| 15 | 2.167 | 3.553 | 1.876 | 2.970 | 2.486 | 4.202 |
