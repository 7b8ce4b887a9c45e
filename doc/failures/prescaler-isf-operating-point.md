# ISF probe without an operating point

With the output buffer moved from b to a, the ISF runs at typical stopped in their first deck, the divide-by-2 probe at PTRIM 4. Its AC capacitance measurement and its transient both start from an operating point, and ngspice gave NaN in the self-heating of an HBT at the first Newton iteration, after which gmin stepping, source stepping and the transient operating point all failed. Each failed attempt took about 6 minutes, because every AC point and the transient tried again, and the bench then ran past its 30 minutes. The same deck with the buffer on b converged. Nodesets of the ring and output nodes at their converged values, more gmin and source steps, and default tolerances did not help. A shunt of 1 TΩ on every node (`rshunt`) alone made the divide-by-2 deck converge but not the divide-by-3 deck, and skipping the plain first iteration (`noopiter`) alone did the reverse. The balanced point of the ring is at the edge of convergence, much as the whole loop deck is in loop-corner-start.md.

Every ISF deck now carries both options, which gave the operating point of both ratios at PTRIM 4 within seconds when this was written. On the present ring the divide-by-3 probe at tt fails its operating point with both options and converges with the next set (prescaler-bench-isf-probe-retry.md). The shunt is far below any conductance that the ring sees at its frequency. Where that fails, the deck is run again without them and then with the shunt alone, and it still fails where none converges. Every other failure stops the run at once.
