# Filter operating points lost to one solver setting

The model bench stopped in its filter run at slow and at fast (signoff sim, schematic blocks). Every operating point of the filter deck (lf with the pump on VCP, the VCO's VTUNE input and the bias block) reported "DC solution failed", so no transimpedance, margin or cold start was run at those corners.

The deck solved all seven points in one ngspice run with KLU and `rshunt=1e8 gmin=1e-10`. Run one point at a time, that setting met a singular matrix at VTUNE 0.30 V at slow, with NaN in every node after the first iteration, and at 0.85 V at fast (band 4, pump code 4, outside the bench). Plain KLU and the default solver found the same points in 1 to 2 s, and the setting with `rshunt=1e9` failed instead on the point with the pump's switches on at slow. In the single deck the first failed point left every later point failing too. No block is at fault, since each point converges with another setting and the bias block comes up with VMID at 0.587 V at slow.

Each point now runs in a deck of its own. Plain KLU is tried first, then the two shunted settings, and a state whose VMID lies more than 0.1 V from 0.575 V is refused, because it would mean the bandgap had not started. At slow six points solved with plain KLU and the point with the pump on needed the second setting. At fast plain KLU solved all seven. The bench then went on to its margin figures at both corners and to its cold start at slow, and at fast with the previous prescaler netlist (see the note on the held band in the temperature ramp).
