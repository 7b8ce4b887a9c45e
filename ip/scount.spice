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

* select cut to half an output cycle
* MC rises after a rising output edge and falls after the next falling one, so exactly one ring edge
* takes the path through e and f. A select held for a whole cycle sent two edges round it, and the
* ring then had to drop half an input period again, which it did or not from one frequency to the next.
xh op on CKN CKP hp hn VBN VDD33 VSS scount_latch
xhfp VDD33 hp yp VSS npn13G2
xhfn VDD33 hn yn VSS npn13G2
xhtp yp VBN hbp VSS npn13G2
xhtn yn VBN hbn VSS npn13G2
xhrp hbp VSS VSS rppd w=1u l=3.63u
xhrn hbn VSS VSS rppd w=1u l=3.63u
cwyp yp VSS 2f $ wire
cwyn yn VSS 2f $ wire
xrcp VDD33 cp VSS rppd w=1u l=3.07u $ 860 ohm at 0.35 mA, as the latches
xrcn VDD33 cn VSS rppd w=1u l=3.07u
xqc1 cn op cupper VSS npn13G2
xqc2 cp on cupper VSS npn13G2
xqc3 cupper yn ctail VSS npn13G2
xqc4 cp yp ctail VSS npn13G2
xqc5 ctail VBN cbase VSS npn13G2
xrce cbase VSS VSS rppd w=1u l=2.62u
cwcp cp VSS 2f $ wire
cwcn cn VSS 2f $ wire

* output followers
xfp VDD33 cp MCP VSS npn13G2
xfn VDD33 cn MCN VSS npn13G2
xtp MCP VBN bp VSS npn13G2
xtn MCN VBN bn VSS npn13G2
xrtp bp VSS VSS rppd w=1u l=3.63u
xrtn bn VSS VSS rppd w=1u l=3.63u

.ends
