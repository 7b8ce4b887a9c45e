* cross-coupled hbt lc vco with switched mim bank and mos varactor
.subckt vco TANKP TANKN VTUNE B0 B1 B2 B3 VCO_EN VBN VBVAR PSP PSN DRP DRN VDD33 VDD VSS

* core pair
* two emitters each, since one side carries the whole 3 mA tail at every peak
xq1 TANKP TANKN tail VSS npn13G2 Nx=2
xq2 TANKN TANKP tail VSS npn13G2 Nx=2

* tail, six units, cascoded
* six units give about 0.6 V differential peak at tt, short of hard saturation in the pair
* The cascode splits the 2.2 V below the pair into about 1.3 and 0.9 V. A single device above its
* open-base breakdown drove avalanche current back into its base, which the pass switch could not hold,
* so the tail current and the swing rose with temperature and pulled the tank down.
xq12 tail cas mid VSS npn13G2 Nx=6 $ same density as the tail
xq3 mid base emit VSS npn13G2 Nx=6
xr1 emit VSS VSS rppd w=6u l=1.7u
xr2 VDD33 cas VSS rppd w=0.5u l=25u $ 13k over 20k at 100 uA, cas at 0.6 of vdd33
xr3 cas VSS VSS rppd w=0.5u l=38.5u
xc2 cas VSS cap_cmim w=36.5u l=36.5u $ 2 pF, holds the cascode base against the tail ripple

* enable
xm1 enb VCO_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm2 enb VCO_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* pmos pass because vbn sits within a threshold of vdd
xm3 base enb VBN VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xm4 base enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* filters tail noise with the pass resistance
xc1 base VSS cap_cmim w=10u l=10u

* followers to prescaler
* the collector resistors hold each follower tail near 1.3 V vce, below its open-base breakdown
xq4 VDD33 TANKP PSP VSS npn13G2 Nx=1
xq5 VDD33 TANKN PSN VSS npn13G2 Nx=1
xq6 c6 VBN e6 VSS npn13G2 Nx=2
xr6 e6 VSS VSS rppd w=2u l=1.7u
xr8 PSP c6 VSS rppd w=2u l=6.7u $ 0.9k, 0.9 V at 1 mA
xq7 c7 VBN e7 VSS npn13G2 Nx=2
xr7 e7 VSS VSS rppd w=2u l=1.7u
xr9 PSN c7 VSS rppd w=2u l=6.7u

* followers to driver
xq8 VDD33 TANKP DRP VSS npn13G2 Nx=1
xq9 VDD33 TANKN DRN VSS npn13G2 Nx=1
xq10 c10 VBN e10 VSS npn13G2 Nx=2
xr10 e10 VSS VSS rppd w=2u l=1.7u
xr14 DRP c10 VSS rppd w=2u l=6.7u
xq11 c11 VBN e11 VSS npn13G2 Nx=2
xr11 e11 VSS VSS rppd w=2u l=1.7u
xr15 DRN c11 VSS rppd w=2u l=6.7u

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

* varactor, four segments
* each segment's coupled node sits on its own tap, 0.25 V apart, so the c-v steps spread over the window
* and the slopes add to a nearly flat sum. The outer segments are wider because half of their step lies
* outside the window, and the top one most, since the slope sagged towards 0.85 V with equal outer segments.
* coupling caps of 12.5 fF a micron of gate, bias resistors scaled to hold about 1 ns on each coupled node
* segment 0, half of vbvar
xc50 TANKP vp0 cap_cmim w=9.57u l=9.57u
xc51 TANKN vn0 cap_cmim w=9.57u l=9.57u
xr50 vp0 vb0 VSS rppd w=0.5u l=11.6u
xr51 vn0 vb0 VSS rppd w=0.5u l=11.6u
xm50 vp0 VTUNE vp0 vb0 sg13_hv_pmos w=11u l=0.5u ng=5 ad=1.65p as=1.65p pd=12.5u ps=12.5u
xm51 vn0 VTUNE vn0 vb0 sg13_hv_pmos w=11u l=0.5u ng=5 ad=1.65p as=1.65p pd=12.5u ps=12.5u

* segment 1, two thirds of vbvar
xc52 TANKP vp1 cap_cmim w=8.16u l=8.16u
xc53 TANKN vn1 cap_cmim w=8.16u l=8.16u
xr52 vp1 vb1 VSS rppd w=0.5u l=16u
xr53 vn1 vb1 VSS rppd w=0.5u l=16u
xm52 vp1 VTUNE vp1 vb1 sg13_hv_pmos w=8u l=0.5u ng=4 ad=1.2p as=1.2p pd=9.2u ps=9.2u
xm53 vn1 VTUNE vn1 vb1 sg13_hv_pmos w=8u l=0.5u ng=4 ad=1.2p as=1.2p pd=9.2u ps=9.2u

* segment 2, five sixths of vbvar
xc54 TANKP vp2 cap_cmim w=8.16u l=8.16u
xc55 TANKN vn2 cap_cmim w=8.16u l=8.16u
xr54 vp2 vb2 VSS rppd w=0.5u l=16u
xr55 vn2 vb2 VSS rppd w=0.5u l=16u
xm54 vp2 VTUNE vp2 vb2 sg13_hv_pmos w=8u l=0.5u ng=4 ad=1.2p as=1.2p pd=9.2u ps=9.2u
xm55 vn2 VTUNE vn2 vb2 sg13_hv_pmos w=8u l=0.5u ng=4 ad=1.2p as=1.2p pd=9.2u ps=9.2u

* segment 3, on vbvar
xc56 TANKP vp cap_cmim w=10.4u l=10.4u
xc57 TANKN vn cap_cmim w=10.4u l=10.4u
xr56 vp VBVAR VSS rppd w=0.5u l=9.8u
xr57 vn VBVAR VSS rppd w=0.5u l=9.8u
xm56 vp VTUNE vp VBVAR sg13_hv_pmos w=13u l=0.5u ng=6 ad=1.95p as=1.95p pd=14.8u ps=14.8u
xm57 vn VTUNE vn VBVAR sg13_hv_pmos w=13u l=0.5u ng=6 ad=1.95p as=1.95p pd=14.8u ps=14.8u

* tap string
* six 10k units, 25 uA from vbvar, and 0.25 pF on each tap
* The taps must settle within a few tens of ns after start-up or a bias step. With 2 pF on each tap the
* string settled over about 200 ns and pulled the tank by about 100 MHz meanwhile. The noise budget at tt
* gave 0.367 ps with these capacitors and the cascoded tail, against 0.365 ps before both changes.
xr60 VBVAR vb2 VSS rppd w=0.5u l=20u
xr61 vb2 vb1 VSS rppd w=0.5u l=20u
xr62 vb1 vb0 VSS rppd w=0.5u l=20u
xr63 vb0 s1 VSS rppd w=0.5u l=20u
xr64 s1 s2 VSS rppd w=0.5u l=20u
xr65 s2 VSS VSS rppd w=0.5u l=20u
xc61 vb0 VSS cap_cmim w=12.9u l=12.9u
xc62 vb1 VSS cap_cmim w=12.9u l=12.9u
xc63 vb2 VSS cap_cmim w=12.9u l=12.9u

* fixed tank cap
xc60 TANKP TANKN cap_cmim w=11.2u l=11.2u

cw1 TANKP VSS 4f $ wire
cw2 TANKN VSS 4f $ wire
cw3 tail VSS 3f $ wire
cw12 mid VSS 2f $ wire
cw13 cas VSS 1f $ wire
cw4 vp VSS 1f $ wire
cw5 vn VSS 1f $ wire
cw6 vp0 VSS 1f $ wire
cw7 vn0 VSS 1f $ wire
cw8 vp1 VSS 1f $ wire
cw9 vn1 VSS 1f $ wire
cw10 vp2 VSS 1f $ wire
cw11 vn2 VSS 1f $ wire

.ends vco
