.subckt cp UP UPB DN DNB I0 I1 I2 I3 PRESET VMID IBCP OUT VDD33 VDD VSS
* reference from IBCP
xra IBCP vcn VSS rppd w=1e-6 l=13.5e-6 $ with xrb, lifts the n1c gate above n0
xrb vcn vbr VSS rppd w=1e-6 l=16e-6 $ 4.4 kohm
xn0 vbr vbr VSS VSS sg13_lv_nmos w=8u l=2u ad=2.32p as=2.32p pd=16.58u ps=16.58u m=15
xn1 n1d vbr VSS VSS sg13_lv_nmos w=8u l=2u ad=2.32p as=2.32p pd=16.58u ps=16.58u m=15
xn1c vcp IBCP n1d VSS sg13_lv_nmos w=8u l=2u ad=2.32p as=2.32p pd=16.58u ps=16.58u m=15 $ holds n1 at the drain voltage of n0
xpd pdc vbp VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=15 $ 3.3 uA a finger, the density of the up sources, l=0.6u to halve the length mismatch
xpdc vbp vcp pdc VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=15 $ holds the reference at the drain voltage of the up sources
xrp vbp vcp VSS rppd w=1e-6 l=16e-6 $ as xrb

* code and preset inverters
xni0 i0b I0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpi0 i0b I0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xni1 i1b I1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpi1 i1b I1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xni2 i2b I2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpi2 i2b I2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xni3 i3b I3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpi3 i3b I3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnpr presetb PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xppr presetb PRESET VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* code switches on the source gates
xng0 gn0 I0 vbn VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnz0 gn0 i0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xnpg0 gp0 I0 vbp VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xppg0 gp0 i0b vbp VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpz0 gp0 I0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xng1 gn1 I1 vbn VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnz1 gn1 i1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xnpg1 gp1 I1 vbp VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xppg1 gp1 i1b vbp VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpz1 gp1 I1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xng2 gn2 I2 vbn VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnz2 gn2 i2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xnpg2 gp2 I2 vbp VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xppg2 gp2 i2b vbp VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpz2 gp2 I2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xng3 gn3 I3 vbn VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnz3 gn3 i3b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xnpg3 gp3 I3 vbp VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xppg3 gp3 i3b vbp VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpz3 gp3 I3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* steering commands
* Each OUT command is held for the two-inverter delay of a0d or c0d after its pulse, and the dump
* command is its complement one inverter later. The last stage of each command swings between a
* supply and a steering level, not rail to rail, so the switch pairs stay in saturation.
xna0a a0 UP a0_0 VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xna0b a0_0 presetb VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xpa0a a0 UP VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xpa0b a0 presetb VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xna1 a1 a0 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpa1 a1 a0 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xna2 a0d a1 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpa2 a0d a1 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xnaxa ax a0 ax_0 VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xnaxb ax_0 a0d VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xpaxa ax a0 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xpaxb ax a0d VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xnax sa ax vlp VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xpax sa ax VDD VDD sg13_lv_pmos w=16u l=0.13u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xnby by ax VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xpby by ax VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xnbz sb by vlp VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xpbz sb by VDD VDD sg13_lv_pmos w=16u l=0.13u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xnc0a c0 DNB VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xnc0b c0 PRESET VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpc0a c0 DNB c0_s VDD sg13_lv_pmos w=10.5u l=0.13u ad=3.045p as=3.045p pd=21.58u ps=21.58u $ sets the down command's delay equal to the up command's at tt, about 8 ps of static error a micrometre
xpc0b c0_s PRESET VDD VDD sg13_lv_pmos w=10.5u l=0.13u ad=3.045p as=3.045p pd=21.58u ps=21.58u
xnc1 c1 c0 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpc1 c1 c0 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xnc2 c0d c1 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpc2 c0d c1 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xncxa cx c0 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xncxb cx c0d VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpcxa cx c0 cx_s VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xpcxb cx_s c0d VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xncx sc cx VSS VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xpcx sc cx vhn vhn sg13_lv_pmos w=16u l=0.13u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xndy dy cx VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpdy dy cx VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xndz sd dy VSS VSS sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
xpdz sd dy vhn vhn sg13_lv_pmos w=16u l=0.13u ad=4.64p as=4.64p pd=32.58u ps=32.58u

* down steering level
* vhn sits one switch gate-source voltage above the drop across xhnr, and the down sources get that
* drop as their headroom. With 0.16 V across each rail resistor the static error moved by 11 ps
* across the window at tt and by 30 ps at slow.
xhns vhn vbp VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=120 $ 400 uA
xhnd vhn vhn hns VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u m=10 $ the current density of the down switches
xhnr hns VSS VSS rppd w=4e-6 l=8.2e-6 $ about 0.23 V
xchn vhn VSS cap_cmim w=40e-6 l=40e-6

* up steering level
* The sink copies n0, not the down sources. Fed from vbn it held the replica loop off after a start at
* ss and -40 C: with vbn low, vlp sat near 0.7 V and cut off the replica's up switch, so rep stayed
* below OUT and the amplifier kept vbn low.
xhpr VDD hps VSS rppd w=4e-6 l=10e-6 $ about 0.28 V
xhpd vlp vlp hps VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=8 $ the current density of the up switches
xhps vlp vbr VSS VSS sg13_lv_nmos w=8u l=2u ad=2.32p as=2.32p pd=16.58u ps=16.58u m=132 $ 440 uA, what the down-source density gave at tt, for the same vlp and static error
xchp vlp VSS cap_cmim w=40e-6 l=40e-6

* preset switch
xnmid OUT PRESET VMID VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpmid OUT presetb VMID VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* up path
* Each switch pair is the cascode of its sources. With both gates driven from the steering level the
* shared source node stays put when the current changes over, so no charge is carried between OUT
* and the dump node. Rail-to-rail gates put the pair in triode at one end of the window, where its
* source node followed OUT and halved the pump's gain.
xpsb pc vbp VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=48 $ puts the codes that serve at every corner near the middle of 0 to 15
xps0 pc gp0 VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=4 $ 4 fingers a code, about 5% of the current at the codes in use
xps1 pc gp1 VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=8
xps2 pc gp2 VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=16
xps3 pc gp3 VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=32
xpwa OUT sa pc VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=8
xpwb dmp sb pc VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=8

* down path
xnwa OUT sc nc VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u m=11
xnwb dmp sd nc VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u m=11
xnsb nc vbn VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=48
xns0 nc gn0 VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=4
xns1 nc gn1 VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=8
xns2 nc gn2 VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=16
xns3 nc gn3 VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=32

* replica up path
xrpsb rpc vbp VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=48
xrps0 rpc gp0 VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=4
xrps1 rpc gp1 VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=8
xrps2 rpc gp2 VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=16
xrps3 rpc gp3 VDD VDD sg13_lv_pmos w=6u l=0.6u ad=1.74p as=1.74p pd=12.58u ps=12.58u m=32
xrpw rep vlp rpc VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=8

* replica down path
xrnw rep vhn rnc VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u m=11
xrnsb rnc vbn VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=48
xrns0 rnc gn0 VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=4
xrns1 rnc gn1 VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=8
xrns2 rnc gn2 VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=16
xrns3 rnc gn3 VSS VSS sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u m=32

* replica amplifier on 3.3 V
xnt t1 vbr VSS VSS sg13_lv_nmos w=8u l=2u ad=2.32p as=2.32p pd=16.58u ps=16.58u m=3
xht t2 VDD t1 VSS sg13_hv_nmos w=2u l=0.45u ad=0.8p as=0.8p pd=4.8u ps=4.8u $ keeps the lv mirror drain below VDD
xhd t2 t2 VDD33 VDD33 sg13_hv_pmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
xhtl tail t2 VDD33 VDD33 sg13_hv_pmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u m=4
xhi1 ya rep tail VDD33 sg13_hv_pmos w=8u l=1u ad=3.2p as=3.2p pd=16.8u ps=16.8u
xhi2 vbn OUT tail VDD33 sg13_hv_pmos w=8u l=1u ad=3.2p as=3.2p pd=16.8u ps=16.8u
xhl1 ya ya VSS VSS sg13_lv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ lv load, so that both drains sit near the output level
xhl2 vbn ya VSS VSS sg13_lv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xcc rep vbn cap_cmim w=26e-6 l=26e-6
xcr rep VSS cap_cmim w=18e-6 l=18e-6
xclamp VSS vbr vbn vbn sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ holds vbn below about 1.1 V

* dump buffer on 3.3 V
xhtd taild t2 VDD33 VDD33 sg13_hv_pmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u m=8
xhj1 yd OUT taild VDD33 sg13_hv_pmos w=16u l=1u ad=6.4p as=6.4p pd=32.8u ps=32.8u
xhj2 dmp dmp taild VDD33 sg13_hv_pmos w=16u l=1u ad=6.4p as=6.4p pd=32.8u ps=32.8u
xhm1 yd yd VSS VSS sg13_lv_nmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xhm2 dmp yd VSS VSS sg13_lv_nmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xcd dmp VSS cap_cmim w=32e-6 l=32e-6
xclampd VSS vcn dmp dmp sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ holds the dump node inside the 1.2 V domain

cw1 OUT VSS 20f $ wire
cw2 rep VSS 10f $ wire
cw3 dmp VSS 10f $ wire
cw4 vbn VSS 20f $ wire
cw5 vbp VSS 20f $ wire
cw6 vhn VSS 20f $ wire
cw7 vlp VSS 20f $ wire
.ends cp
