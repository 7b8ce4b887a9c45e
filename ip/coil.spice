* centre-tapped coil, pi model
.subckt coil TP TN CT VSS

* halves
* 0.55 nH differential, and q = 10 at 12.2 GHz once the shunt loss is included
l1 TP a1 190p
r1 a1 CT 2.0
l2 CT a2 190p
r2 a2 TN 2.0
k12 l1 l2 0.45

* oxide and substrate
cox1 TP s1 9f
rsub1 s1 VSS 400
cox2 TN s2 9f
rsub2 s2 VSS 400

.ends coil
