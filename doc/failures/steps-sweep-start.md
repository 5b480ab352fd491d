# The steps bench's ld sweep met the start of the clock

The first CI run with the self-biased receiver (commit 8a6ccfa) read one late capture at ss, which the row `late_captures` does not allow. It was the sweep point at `ld` phase 0, which never captured at all, while the point at phase 0.998, 2.4 ps later in the next period, captured on the first rising edge of `rclk` with 251 ps to spare. The bench then took the window to lie between those two points, while the points at phases 0.125 and 0.998 showed it between 137 and 291 ps ahead of `rclk`.

## Cause

The sweep deck changed the codes 0.6 periods after the clock started and raised `ld` 0.75 to 1.75 periods after that. With the self-biased receiver the first rise of `rclk` comes at 0.86 ns at ss, and the second at 2.18 ns, 1.32 ns later while the receiver's coupling settles. At phase 0 `ld` rose at 1.89 ns, before the second rise of `rclk`. The code register decides a capture from `ld` being high at one rising edge of `rclk` and low at the edge before. The likely reason the load was not seen, read from that rule and not traced node by node, is that the sample of `ld` had no settled earlier edge to compare with. With the receiver before, whose delay was half as long, phase 0 fell one edge later. In the controller `ld` comes many `clk_ctl` cycles after the clock starts, so this is a fault of the bench, not of the code register.

## Fix

The sweep deck changes the codes 2.6 periods after the clock starts instead of 0.6, so that every `ld` of the sweep comes after the receiver has settled and the code register has sampled `ld` low at an edge. The sweep's decks are two periods longer. With the fix, `signoff sim signoff/cosal.toml steps --corner ss` on the netlists of commit 8a6ccfa captures at phase 0 with 254 ps to spare, one edge after `ld`, the window lies between phases 0.0742 and 0.0762 (193 and 191 ps ahead of `rclk`), and the row reads no late capture, with 210 ps to spare at worst.
