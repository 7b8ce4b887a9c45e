# Loop bench: the paused transistor run

The transistor run of the loop bench pauses at a fixed time with `stop when`, writes the FB, REF and tank waveforms, and calls the placement (`benches/wholedeck.py place`) through ngspice's `shell`. The placement writes an ngspice script that moves the reference's phase, sets PRESET's release and the step, and the run resumes. Three faults showed up in the first bench runs of this scheme (`signoff sim signoff/clockgen.toml loop`, schematic, tt, slow and fast).

## A stop condition in the sourced script was lost

The placement's script ended with `stop when time > END`. ngspice ran the script's `alter` lines, but the run did not stop at END and went on to the stop time of `tran`, 116.5 ns in place of about 105 ns, with 16 counted cycles in place of 12. The agreement was then taken over four more cycles than planned. A small deck showed the same. Now the script only sets a variable (`set end = ...`), and the deck itself holds `stop when time > $end` after the `source` line, which ngspice keeps.

## The waveform stopped short of the end

With the stop condition working, the runs at tt and fast ended 0.2 ps before END, because the last point written lay on the step before the one that met the condition. The bench rejected both runs ("the waveform ends at 1.599062e-07 s, before 1.599064e-07 s"). The end in the script now lies two maximum steps past the planned end.

## The first counted FB edge was one frame late

The cycles were counted from the first FB edge that ends a count of 31 after the release. That edge is the second FB edge after the release, because the frame of the first one begins before it, so the placement's target edge was never counted (`placement_error_ps` read 2492, 2544 and 2516 at tt, slow and fast, one FB period). The count now starts at the FB edge before the release (`counted_from`), and the placed edge is the first counted one. In the final runs the placement error was 0.4, 2.8 and 0.3 ps at tt, slow and fast, and the first counted errors were +49.6, +51.9 and +47.6 ps against the 50 ps aimed at.
