# Deck benches printed elapsed time as CPU time

The pump and spur decks printed `pump_cpu_s` and `spur_cpu_s` as the sum of ngspice's `rusage cputime` lines. On this ngspice that line gives the elapsed time since its previous call. Two decks pinned to one core printed 8.86 s against 4.59 s of user CPU time, and a 2 µs RC run under a busy loop on the same core printed 56.7 s of analysis time against 28.4 s of user and system time. The figures therefore grew with the machine's load, and no deck bench printed a CPU time at all.

Each deck now ends with a `shell` line that reads ngspice's own user and system time from the process table and prints `bench_cpu_s`. A deck can't name its parent's process number, because ngspice takes every `$` as one of its own variables, so a child of the shell walks up to the ngspice process by name and fails where it finds none. The elapsed times are still printed, as `pump_elapsed_s` and `spur_elapsed_s`. In the clean-clone CI run of commit 1836e44 the spur deck printed 24.1 to 25.0 CPU seconds, and the pump deck 16 at most a sample. `tests/test_deck_cpu.py` compares the line with a known ngspice run.
