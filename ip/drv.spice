.subckt drv INP INN OUTP OUTN VBN VDD33 VSS

* predriver
xqpa MN INP EP VSS npn13G2 Nx=2 $ 0.75 mA per unit when on, near peak ft
xqpb MP INN EP VSS npn13G2 Nx=2
xrpa CM MN VSS rppd w=4u l=4u $ 280 ohm, 420 mV into the output pair
xrpb CM MP VSS rppd w=4u l=4u
* the common drop lowers the output stage by 0.24 V, which holds the output tails near 1.8 V vce
* while the predriver stays out of saturation at 0.5 V input peak
xrcm VDD33 CM VSS rppd w=8u l=4.65u
xqpt EP VBN TP VSS npn13G2 Nx=3 $ 1.5 mA
xrpt TP VSS VSS rppd w=3u l=1.7u
cw1 MN VSS 15f $ wire
cw2 MP VSS 15f $ wire

* output stage
* 18 units (9 mA) leave 10% of swing for the slow corner, where the tail current drops with rppd
xqoa OUTP MN EO VSS npn13G2 Nx=6 $ smaller than the tail to cut the predriver load
xqob OUTN MP EO VSS npn13G2 Nx=6
xroa VDD33 OUTP VSS rppd w=10u l=1.65u $ 50 ohm
xrob VDD33 OUTN VSS rppd w=10u l=1.65u
xqot1 EO VBN TO1 VSS npn13G2 Nx=9
xrot1 TO1 VSS VSS rppd w=9u l=1.7u
xqot2 EO VBN TO2 VSS npn13G2 Nx=9
xrot2 TO2 VSS VSS rppd w=9u l=1.7u
cw3 OUTP VSS 20f $ wire
cw4 OUTN VSS 20f $ wire

.ends drv
