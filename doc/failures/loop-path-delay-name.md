# Loop bench's model took the PFD's delay as its path delay

When the loop bench took the feedback path's delay from its own run, `step.model_values` received it in a parameter named `delay`, and the same function then assigned the PFD's REF-to-UP delay to that name before building the model's parameters. The behavioural loop therefore ran with the PFD's 259 ps at tt and 362 ps at slow in place of the path's 186 and 236 ps. The printed `model_path_delay_ps` showed it in the first runs at tt and slow (schematic, build/lead/loop_tt and loop_slow), where the path run itself printed 185.5 ps.

The parameter is now `path_delay_s`, and tests/test_step.py checks that the path delay and the PFD's delay reach their own keys with unequal values. The runs with the mix-up were discarded.
