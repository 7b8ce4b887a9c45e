.subckt bias VBN IBCP VMID VBVAR VDD33 VDD VSS

* pmos current mirror
* one unit (w=4u l=1u) carries 25 uA at about 1.35 V source-gate
xmpd PG PG VDD33 VDD33 sg13_hv_pmos w=4u l=1u m=2 ad=1.4p as=1.4p pd=8.7u ps=8.7u $ two units keep the gate line pole high
xmpa A PG VDD33 VDD33 sg13_hv_pmos w=4u l=1u ad=1.4p as=1.4p pd=8.7u ps=8.7u
xmpb B PG VDD33 VDD33 sg13_hv_pmos w=4u l=1u ad=1.4p as=1.4p pd=8.7u ps=8.7u

* bandgap core
* each branch carries dvbe/r1 plus vbe/r2, which rises just enough with temperature to cancel the rppd drift
xq1 A A VSS VSS npn13G2 Nx=1
xq2 X X VSS VSS npn13G2 Nx=8 $ 54 mV of dvbe at 27 C
xr1 B X VSS rppd w=1u l=25u $ 6.5k, ptat part
xr2a A VSS VSS rppd w=1u l=170u $ 44k, r2/r1 near 6.8
xr2b B VSS VSS rppd w=1u l=170u

* error amplifier
xmtail T PG VDD33 VDD33 sg13_hv_pmos w=4u l=1u ad=1.4p as=1.4p pd=8.7u ps=8.7u
xmia OL A T VDD33 sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xmib O1 B T VDD33 sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xmla OL OL VSS VSS sg13_hv_nmos w=2u l=2u ad=0.7p as=0.7p pd=4.7u ps=4.7u
xmlb O1 OL VSS VSS sg13_hv_nmos w=2u l=2u ad=0.7p as=0.7p pd=4.7u ps=4.7u
xmn2 PG O1 VSS VSS sg13_hv_nmos w=8u l=2u ad=2.7p as=2.7p pd=16.7u ps=16.7u $ same density as xmla, no systematic offset
xcc O1 VSS cap_cmim w=20u l=20u

* start-up
* the kick lifts the amplifier output until the sense leg pulls S near VDD33
xmss S PG VDD33 VDD33 sg13_hv_pmos w=4u l=1u m=2 ad=1.4p as=1.4p pd=8.7u ps=8.7u
xrsw S VSS VSS rppd w=0.5u l=190u $ 100k, S within 0.3 V of VDD33 once running
xmk O1 S VDD33 VDD33 sg13_hv_pmos w=4u l=1u ad=1.4p as=1.4p pd=8.7u ps=8.7u

* pump reference, two units
xmcp IBCP PG VDD33 VDD33 sg13_hv_pmos w=4u l=1u m=2 ad=1.4p as=1.4p pd=8.7u ps=8.7u

* vmid string, two units
xmst ST PG VDD33 VDD33 sg13_hv_pmos w=4u l=1u m=2 ad=1.4p as=1.4p pd=8.7u ps=8.7u
xrs2 ST VMID VSS rppd w=1u l=32.8u
xrs3 VMID VSS VSS rppd w=1u l=44.47u $ 11.5k of the 20k string
xcmid VMID VSS cap_cmim w=60u l=60u $ takes the filter charge when PRESET closes

* varactor bias, two units
* two diode-connected copies of the varactor device at low density set vbvar, so the vco's taps
* follow its threshold over process and temperature. The vco's tap string takes half of the current.
xmvb VBVAR PG VDD33 VDD33 sg13_hv_pmos w=4u l=1u m=2 ad=1.4p as=1.4p pd=8.7u ps=8.7u
xmvr1 U U VBVAR VBVAR sg13_hv_pmos w=32u l=0.5u ng=8 ad=4.8p as=4.8p pd=34.4u ps=34.4u
xmvr2 VSS VSS U U sg13_hv_pmos w=32u l=0.5u ng=8 ad=4.8p as=4.8p pd=34.4u ps=34.4u
xcvar VBVAR VSS cap_cmim w=20u l=20u

* tail replica, twenty units
xmref C PG VDD33 VDD33 sg13_hv_pmos w=4u l=1u m=20 ad=1.4p as=1.4p pd=8.7u ps=8.7u $ 0.5 mA
xqr C VBN ER VSS npn13G2 Nx=1
xrer ER VSS VSS rppd w=1u l=1.7u $ same as every unit tail
xcc2 C VSS cap_cmim w=60u l=60u $ dominant pole of the replica loop

* vbn follower
* the collector resistor drops about 0.9 V to keep the follower's vce near 1.3 V, below its open-base breakdown
xrfc VDD33 FC VSS rppd w=2u l=34u
xqf FC C VBN VSS npn13G2 Nx=2
xrfe VBN VSS VSS rppd w=1u l=28u $ 150 uA, well above the tail base current
xcvbn VBN VSS cap_cmim w=80u l=80u $ holds VBN when the tails switch

* vdd decoupling
xcvdd VDD VSS cap_cmim w=20u l=20u

.ends bias
