# Code register window at the slow corner

At ss and 800 MHz the loop locks at coarse code 0, and a coarse step from code 1 to code 0 must move the mux from tap 1 to tap 0 between the fall of tap 1 and the next rise of tap 0, a window of 471 ps. The chain takes 644 ps: 148 ps from tap 1 to the fall of the mux output, 283 ps to the bank clock, 152 ps to the select line and 61 ps to the mux's local select complement. The move is then spread over two edges, and the `steps` bench reads an intermediate delay of 53.9 ps against 3 ps. At 650 MHz, and at tt and ff, the window is long enough.

## Cause

The block bench drives `rclk` with a sharp edge. With the committed netlist and its input (schematic, ss, 800 MHz), the bank clocks and the select lines take these times after `rclk` falls:

| Node | Time after the fall of `rclk` |
|---|---|
| `capture` settled | 103 ps before |
| `rclk_b` | 62 ps |
| `bank_clk_b` | 148 ps |
| `bank_open_b` | 213 ps |
| `bank_clk` | 217 ps |
| New select rises | 371 ps |
| Old select falls | 440 to 462 ps |

The old select falls last, 70 to 90 ps after the new one rises, because the select latch drives its line through a 0.84 um NMOS and the latch node is raised only through the 1 um PMOS half of the transmission gate. The gate that forms `capture` is a minimum NOR driving 11 um of bank gate inputs, so `capture` settles only about 100 ps before the falling edge of `rclk`, some 520 ps after the rising edge that samples `ld`. With the shorter high phase of the mux output in the `steps` bench, `capture` rather than `rclk` may then decide when the bank opens.

## Attempt

The bank gates were sized up and the select latches made faster, with the `rclk` input left at W = 2.5/1 um:

- NAND stacks of 5 um (NMOS side) and 12 um (PMOS side) with `rclk_b` next to the output, pull-ups on `rclk_b` of 1 um, and the `bank_clk` inverter at 6/18 um
- `capture` buffered by two inverters (0.6/1.2 um, then 2/5 um) after its NOR
- select transmission gates of 1 um NMOS and 2 um PMOS, select outputs of 1.4/3.5 um

On the block bench's edge at ss and 800 MHz, `bank_open_b` fell at 160 ps and `bank_clk` rose at 201 ps after `rclk`. The new select rose at 325 ps and the old one fell at 326 to 352 ps, so the later select edge came 110 ps sooner. `capture` settled 74 ps before the edge.

The `steps` bench at ss gave no gain:

| Figure (`steps` bench, ss, schematic) | Committed | Attempt |
|---|---|---|
| Intermediate delay | 53.9 ps | 55.35 ps |
| Shortest pulse over the period | 0.443 | 0.405 |

Edges missing or extra stayed at 0 and the offset error at 0 taps. The committed figures are those of the pending list and of the note on the duty cycle of the sampler clock.

The attempt was not adopted, and the netlist stays as committed.

## Next step

The gain on the sharp edge disappeared in the closed line, which points at the start of the chain rather than at the select drivers. `rclk_b` carries 20 um of gate instead of 12 um from the same 2.5 um PMOS, so a slow fall of the mux output reaches the bank gates later, and `capture`, which is ready only just before the edge on the block bench, may come after it in the `steps` bench. You should save `capture`, `rclk_b`, `bank_clk` and `bank_open_b` in one load of the `steps` bench at ss before the next change, and make `capture` settle well inside the high phase (for example a faster `ld` sampling chain, or `capture` taken from the previous falling edge) before the bank gates are sized up again.
