.subckt cml2cmos INP INN OUT VBN VDD33 VDD VSS

* preamplifier, 1.1 V swing at 1 mA
xrp VDD33 op VSS rppd w=1u l=4.02u
xrn VDD33 on VSS rppd w=1u l=4.02u
xq1 on INP tail VSS npn13G2
xq2 op INN tail VSS npn13G2
xq3 tail VBN base VSS npn13G2 Nx=2 $ two units, the loads also drive the collector substrate capacitance
xre base VSS VSS rppd w=1u l=0.71u
cwp op VSS 2f $ wire
cwn on VSS 2f $ wire

* ac coupling into an inverter biased at its own threshold
* the coupling removes the 2.5 V common mode, and a shorted replica inverter sets the bias through 20 k
xc op a cap_cmim w=10u l=10u $ about 150 fF, roughly ten times the inverter input
xr vt a VSS rppd w=0.5u l=39u
xt1n vt vt VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xt1p vt vt VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ replica at a sixth of the first inverter
xi1n b a VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xi1p b a VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* output driver
xi2n OUT b VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xi2p OUT b VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
cwa a VSS 1f $ wire
cwb b VSS 2f $ wire

.ends
