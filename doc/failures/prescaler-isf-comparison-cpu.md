# ISF comparison over its CPU budget at tt

The ISF comparison of the prescaler bench (`isf_error_pct`) must stay within 300 CPU s at tt. It took about 700 s, split into the kicked and injection decks of divide by 2 (222 s) and divide by 3 (305 s) and the bisection of the four static edges (174 s, 33 decks). Each of the nine kicked nodes had a transient of its own, 16 cycles to start, 20 kicks 6.618 cycles apart and 12 cycles to close, so that every node spent 160 cycles at 200 steps a cycle.

The kicked nodes of one ratio now share one transient and are kicked in turn, about 4.1 cycles apart. That gap is the least that leaves the 2 settling cycles and two output crossings after every kick, and the phase fit spans the neighbouring gaps so that the drift term still has enough crossings. The ratio's run then takes 16 cycles to start, 332 or 412 cycles of kicks and 6 to close (354 and 434 cycles for divide by 2 and 3), against 640 and 800 cycles for the separate runs. The harmonics and predicted edges agree with the old arrangement within the scatter of 20 kicks a node, as recorded in the ISF reference (section Kick arrangement check). With it the ISF decks took 149 s and 222 s. The shared run of divide by 2 has 71,367 time points against 124,396 for the four separate runs, so the saving follows the cycles, while the probe and injection decks stay as they were.

In the prescaler bench at tt the comparison then took 573 CPU s (`isf_cpu_s`) and the whole bench 1200 CPU s in 12 min 54 s, against 678 s and 1194 s before. The rest of the bench took 627 s in this run against 516 s in the earlier one, while the machine ran the other benches of the team. The bench printed the same edges (7.850 to 16.581 GHz and 7.756 to 14.269 GHz) and predictions as the comparison script, and `isf_error_pct` = 9.4.

The budget is still not met. The bisection needs about seven decks an edge, because the edges lie 3.2 to 3.4 GHz beyond the grid's ends and are found to 50 MHz, and a first step of 1.6 GHz instead of 1 GHz took the same 33 decks. The kicked runs need at least 20 kicks at each of nine nodes with a gap of about 4.1 cycles. Together with the probe and injection decks these came to 573 CPU s in the bench, so the 300 s budget cannot be met by arranging the runs alone. The budget is not eased and the row's figure belongs to the prescaler bench, so the miss stands on the pending list with its figure.

All figures come from the schematic at tt, PTRIM 8, with two decks at once, from a script under build/isf_cpu that calls the bench's functions on a copy of the netlist (the old and the new arrangement on the same copy), and from `signoff sim signoff/clockgen.toml prescaler --corner tt`.
