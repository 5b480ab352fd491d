# Duty cycle of the sampler clock

The `steps` bench found the high pulse at `clk_smp` shorter than 0.4 of the period in lock: 0.373 at tt and 0.36 at ss, at 800 MHz near the lock code (schematic, `signoff sim signoff/cosal.toml steps`). Each coarse stage rises slower than it falls, because the PMOS of its second inverter (W = 5 um) is only twice the NMOS. A stage cuts the high pulse by 5.7 ps at tt and 10.5 ps at ss, and the stage that drives the selected tap, under the mux load, by 33 to 35 ps. The fine stage and the output stage take another 90 to 130 ps. At 800 MHz, code 2, fine 8, the high time is 646 ps at `clk` and 492 ps at `clk_smp` at tt, and 661 ps and 463 ps at ss (private duty decks on the line bench netlist, schematic).

A first fix was tried and not adopted. With the second inverter's PMOS at W = 6 um in every stage (and in the receiver's output inverters), the stage's rise and fall matched within 1 ps at tt, and with the output stage's NMOS at W = 3.5 um the high and low times at `clk_smp` came to 0.44 to 0.46 of the period in the `steps` bench at tt, ss and ff. The line bench's rows all held. But the taps then stay high longer, which shortens the window in which `cosal_codereg` may switch the selects, and at ss the switch landed on a tap edge. At 650 MHz a coarse step moved the first edge by 79 ps and the next by 9 ps, and at 800 MHz a carry up moved one edge 79 ps early before the coarse select followed a cycle later (intermediate delays of 9 to 79 ps against 3 ps). That is a worse fault than the short high pulse, so the line was left as it was.

Fix still open: the selects must change sooner after the selected tap falls at ss, or the taps must keep a longer low time ahead of the mux while the duty is restored after it. Until then the shortest pulse row stays on the pending list.
