# Receiver halves with the TDC's whole clock load

The line and supply benches copied the TDC's clock load on `clkb` without the two devices of its gate latch that `clkb` drives (a 0.84 um PMOS and a 0.42 um NMOS). With them added, `signoff sim signoff/cosal.toml line --corner tt` on commit 5df5a37 (schematic) reads `rx_half_period_error_ps` 3.14 ps at code 1 and 3.23 ps at code 0, against 1.48 and 1.57 ps in the CI run of commit 6b5dcac without them. Over the input range the worst is 3.25 ps, and at -40 C 3.22 ps, all still within 4 ps. `delay_min_ps` (367.96 ps), `delay_max_ps` (2,602.3 ps), `fine_range_steps` (1.63) and `rx_clk_move_ps` (0.09 ps) read as in that CI run, to the digits it printed.

About 2 fF of gate moved the rise of `clkb` by 1.7 ps, so the receiver's output half is weak for its load, and the balance load on `clk` no longer matches the chip's. In the loop, where the real TDC sits on `clkb`, the half-period error reads 1.91, 2.14 and 1.63 ps at tt, ss and ff (the 6.25 ps loop runs on commit 5f108bd's netlists, read from their saved waveforms).

At ss the same bench reads 3.45 ps at code 1 and 3.62 ps at code 0, 3.65 ps at worst over the input range and 3.69 ps at worst at -40 C (`signoff sim signoff/cosal.toml line --corner ss` on commit f7982d5), against 1.64, 1.81, 1.74 and 1.65 ps before. Every row is still met, with 0.3 ps to spare. `delay_min_ps` (496.3 ps) and `delay_min_cold` (572.5 ps) read as before.

Not mended yet. The ff figures, and a balance on `clk` that matches the whole load, are open with the receiver's mismatch bench.
