.subckt lf VCP VTUNE VSS

* zero at 1.05 MHz
xr1 VCP n1 VSS rppd w=2u l=69.16u
* C1 is two devices because one MIM may not exceed 5625 um2
xc1a n1 VSS cap_cmim w=75u l=75u $ 8.4 pF, the largest MIM, for about 3.5 deg more margin than a zero at 1.6 MHz
xc1b n1 VSS cap_cmim w=75u l=75u

* second pole
* C2 is cut to 0.19 pF in all to win back the phase that the R3 C3 section costs.
* The drawn part is 0.10 pF because the pump's output, the resistors' own capacitance and the wire add the rest.
xc2 VCP VSS cap_cmim w=8.23u l=8.23u
cw1 VCP VSS 10f $ wire

* third pole near 170 MHz, with about 0.1 pF of the VCO's varactor gates on VTUNE
xr3 VCP VTUNE VSS rppd w=2u l=47.84u
xc3 VTUNE VSS cap_cmim w=5.4u l=5.4u $ 45 fF, halved from 88 fF for about 1.7 deg of margin
cw2 VTUNE VSS 5f $ wire

.ends lf
