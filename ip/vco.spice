* cross-coupled hbt lc vco with switched mim bank and mos varactor
.subckt vco TANKP TANKN VTUNE B0 B1 B2 B3 VCO_EN VBN VBVAR PSP PSN DRP DRN VDD33 VDD VSS

* core pair
* two emitters each, since one side carries the whole 2.5 mA tail at every peak
xq1 TANKP TANKN tail VSS npn13G2 Nx=2
xq2 TANKN TANKP tail VSS npn13G2 Nx=2

* tail, five units
* five units give 0.55 to 0.8 V differential peak at tt, short of hard saturation in the pair
xq3 tail base emit VSS npn13G2 Nx=5
xr1 emit VSS VSS rppd w=5u l=1.7u

* enable
xm1 enb VCO_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm2 enb VCO_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* pmos pass because vbn sits within a threshold of vdd
xm3 base enb VBN VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm4 base enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* filters tail noise with the pass resistance
xc1 base VSS cap_cmim w=10u l=10u

* followers to prescaler
xq4 VDD33 TANKP PSP VSS npn13G2 Nx=1
xq5 VDD33 TANKN PSN VSS npn13G2 Nx=1
xq6 PSP VBN e6 VSS npn13G2 Nx=2
xr6 e6 VSS VSS rppd w=2u l=1.7u
xq7 PSN VBN e7 VSS npn13G2 Nx=2
xr7 e7 VSS VSS rppd w=2u l=1.7u

* followers to driver
xq8 VDD33 TANKP DRP VSS npn13G2 Nx=1
xq9 VDD33 TANKN DRN VSS npn13G2 Nx=1
xq10 DRP VBN e10 VSS npn13G2 Nx=2
xr10 e10 VSS VSS rppd w=2u l=1.7u
xq11 DRN VBN e11 VSS npn13G2 Nx=2
xr11 e11 VSS VSS rppd w=2u l=1.7u

* band bit 0
* a set bit turns its switch off and removes the pair of caps from the tank
* the switch nodes follow the bit through 10k, so an open switch sits at vgs = -1.2 V
xc10 TANKP sp0 cap_cmim w=3.2u l=3.2u
xc11 TANKN sn0 cap_cmim w=3.2u l=3.2u
* q about 16 when on, and a fifth of the capacitance left when off
xm10 sp0 g0 sn0 VSS sg13_lv_nmos w=6.2u l=0.13u ng=2 ad=0.93p as=0.93p pd=6.8u ps=6.8u
xr12 sp0 B0 VSS rppd w=0.5u l=20u
xr13 sn0 B0 VSS rppd w=0.5u l=20u
xm11 g0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm12 g0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* band bit 1
xc20 TANKP sp1 cap_cmim w=4.55u l=4.55u
xc21 TANKN sn1 cap_cmim w=4.55u l=4.55u
xm20 sp1 g1 sn1 VSS sg13_lv_nmos w=12.4u l=0.13u ng=4 ad=1.86p as=1.86p pd=13.6u ps=13.6u
xr22 sp1 B1 VSS rppd w=0.5u l=20u
xr23 sn1 B1 VSS rppd w=0.5u l=20u
xm21 g1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm22 g1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* band bit 2
xc30 TANKP sp2 cap_cmim w=6.43u l=6.43u
xc31 TANKN sn2 cap_cmim w=6.43u l=6.43u
xm30 sp2 g2 sn2 VSS sg13_lv_nmos w=24.8u l=0.13u ng=8 ad=3.72p as=3.72p pd=27.2u ps=27.2u
xr32 sp2 B2 VSS rppd w=0.5u l=20u
xr33 sn2 B2 VSS rppd w=0.5u l=20u
xm31 g2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm32 g2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* band bit 3
xc40 TANKP sp3 cap_cmim w=9.09u l=9.09u
xc41 TANKN sn3 cap_cmim w=9.09u l=9.09u
xm40 sp3 g3 sn3 VSS sg13_lv_nmos w=49.6u l=0.13u ng=16 ad=7.44p as=7.44p pd=54.4u ps=54.4u
xr42 sp3 B3 VSS rppd w=0.5u l=20u
xr43 sn3 B3 VSS rppd w=0.5u l=20u
xm41 g3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm42 g3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* varactor
* gate on vtune, source and drain on the coupled side, so capacitance falls as vtune rises
* 400 fF coupling, about four times the varactor at its largest
xc50 TANKP vp cap_cmim w=16.3u l=16.3u
xc51 TANKN vn cap_cmim w=16.3u l=16.3u
* 2k settles the coupled node within a nanosecond of a swing change
xr50 vp VBVAR VSS rppd w=0.5u l=4u
xr51 vn VBVAR VSS rppd w=0.5u l=4u
* the well sits on vbvar, so its junction to the substrate loads a quiet bias line and not the tank
xm50 vp VTUNE vp VBVAR sg13_hv_pmos w=32u l=0.5u ng=16 ad=4.8p as=4.8p pd=36.8u ps=36.8u
xm51 vn VTUNE vn VBVAR sg13_hv_pmos w=32u l=0.5u ng=16 ad=4.8p as=4.8p pd=36.8u ps=36.8u

* fixed tank cap
xc60 TANKP TANKN cap_cmim w=11.5u l=11.5u

cw1 TANKP VSS 4f $ wire
cw2 TANKN VSS 4f $ wire
cw3 tail VSS 3f $ wire
cw4 vp VSS 2f $ wire
cw5 vn VSS 2f $ wire

.ends vco
