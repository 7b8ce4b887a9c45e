* injection-locked cml divide-by-2 and divide-by-3 prescaler

* load resistor with three switched segments in parallel
* a segment is on while its trim bit is low, so code 0 gives the lowest load and the fastest ring
* keep the switches narrow: an off switch hangs its drain capacitance on the ring node through the segment,
* and wider ones moved the ratio of the two loop frequencies with the code
.subckt prescaler_load OUT G0 G1 G2 VDD33 VSS
xr OUT VDD33 VSS rppd w=1u l=5.06u $ 1.37 k alone at code 7
xm0 s0 G0 VDD33 VDD33 sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=5u ps=5u $ about 2.9 k on, a quarter of its segment
xr0 OUT s0 VSS rppd w=0.5u l=16.2u $ segments in 1:2:4 conductance
xm1 s1 G1 VDD33 VDD33 sg13_hv_pmos w=4u l=0.45u ng=2 ad=1.2p as=1.2p pd=8u ps=8u
xr1 OUT s1 VSS rppd w=0.5u l=8.0u
xm2 s2 G2 VDD33 VDD33 sg13_hv_pmos w=8u l=0.45u ng=4 ad=2.4p as=2.4p pd=14u ps=14u
xr2 OUT s2 VSS rppd w=1u l=7.86u
.ends prescaler_load

* tail scaled with the load conductance to hold the swing
.subckt prescaler_tail E S0 S1 S2 VBN VSS
xq E VBN em VSS npn13G2 Nx=1
xre em VSS VSS rppd w=1u l=4.61u $ 0.22 mA
xq0 E S0 e0 VSS npn13G2 Nx=1
xre0 e0 VSS VSS rppd w=0.5u l=23.95u $ 27 uA, 53 uA and 106 uA track the load segments
xq1 E S1 e1 VSS npn13G2 Nx=1
xre1 e1 VSS VSS rppd w=0.5u l=11.26u
xq2 E S2 e2 VSS npn13G2 Nx=1
xre2 e2 VSS VSS rppd w=1u l=10.48u
.ends prescaler_tail

* ring stage, E is the emitter node for common-mode injection
.subckt prescaler_stage INP INN OUTP OUTN E G0 G1 G2 S0 S1 S2 VBN VDD33 VSS
xlp OUTP G0 G1 G2 VDD33 VSS prescaler_load
xln OUTN G0 G1 G2 VDD33 VSS prescaler_load
xqp OUTN INP E VSS npn13G2 Nx=1
xqn OUTP INN E VSS npn13G2 Nx=1
xt E S0 S1 S2 VBN VSS prescaler_tail
.ends prescaler_stage

* ring stage with a 2:1 input select, SP high takes the B inputs
.subckt prescaler_mux AP AN BP BN SP SN OUTP OUTN G0 G1 G2 S0 S1 S2 VBN VDD33 VSS
xlp OUTP G0 G1 G2 VDD33 VSS prescaler_load
xln OUTN G0 G1 G2 VDD33 VSS prescaler_load
xqap OUTN AP ea VSS npn13G2 Nx=1
xqan OUTP AN ea VSS npn13G2 Nx=1
xqbp OUTN BP eb VSS npn13G2 Nx=1
xqbn OUTP BN eb VSS npn13G2 Nx=1
xqsa ea SN E VSS npn13G2 Nx=1
xqsb eb SP E VSS npn13G2 Nx=1
xt E S0 S1 S2 VBN VSS prescaler_tail
.ends prescaler_mux

* trim bit to 3.3 V gate level and switched tail base
.subckt prescaler_shift PT G S VBN VDD33 VDD VSS
* a ratioed stage rather than a latch, which left the operating point with two solutions
xmpl x VSS VDD33 VDD33 sg13_hv_pmos w=0.5u l=2u ad=0.25p as=0.25p pd=2u ps=2u $ weak, so the 1.2 V gate below wins
xmnl x PT VSS VSS sg13_hv_nmos w=4u l=0.45u ad=2p as=2p pd=9u ps=9u
xmpg G x VDD33 VDD33 sg13_hv_pmos w=4u l=0.45u ad=2p as=2p pd=9u ps=9u $ G carries about 0.2 pF of switch gates
xmng G x VSS VSS sg13_hv_nmos w=4u l=0.45u ad=2p as=2p pd=9u ps=9u
* the tail segments turn off at the base, a floating emitter stalls the operating point
xmps S PT VBN VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmns S PT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=2u ps=2u
.ends prescaler_shift

.subckt prescaler INP INN MCP MCN PT0 PT1 PT2 OUTP OUTN VBN VDD33 VDD VSS

* trim decode
xs0 PT0 g0 s0 VBN VDD33 VDD VSS prescaler_shift
xs1 PT1 g1 s1 VBN VDD33 VDD VSS prescaler_shift
xs2 PT2 g2 s2 VBN VDD33 VDD VSS prescaler_shift

* ring, a to d for divide-by-2 and a to f for divide-by-3
xa dn dp fn fp MCP MCN ap an g0 g1 g2 s0 s1 s2 VBN VDD33 VSS prescaler_mux
xb ap an bp bn eb g0 g1 g2 s0 s1 s2 VBN VDD33 VSS prescaler_stage
xc bp bn cp cn ec g0 g1 g2 s0 s1 s2 VBN VDD33 VSS prescaler_stage
xd cp cn dp dn ed g0 g1 g2 s0 s1 s2 VBN VDD33 VSS prescaler_stage
xe dp dn ep en ee g0 g1 g2 s0 s1 s2 VBN VDD33 VSS prescaler_stage
xf ep en fp fn ef g0 g1 g2 s0 s1 s2 VBN VDD33 VSS prescaler_stage

* delay caps, smaller on e and f so that the two loops run near a 3:2 frequency ratio
xcap ap VSS cap_cmim w=2.0u l=2.0u $ 6 fF, as the output buffer's input also loads a
xcan an VSS cap_cmim w=2.0u l=2.0u
xcbp bp VSS cap_cmim w=2.3u l=2.3u $ 8 fF sets the code-4 delay
xcbn bn VSS cap_cmim w=2.3u l=2.3u
xccp cp VSS cap_cmim w=2.3u l=2.3u
xccn cn VSS cap_cmim w=2.3u l=2.3u
xcdp dp VSS cap_cmim w=2.3u l=2.3u
xcdn dn VSS cap_cmim w=2.3u l=2.3u
xcep ep VSS cap_cmim w=1.2u l=1.2u $ 2 fF trims the divide-by-3 loop to 1.5 times the period
xcen en VSS cap_cmim w=1.2u l=1.2u
xcfp fp VSS cap_cmim w=1.2u l=1.2u
xcfn fn VSS cap_cmim w=1.2u l=1.2u

* divide-by-2 injection into the tails of b and d, in antiphase
xc2b INP i2b cap_cmim w=5u l=5u
xr2b i2b eb VSS rppd w=1u l=3.6u $ 1 k, about 0.3 mA peak against a 0.3 mA tail
xc2d INN i2d cap_cmim w=5u l=5u
xr2d i2d ed VSS rppd w=1u l=3.6u

* divide-by-3 injection into the loads of b, d and f
xc3bp INP i3bp cap_cmim w=2.5u l=2.5u
xr3bp i3bp bp VSS rppd w=1u l=3.6u $ 1 k behind 10 fF, so the ring sees little of it below the input frequency
xc3bn INN i3bn cap_cmim w=2.5u l=2.5u
xr3bn i3bn bn VSS rppd w=1u l=3.6u
xc3dp INN i3dp cap_cmim w=2.5u l=2.5u
xr3dp i3dp dp VSS rppd w=1u l=3.6u
xc3dn INP i3dn cap_cmim w=2.5u l=2.5u
xr3dn i3dn dn VSS rppd w=1u l=3.6u
* f gets twice the injection of b and d, so that its edges follow the input more than the delay through e and f
* with more than about 20 fF static divide-by-3 no longer locks at the fast corner
xc3fp INP i3fp cap_cmim w=3.5u l=3.5u $ 19 fF
xr3fp i3fp fp VSS rppd w=1u l=1.8u $ 540 ohm
xc3fn INN i3fn cap_cmim w=3.5u l=3.5u
xr3fn i3fn fn VSS rppd w=1u l=1.8u

* output buffer from a
* the tap sets when the select from scount reaches the mux. From a, with scount's half-cycle select,
* both select edges fall midway between two edges of d.
xlop bop VDD33 VSS rppd w=1u l=2.1u $ 600 ohm for 300 mV at one unit tail
xlon bon VDD33 VSS rppd w=1u l=2.1u
xqop bon ap eo VSS npn13G2 Nx=1
xqon bop an eo VSS npn13G2 Nx=1
xqot eo VBN eot VSS npn13G2 Nx=1
xreot eot VSS VSS rppd w=1u l=1.7u
xqfp VDD33 bop OUTP VSS npn13G2 Nx=1
xqtp OUTP VBN etp VSS npn13G2 Nx=1
xretp etp VSS VSS rppd w=1u l=1.7u
xqfn VDD33 bon OUTN VSS npn13G2 Nx=1
xqtn OUTN VBN etn VSS npn13G2 Nx=1
xretn etn VSS VSS rppd w=1u l=1.7u

* wire loads
cwap ap VSS 3f $ wire
cwan an VSS 3f $ wire
cwbp bp VSS 3f $ wire
cwbn bn VSS 3f $ wire
cwcp cp VSS 4f $ wire
cwcn cn VSS 4f $ wire
cwdp dp VSS 4f $ wire
cwdn dn VSS 4f $ wire
cwep ep VSS 3f $ wire
cwen en VSS 3f $ wire
cwfp fp VSS 5f $ wire
cwfn fn VSS 5f $ wire
cwop OUTP VSS 5f $ wire
cwon OUTN VSS 5f $ wire

.ends prescaler
