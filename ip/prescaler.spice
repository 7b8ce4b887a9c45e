* injection-locked cml divide-by-2 and divide-by-3 prescaler

* load resistor with four switched segments in parallel
* a segment is on while its trim bit is low, so code 0 gives the lowest load and the fastest ring
* keep the switches narrow: an off switch hangs its drain capacitance on the ring node through the segment,
* and wider ones moved the ratio of the two loop frequencies with the code. Fingers are 2.6 um as drawn.
.subckt prescaler_load OUT G0 G1 G2 G3 VDD33 VSS
xr OUT VDD33 VSS rppd w=1u l=4.79u $ 1.30 k alone at code 15, where the ring runs at 0.47 times code 0
xm0 s0 G0 VDD33 VDD33 sg13_hv_pmos w=1.65u l=0.45u ng=1 ad=0.56p as=0.56p pd=4u ps=4u $ about 2.8 k on, a sixth of its segment
xr0 OUT s0 VSS rppd w=0.5u l=30.2u $ 18.5 k, a quarter above its binary share because the ring's step for it came out short
xm1 s1 G1 VDD33 VDD33 sg13_hv_pmos w=2.6u l=0.45u ng=1 ad=0.88p as=0.88p pd=5.9u ps=5.9u $ switches scale with their segments
xr1 OUT s1 VSS rppd w=0.5u l=18.97u $ 11.7 k, 6.2 k and 3.1 k in 1:2:4 conductance
xm2 s2 G2 VDD33 VDD33 sg13_hv_pmos w=5.2u l=0.45u ng=2 ad=0.99p as=1.77p pd=6u ps=11.8u
xr2 OUT s2 VSS rppd w=0.5u l=9.95u $ narrow, for the least poly capacitance on the ring node
xm3 s3 G3 VDD33 VDD33 sg13_hv_pmos w=10.4u l=0.45u ng=4 ad=1.98p as=2.65p pd=12u ps=17.7u
xr3 OUT s3 VSS rppd w=0.5u l=4.85u
.ends prescaler_load

* tail scaled with the load conductance to hold the swing over the codes
* The swing follows VT's current from 0.15 V at -40 C to 0.32 V at 125 C. Keep it above about 0.14 V
* at -40 C, because with less the input's feedthrough added output crossings in divide-by-3.
.subckt prescaler_tail E S0 S1 S2 S3 VT VSS
xq E VT em VSS npn13G2 Nx=1
xre em VSS VSS rppd w=1u l=4.6u $ 0.24 mA at 27 C and 0.40 mA at 125 C, with 0.3 to 0.46 V across it
xq0 E S0 e0 VSS npn13G2 Nx=1
xre0 e0 VSS VSS rppd w=0.5u l=42.6u $ 17 uA, 27 uA, 53 uA and 98 uA track the load segments
xq1 E S1 e1 VSS npn13G2 Nx=1
xre1 e1 VSS VSS rppd w=0.5u l=25.6u
xq2 E S2 e2 VSS npn13G2 Nx=1
xre2 e2 VSS VSS rppd w=1u l=25.0u
xq3 E S3 e3 VSS npn13G2 Nx=1
xre3 e3 VSS VSS rppd w=1u l=12.6u
.ends prescaler_tail

* ring stage, E is the emitter node for common-mode injection
.subckt prescaler_stage INP INN OUTP OUTN E G0 G1 G2 G3 S0 S1 S2 S3 VT VDD33 VSS
xlp OUTP G0 G1 G2 G3 VDD33 VSS prescaler_load
xln OUTN G0 G1 G2 G3 VDD33 VSS prescaler_load
xqp OUTN INP E VSS npn13G2 Nx=1
xqn OUTP INN E VSS npn13G2 Nx=1
xt E S0 S1 S2 S3 VT VSS prescaler_tail
.ends prescaler_stage

* ring stage with a 2:1 input select, SP high takes the B inputs
.subckt prescaler_mux AP AN BP BN SP SN OUTP OUTN G0 G1 G2 G3 S0 S1 S2 S3 VT VDD33 VSS
xlp OUTP G0 G1 G2 G3 VDD33 VSS prescaler_load
xln OUTN G0 G1 G2 G3 VDD33 VSS prescaler_load
xqap OUTN AP ea VSS npn13G2 Nx=1
xqan OUTP AN ea VSS npn13G2 Nx=1
xqbp OUTN BP eb VSS npn13G2 Nx=1
xqbn OUTP BN eb VSS npn13G2 Nx=1
xqsa ea SN E VSS npn13G2 Nx=1
xqsb eb SP E VSS npn13G2 Nx=1
xt E S0 S1 S2 S3 VT VSS prescaler_tail
.ends prescaler_mux

* trim bit to 3.3 V gate level and switched tail base
.subckt prescaler_shift PT G S VT VDD33 VDD VSS
* a ratioed stage rather than a latch, which left the operating point with two solutions
xmpl x VSS VDD33 VDD33 sg13_hv_pmos w=0.5u l=2u ad=0.25p as=0.25p pd=2u ps=2u $ weak, so the 1.2 V gate below wins
xmnl x PT VSS VSS sg13_hv_nmos w=4u l=0.45u ad=2p as=2p pd=9u ps=9u
xmpg G x VDD33 VDD33 sg13_hv_pmos w=4u l=0.45u ad=2p as=2p pd=9u ps=9u $ G carries about 0.2 pF of switch gates
xmng G x VSS VSS sg13_hv_nmos w=4u l=0.45u ad=2p as=2p pd=9u ps=9u
* the tail segments turn off at the base, a floating emitter stalls the operating point
xmps S PT VT VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
xmns S PT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=2u ps=2u
.ends prescaler_shift

* ring tail bias, one Vbe above ground plus a drop that doubles from -40 to 125 C
* At a fixed tail the ring's frequency falls about 1150 ppm/C, mostly through the HBTs, so its tails (not the
* output buffer, which stays on VBN) take a current that rises 2.2 times from -40 to 125 C. The tail is used
* rather than the loads because it scales every trim code alike and leaves the load switches digital.
* It runs from VBN's reference current, so it has no zero-current state and needs no start-up device.
.subckt prescaler_bias VT VBN VDD33 VSS
xq0 i0 VBN e0 VSS npn13G2 Nx=1
xr0 e0 VSS VSS rppd w=0.5u l=15.1u $ 41 uA reference, flat over temperature as VBN is
xma i0 i0 VDD33 VDD33 sg13_hv_pmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=8u ps=8u $ wide for a low overdrive, so VT settles within 2 ns of VBN
xmb a i0 VDD33 VDD33 sg13_hv_pmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=8u ps=8u

* delta-vbe current
xq1 a a VSS VSS npn13G2 Nx=1
xq2 b a e2 VSS npn13G2 Nx=8 $ 8:1 emitters
xr1 e2 VSS VSS rppd w=1u l=4.95u $ 42 uA at 27 C, rising 1.5 times from -40 to 125 C
xmc b b VDD33 VDD33 sg13_hv_pmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=8u ps=8u
xmd h b VDD33 VDD33 sg13_hv_pmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=14u ps=14u $ twice the delta-vbe current

* drop that sets the tails' degeneration voltage
xrsa h m VSS rsil w=0.5u l=79u $ 2.2 k of rsil in 3.7 k adds about +1900 ppm/K to the current's own rise
xrsb m c VSS rsil w=0.5u l=79u $ drawn as two halves side by side
xrp c d VSS rppd w=0.5u l=2.69u
xq3 d d k VSS npn13G2 Nx=1
xq4 k k VSS VSS npn13G2 Nx=1

* follower, a low source for the tails' base currents
xqf VDD33 h VT VSS npn13G2 Nx=1
xrf VT VSS VSS rppd w=0.5u l=30u $ 72 uA
xcl VT VSS cap_cmim w=8u l=8u $ 0.1 pF against the injection's kicks through the tails
.ends prescaler_bias

.subckt prescaler INP INN MCP MCN PT0 PT1 PT2 PT3 OUTP OUTN VBN VDD33 VDD VSS

* ring tail bias
xbias vt VBN VDD33 VSS prescaler_bias

* trim decode
xs0 PT0 g0 s0 vt VDD33 VDD VSS prescaler_shift
xs1 PT1 g1 s1 vt VDD33 VDD VSS prescaler_shift
xs2 PT2 g2 s2 vt VDD33 VDD VSS prescaler_shift
xs3 PT3 g3 s3 vt VDD33 VDD VSS prescaler_shift

* ring, a to d for divide-by-2 and a to f for divide-by-3
xa dn dp fn fp MCP MCN ap an g0 g1 g2 g3 s0 s1 s2 s3 vt VDD33 VSS prescaler_mux
xb ap an bp bn eb g0 g1 g2 g3 s0 s1 s2 s3 vt VDD33 VSS prescaler_stage
xc bp bn cp cn ec g0 g1 g2 g3 s0 s1 s2 s3 vt VDD33 VSS prescaler_stage
xd cp cn dp dn ed g0 g1 g2 g3 s0 s1 s2 s3 vt VDD33 VSS prescaler_stage
xe dp dn ep en ee g0 g1 g2 g3 s0 s1 s2 s3 vt VDD33 VSS prescaler_stage
xf ep en fp fn ef g0 g1 g2 g3 s0 s1 s2 s3 vt VDD33 VSS prescaler_stage

* delay capacitor on b alone
* The drawn ring's wiring takes the place of the delay capacitors. It leaves b the lightest node, and this pair
* brings both loops to within about 1% of the ring that the wiring estimate had, at the same codes.
xcbp VSS bp cap_cmim w=1.27u l=1.27u $ 2.6 fF, its top plate on ground
xcbn VSS bn cap_cmim w=1.27u l=1.27u

* divide-by-2 injection into the tails of b and d, in antiphase
* The capacitor is large so that the 1 k sets a current almost in phase with the input. With 38 fF it led
* by about 20 degrees, and the swallow pattern lost 11.7 GHz below 0.9 of the VCO's swing at slow.
xc2b INP i2b cap_cmim w=12u l=12u $ 0.22 pF, 60 ohm at 12 GHz
xr2b i2b eb VSS rppd w=1u l=3.6u $ 1 k, about 0.3 mA peak, near a stage's own tail current
xc2d INN i2d cap_cmim w=12u l=12u
xr2d i2d ed VSS rppd w=1u l=3.6u

* divide-by-3 injection into the loads of b, d and f
xc3bp INP i3bp cap_cmim w=2.5u l=2.5u
xr3bp i3bp bp VSS rppd w=1u l=1.8u $ 540 ohm behind 10 fF, so the ring sees little of it below the input frequency
xc3bn INN i3bn cap_cmim w=2.5u l=2.5u
xr3bn i3bn bn VSS rppd w=1u l=1.8u
xc3dp INN i3dp cap_cmim w=2.5u l=2.5u
xr3dp i3dp dp VSS rppd w=1u l=1.8u
xc3dn INP i3dn cap_cmim w=2.5u l=2.5u
xr3dn i3dn dn VSS rppd w=1u l=1.8u
* f gets 1.6 times the injection of b and d, so that its edges follow the input more than the delay through e and f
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

.ends prescaler
