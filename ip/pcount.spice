* defaults are 0.35 mA tails with 860 ohm loads, 300 mV of swing
.subckt pcount_latch DP DN CP CN QP QN VBN VDD33 VSS load=3.07u emitter=2.62u
xrp VDD33 QP VSS rppd w=1u l={load}
xrn VDD33 QN VSS rppd w=1u l={load}
xq1 QN DP track VSS npn13G2
xq2 QP DN track VSS npn13G2
xq3 QN QP hold VSS npn13G2
xq4 QP QN hold VSS npn13G2
xq5 track CP tail VSS npn13G2
xq6 hold CN tail VSS npn13G2
xq7 tail VBN base VSS npn13G2
xre base VSS VSS rppd w=1u l={emitter}
cwp QP VSS 2f $ wire
cwn QN VSS 2f $ wire
.ends

* QP is high when XP and YP are both high
.subckt pcount_and XP XN YP YN QP QN VBN VDD33 VSS load=3.07u emitter=2.62u
xrp VDD33 QP VSS rppd w=1u l={load}
xrn VDD33 QN VSS rppd w=1u l={load}
xq1 QN XP upper VSS npn13G2
xq2 QP XN upper VSS npn13G2
xq3 upper YP tail VSS npn13G2
xq4 QP YN tail VSS npn13G2
xq5 tail VBN base VSS npn13G2
xre base VSS VSS rppd w=1u l={emitter}
cwp QP VSS 2f $ wire
cwn QN VSS 2f $ wire
.ends

.subckt pcount_buffer DP DN QP QN VBN VDD33 VSS load=3.07u emitter=2.62u
xrp VDD33 QP VSS rppd w=1u l={load}
xrn VDD33 QN VSS rppd w=1u l={load}
xq1 QN DP tail VSS npn13G2
xq2 QP DN tail VSS npn13G2
xq3 tail VBN base VSS npn13G2
xre base VSS VSS rppd w=1u l={emitter}
cwp QP VSS 2f $ wire
cwn QN VSS 2f $ wire
.ends

.subckt pcount_follower DP DN QP QN VBN VDD33 VSS emitter=3.63u
xq1 VDD33 DP QP VSS npn13G2
xq2 VDD33 DN QN VSS npn13G2
xq3 QP VBN basep VSS npn13G2
xq4 QN VBN basen VSS npn13G2
xrp basep VSS VSS rppd w=1u l={emitter}
xrn basen VSS VSS rppd w=1u l={emitter}
.ends

.subckt pcount CKP CKN FBP FBN FRP FRN VBN VDD33 VSS

* clock buffer
* the buffer keeps the eight full-rate clock pairs off the prescaler output
xckb CKP CKN ckbp ckbn VBN VDD33 VSS pcount_buffer
xckf ckbp ckbn clkp clkn VBN VDD33 VSS pcount_follower emitter=2.62u
cwclkp clkp VSS 10f $ wire
cwclkn clkn VSS 10f $ wire

* divide by 3 at full rate
* d3 = nor(qa, qb) steps qb qa through 00, 01, 10
xa1 d3p d3n clkn clkp a1p a1n VBN VDD33 VSS pcount_latch
xa2 a1p a1n clkp clkn qap qan VBN VDD33 VSS pcount_latch
xb1 qap qan clkn clkp b1p b1n VBN VDD33 VSS pcount_latch
xb2 b1p b1n clkp clkn qbp qbn VBN VDD33 VSS pcount_latch
xbf qbp qbn c3p c3n VBN VDD33 VSS pcount_follower emitter=5.07u
xg3 qan qap c3n c3p d3p d3n VBN VDD33 VSS pcount_and
cwc3p c3p VSS 5f $ wire
cwc3n c3n VSS 5f $ wire

* divide by 5 at a third of the rate, 0.2 mA tails
* d5 = nand(q1, q2) steps q0 q1 q2 through 100, 110, 111, 011, 001, so q0 is high for 9 of 15 cycles
xf01 d5p d5n c3n c3p m0p m0n VBN VDD33 VSS pcount_latch load=5.58u emitter=5.07u
xf02 m0p m0n c3p c3n q0p q0n VBN VDD33 VSS pcount_latch load=5.58u emitter=5.07u
xf11 q0p q0n c3n c3p m1p m1n VBN VDD33 VSS pcount_latch load=5.58u emitter=5.07u
xf12 m1p m1n c3p c3n q1p q1n VBN VDD33 VSS pcount_latch load=5.58u emitter=5.07u
xf21 q1p q1n c3n c3p m2p m2n VBN VDD33 VSS pcount_latch load=5.58u emitter=5.07u
xf22 m2p m2n c3p c3n q2p q2n VBN VDD33 VSS pcount_latch load=5.58u emitter=5.07u
xq2f q2p q2n s2p s2n VBN VDD33 VSS pcount_follower emitter=8u $ 0.12 mA at a third of the rate
xg5 q1p q1n s2p s2n d5n d5p VBN VDD33 VSS pcount_and load=5.58u emitter=5.07u

* feedback clock, retimed at full rate
xfb1 q0p q0n clkn clkp fbmp fbmn VBN VDD33 VSS pcount_latch
xfb2 fbmp fbmn clkp clkn fbsp fbsn VBN VDD33 VSS pcount_latch
xfbf fbsp fbsn FBP FBN VBN VDD33 VSS pcount_follower

* frame pulse, the full-rate cycle in which q0 is high and FB is still low
xgf q0p q0n FBN FBP frdp frdn VBN VDD33 VSS pcount_and
xfr1 frdp frdn clkn clkp frmp frmn VBN VDD33 VSS pcount_latch
xfr2 frmp frmn clkp clkn frsp frsn VBN VDD33 VSS pcount_latch
xfrf frsp frsn FRP FRN VBN VDD33 VSS pcount_follower emitter=7u $ 0.15 mA, drives one scount pair

.ends
