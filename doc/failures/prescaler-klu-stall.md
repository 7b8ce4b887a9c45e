# Ring decks stalled under KLU on the redrawn prescaler

After the load switches of the drawn prescaler were moved beside their segments, 3 of 64 free-running runs at the fast corner and one static divide-by-3 run at slow stopped with 'timestep too small' (at 0.6 to 2.7 ns, with the trouble reported at the MCN source or a select transistor's collector). Each of these decks ran to its end with the default solver, and the first ones also with KLU and a 1 TΩ shunt on every node, a different gmin or gear integration. KLU with the shunt still stalled on the static run at slow. The stall is numerical and moves with any small change of the netlist.

## Fix

A ring deck that stalls so under KLU is run again with the default solver, which takes about twice the CPU time, and the bench notes the rerun on its error output (`benches/ring.py`). Where both solvers finish, they differ little: 34 ppm in the free-running frequency of code 12 at fast, −40 °C.
