# Runt pulses past coarse code 20 at ss and 800 MHz

The model bench's line bench first ran every coarse code at 800 MHz. At ss, code 25 put a pulse on `clk_smp` that peaked at 1.31 V of 1.71 V, so its 20 to 80% edge could not be timed and the fit stopped (`python3 model/tuning.py`, schematic, ss, 800 MHz). The multiplexer output reached only 1.24 V in that pulse.

Each coarse stage shortens the high pulse, by about 11 ps at ss against 7 ps at tt (the duty loss of the clock-duty note). At 800 MHz and ss the high time falls from 653 ps at `clk` to 357 ps at tap 25 and 296 ps at tap 31, and the two-level multiplexer's output does not reach the rail in so short a pulse. Its falling delay also shrinks with the code for the same reason, by 10 ps from code 1 to code 31 at tt, which the fitted multiplexer table keeps.

The loop does not use these codes at 800 MHz and ss, where its lock code lies near 0 and one period is 12 taps or more, but a search that lands there passes runts to the samplers, as the architecture allows while lock is low.

Fix: the line block benches of the model bench and of `make tuning` run at 500 MHz, where the codes past 20 are the ones the loop uses and the high time at tap 31 is 682 ps at ss. The duty loss itself stays open with the clock-duty note.

These figures come from line block bench runs (schematic) on the netlists of commit 0238c3a, which were not recorded.
