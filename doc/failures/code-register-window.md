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

## Attempt 2

The line now locks at coarse code 1 at ss and 800 MHz, so the steps that matter go from code 2 to code 1 and back. The new tap rises at the mux input about 375 ps after the mux output falls, not 530 ps, because the mux itself takes about 147 ps from the old tap's fall to its own. Both halves of the new select must be on before the new tap rises, and the old select must be off before the old tap rises again, about 485 ps after the mux output falls.

A single load of the `steps` bench's netlist (schematic, ss, 800 MHz, `ld` phase 0, step from code 2 to code 1) gave these times after the fall of the mux output:

| Node | Committed | Attempt 2 |
|---|---|---|
| `capture` settled | 68 ps after | 142 ps before |
| `rclk_b` rises | 103 ps | 72 ps |
| `bank_clk_b` falls | 229 ps | 123 ps |
| `bank_clk` rises | 302 ps | 170 ps |
| `bank_open_b` falls | 306 ps | 230 ps |
| New select rises | 454 ps | 313 ps |
| New local complement falls | 513 ps | 365 ps |
| Old select falls | 562 ps | 374 ps |
| Old local complement rises | 654 ps | 438 ps |
| New tap rises at the mux input | 375 ps | 403 ps |

In the closed line `capture` settled after the mux output fell, so it opened the bank, as the first attempt suspected. The new tap rises later in attempt 2 because it already drives the mux tree when its edge comes. Only the code register was changed:

- `capture` is decided in the low phase before the rising edge that samples `ld`, from the sampled `ld` and the previous sample, and a latch that opens in the high phase holds it through the low phase that follows. The bank gate never waits for it. The `done` latch and the `capture` NOR are gone.
- One NAND on `rclk_b` drives `bank_clk` through an inverter, and the PMOS side is taken from `bank_clk` a stage later. `rclk_b` carries 7.6 um of gate instead of 12.3 um, and the `rclk` inverter is skewed (2.8 and 0.7 um, the same 3.5 um of input gate).
- The 15 fine code latches have their own clock pair, so the select bank clocks carry 32 latches.
- The select latches have transmission gates of 0.84 and 1.2 um, outputs of 2 and 3 um, decoder NMOS of 2 um and keepers with a 1 um long PMOS. The fine code outputs have a 2.5 um PMOS.

The register keeps its 617 devices and its ports. The `steps` bench at ss (`signoff sim signoff/cosal.toml steps --corner ss`, schematic) gave:

| Figure | Committed | Attempt 2 |
|---|---|---|
| Intermediate delay | 22.93 ps | 3.38 ps |
| Shortest pulse over the period | 0.443 | 0.424 |
| Edges missing or extra | 0 | 0 |
| Offset error | 1 tap | 1 tap |
| ngspice CPU time | 1,431 s, three corners side by side | 1,166 s, ss alone |

Every case left is an overshoot, in which the first edge after the step moves further than the final delay and the next edge comes back. The step from code 1 to code 2 reads 3.4 ps, the step back 2.9 to 3.0 ps, the carries 1.5 to 2.2 ps, and every case at 650 MHz 2.0 ps or less. The low pulse at a step from code 2 to code 1 is 530 ps, because the whole step now lands in that low phase.

The overshoot comes from the line. With the select and fine code lines driven from sources through 1 kohm, switched 200 or 280 ps after the mux output falls (schematic, ss, 800 MHz), the step from code 2 to code 1 read 8.1 and 8.6 ps and the step back 2.7 and 3.3 ps. The first edge after a step follows a low phase that is shorter or longer than usual by the step, and at ss and 800 MHz the taps, the mux output and the fine stage output have not settled from it. In attempt 2 the new select turns on 90 ps before the new tap rises, so the gate is still opening during the edge and offsets part of that overshoot. Single loads at tt and ff (800 MHz, `ld` phase 0) read 1.18 ps and 0.56 ps, with shortest pulses of 0.463 and 0.457. The `steps` bench was not run at tt and ff with attempt 2.

The bank now shuts when `capture` falls, because the `rclk_b` pull-up is kept small. That is 0.65 ns after `rclk` rises at ss, and 0.8 ns for the PMOS side, against 0.5 ns and 0.73 ns with the committed netlist. The codes are held five periods after `ld` falls by the controller and 1.25 periods by the `steps` bench, whose four `ld` phases still leave 250 ps to spare at ss and 800 MHz.

Attempt 2 is not adopted yet, because the intermediate delay is still over 3 ps at ss and the `steps` bench has not been run with it at tt and ff.

## Next step after attempt 2

The code register switches inside the window at ss and 800 MHz, so a faster register gains nothing more. You can bring the intermediate delay under 3 ps there only if the line settles within the shortened low phase (the fine stage's pull-up and the mux output are the slow nodes), or if the codes change while the selected tap and its neighbours are high. In that case the shortened phase is a high phase, and the first rising edge after a step follows a full low phase. That changes the timing rule of the code register in the architecture (Blocks), so it needs its own review first.
