.subckt refbuf IN OUT VDD VSS
* input coupling and self-bias
xc1 IN a cap_cmim w=20e-6 l=20e-6 $ 0.6 pF, corner near 13 MHz with the bias resistor
xr1 b a VSS rppd w=0.5e-6 l=38e-6 $ about 20 kohm, sets the input to the trip point

* gain stage
xn1 b a VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1 b a VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* sharpening chain
xn2 c b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp2 c b VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xn3 d c VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xp3 d c VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn4 OUT d VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xp4 OUT d VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u

cw1 a VSS 2f $ wire
cw2 OUT VSS 6f $ wire
.ends refbuf
