# Block ports and signal levels

Every block is one subcircuit in `ip/`, named as its file. Ports are listed in subcircuit order. Supplies come last, always in the order VDD33, VDD, VSS, and a block lists only the ones it uses.

## Signal levels

| kind | levels |
|---|---|
| CMOS | 0 and VDD (1.2 V domain) |
| CML | differential pair after an emitter follower, high about VDD33 − 0.85 V, low about VDD33 − 1.15 V, so about 300 mV single-ended and 600 mV peak-to-peak differential. Every CML input works with its common mode anywhere from VDD33 − 1.3 V to VDD33 − 0.7 V |
| codes | BAND, ICP, PTRIM, S, VCO_EN and PRESET are static CMOS levels. Bit 0 is the least significant |

The CML tails of every 3.3 V block are biased from one line, VBN. At every corner, VBN sets a unit tail of one npn13G2 (Nx=1) over a 500 Ω rppd emitter resistor (w=1u l=1.7u) to 0.5 mA. A tail of k units is one npn13G2 with Nx=k over an emitter resistor of 500/k Ω, or k repeated unit tails. The one exception is the prescaler's ring, whose tails hang on a line of the prescaler's own (VT), built from VBN's reference current with a current that rises 2.2 times from −40 to 125 °C, because the ring's HBTs slow with heat. The prescaler's output buffer stays on VBN.

## Blocks

| block | ports |
|---|---|
| coil | TP TN CT VSS |
| vco | TANKP TANKN VTUNE B0 B1 B2 B3 VCO_EN VBN VBVAR PSP PSN DRP DRN VDD33 VDD VSS |
| prescaler | INP INN MCP MCN PT0 PT1 PT2 PT3 OUTP OUTN VBN VDD33 VDD VSS |
| pcount | CKP CKN FBP FBN FRP FRN VBN VDD33 VSS |
| scount | CKP CKN FRP FRN S MCP MCN VBN VDD33 VDD VSS |
| cml2cmos | INP INN OUT VBN VDD33 VDD VSS |
| div4 | CK Q0 Q1 VDD VSS |
| refbuf | IN OUT VDD VSS |
| pfd | REF FB UP UPB DN DNB VDD VSS |
| cp | UP UPB DN DNB I0 I1 I2 I3 PRESET VMID IBCP OUT VDD33 VDD VSS |
| lf | VCP VTUNE VSS |
| bias | VBN IBCP VMID VBVAR VDD33 VDD VSS |
| drv | INP INN OUTP OUTN VBN VDD33 VSS |

## Port functions

| port | block | function |
|---|---|---|
| TP, TN, CT | coil | the two ends of the differential coil and its centre tap, which goes to VDD33 |
| TANKP, TANKN | vco | tank nodes, where the coil is connected |
| VTUNE | vco | tuning voltage, 0.30 to 0.85 V usable, frequency rises with VTUNE |
| B0 to B3 | vco | band code, a higher code gives a higher frequency |
| VCO_EN | vco | high runs the oscillator, low turns its tail off |
| VBVAR | vco, bias | varactor bias from the bias block, 1.50 V at tt, falling 1.4 to 1.8 mV/K with temperature, 1.23 to 1.69 V at tt, slow and fast over −40 to 125 °C (schematic operating point with the VCO as its load) |
| PSP, PSN | vco | followers to the prescaler's injection inputs, INP and INN |
| DRP, DRN | vco | followers to the driver's inputs |
| MCP, MCN | prescaler, scount | modulus control, CML, high asks for division by 3 |
| PT0 to PT3 | prescaler | load trim PTRIM[3:0], code 0 is the fastest ring and code 15 the slowest, in 16 codes of 2 to 7% over 0.7 to 1.5 times the delay |
| OUTP, OUTN | prescaler | divided clock (5.95 to 6.25 GHz), CML, to pcount and scount |
| FBP, FBN | pcount | feedback clock at 400 MHz, CML, high for at least 1 ns |
| FRP, FRN | pcount, scount | frame pulse, one prescaler cycle wide, CML |
| S | scount | swallow, high for N = 31 |
| OUT | cml2cmos | FBCK, CMOS |
| Q0, Q1 | div4 | Johnson state, Q1 is the divided clock |
| OUT | refbuf | REFCK, CMOS |
| UP, UPB, DN, DNB | pfd, cp | pump commands and their complements |
| I0 to I3 | cp | pump current, 48 plus 4 × code fingers of about 3.6 µA (177 µA plus 14.5 µA a code at tt) |
| PRESET | cp | high disables the pump and ties OUT to VMID |
| IBCP | cp, bias | 50 µA from the bias block into a diode-connected sg13_lv_nmos of the pump |
| VMID | cp, bias | 0.575 V, the centre of the tuning window |
| VCP, VTUNE | lf | pump node and tuning node |
| OUTP, OUTN | drv | output into 100 Ω differential, back-terminated |
