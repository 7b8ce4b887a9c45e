* 0.35 mA tail with 860 ohm loads, 300 mV of swing
.subckt scount_latch DP DN CP CN QP QN VBN VDD33 VSS
xrp VDD33 QP VSS rppd w=1u l=3.07u
xrn VDD33 QN VSS rppd w=1u l=3.07u
xq1 QN DP track VSS npn13G2
xq2 QP DN track VSS npn13G2
xq3 QN QP hold VSS npn13G2
xq4 QP QN hold VSS npn13G2
xq5 track CP tail VSS npn13G2
xq6 hold CN tail VSS npn13G2
xq7 tail VBN base VSS npn13G2
xre base VSS VSS rppd w=1u l=2.62u
cwp QP VSS 2f $ wire
cwn QN VSS 2f $ wire
.ends

.subckt scount CKP CKN FRP FRN S MCP MCN VBN VDD33 VDD VSS

* swallow level shifter
* each branch is a 2 k load over 20 k to a switch, so the drop is a resistor ratio (300 mV)
xinv_n sb S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv_p sb S VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlp VDD33 sp VSS rppd w=1u l=7.5u
xsp sp dp VSS rppd w=1u l=77.6u
xmp dp sb VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xln VDD33 sn VSS rppd w=1u l=7.5u
xsn sn dn VSS rppd w=1u l=77.6u
xmn dn S VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* frame pulse gated by the swallow bit
xrp VDD33 gp VSS rppd w=1u l=3.07u
xrn VDD33 gn VSS rppd w=1u l=3.07u
xq1 gn sp upper VSS npn13G2
xq2 gp sn upper VSS npn13G2
xq3 upper FRP tail VSS npn13G2
xq4 gp FRN tail VSS npn13G2
xq5 tail VBN base VSS npn13G2
xre base VSS VSS rppd w=1u l=2.62u
cwgp gp VSS 2f $ wire
cwgn gn VSS 2f $ wire

* retiming on the prescaler edge
xm gp gn CKN CKP mp mn VBN VDD33 VSS scount_latch
xs mp mn CKP CKN op on VBN VDD33 VSS scount_latch

* output followers
xfp VDD33 op MCP VSS npn13G2
xfn VDD33 on MCN VSS npn13G2
xtp MCP VBN bp VSS npn13G2
xtn MCN VBN bn VSS npn13G2
xrtp bp VSS VSS rppd w=1u l=3.63u
xrtn bn VSS VSS rppd w=1u l=3.63u

.ends
