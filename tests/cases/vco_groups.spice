* a reduced vco for the noise groups
.subckt vco TANKP TANKN VTUNE B0 B1 B2 B3 VCO_EN VBN VBVAR PSP PSN DRP DRN VDD33 VDD VSS
xq1 TANKP TANKN tail VSS npn13G2 Nx=2
xq2 TANKN TANKP tail VSS npn13G2 Nx=2
xq3 tail base emit VSS npn13G2 Nx=5
xr1 emit VSS VSS rppd w=5u l=1.7u
xm3 base enb VBN VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xc1 base VSS cap_cmim w=10u l=10u
xq4 VDD33 TANKP PSP VSS npn13G2 Nx=1
xc50 TANKP vp cap_cmim w=16.3u l=16.3u
xr50 vp VBVAR VSS rppd w=0.5u l=4u
xr51 vn VBVAR VSS rppd w=0.5u l=4u
xm50 vp VTUNE vp VBVAR sg13_hv_pmos w=32u l=0.5u ng=16 ad=4.8p as=4.8p pd=36.8u ps=36.8u
cw3 tail VSS 3f $ wire
.ends vco
