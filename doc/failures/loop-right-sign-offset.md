# Right-sign check judged against zero error

Once VMID's capacitor was preset (so that the loop starts from VMID and not from about 0.52 V), the loop bench at fast and at slow_cold gave `locked = 0` with a count of 31 in every cycle and agreement of 4.82% and 2.11% (`signoff sim`, schematic, build/lead/loop2_fast and loop2_slow_cold). The check compared the integrating node's mean over the first and the last cycle with the sign of the mean error between them. With the 50 ps step the errors ran from +47 to −4 ps and back to +1 ps at fast, a mean of +7.4 ps, while the pump's charge is zero near +10 ps (the settling run's final error was 9.7 ps), so the filter rightly lost charge and the check read a wrong sign. At slow_cold the mean error was 0.0 ps.

The check now fits the filter's net charge in each counted cycle against that cycle's error. The charge is the sum of C1, C2 and C3 with the varactor's load times their node voltages, sampled half a period before each REF edge, so the charge that R1 and R3 move between the capacitors drops out. The slope must have the sign of Kvco with a correlation of at least 0.5, and errors spread over less than 20 ps are not judged (the step alone spreads them by 50 ps). The bench prints the slope (`transistor_pump_gain_ua`), the error of zero charge and the correlation.

On the waveforms of the runs above the fit gave 350 µA, zero at 10.7 ps and a correlation of 0.965 at fast, and 211 µA, 10.0 ps and 0.958 at slow_cold. The run at slow_cold before the pump's start-up fix (build/cold/base_sc), in which the pump delivered no net charge, gives −25 µA and −0.24 and still fails. These figures come from the new function applied to the saved waveforms of those runs, not from new runs.
