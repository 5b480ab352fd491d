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

Attempt 2 was adopted. The `steps` bench then read 1.23 ps at tt and 0.86 ps at ff, with shortest pulses of 0.463 and 0.460 and no missing or extra edge (`signoff sim signoff/cosal.toml steps --corner tt` and `--corner ff`), and the loop bench at ss locked in 98 cycles with 8.98 ps of static phase error and relocked in 120 cycles (`signoff sim signoff/cosal.toml loop --corner ss`). The row stays unmet at ss, at 3.38 ps.

## Next step after attempt 2

The code register switches inside the window at ss and 800 MHz, so a faster register gains nothing more. You can bring the intermediate delay under 3 ps there only if the line settles within the shortened low phase (the fine stage's pull-up and the mux output are the slow nodes), or if the codes change while the selected tap and its neighbours are high. In that case the shortened phase is a high phase, and the first rising edge after a step follows a full low phase. That changes the timing rule of the code register in the architecture (Blocks), so it needs its own review first.

## Attempt 3

Single loads of the `steps` bench's netlist reproduce the bench when they use the sign-off ss corner, with its high resistor and capacitor values (schematic, ss, 800 MHz, `ld` phase 0, start at code (1, 15), then a carry up, a step down, a step up and a carry down). They read 1.59, 2.91, 3.38 and 2.21 ps of intermediate delay, as the bench does at that phase. The kit's plain ss section, with nominal resistors and capacitors, reads 2.90 ps for the step up.

The table follows the rising edge along the line. The distance from the rail is the level that a node reaches before its next edge in steady state, taken from the rail that it leaves, and a negative distance is an undershoot past the rail. For a tap it includes the dip that its own input edge couples in just before it rises. The last two columns give how much later the node crosses half the supply at the first edge after a step than at the settled edge. The output stage is a single inverter, so `clk_smp` is its only node.

| Node | Distance from the rail, code 1 | Distance from the rail, code 2 | First edge after the step up (1 to 2) | First edge after the step down (2 to 1) |
|---|---|---|---|---|
| `tap1` | -12 mV | -39 mV | 0.0 ps | -3.2 ps |
| `tap2` | -29 mV | -18 mV | +1.1 ps | -1.8 ps |
| Local node of the mux (`local0`) | 7 mV | 3 mV | +1.7 ps | +2.6 ps |
| `mux_out` | 15 mV | 11 mV | +1.5 ps | +2.4 ps |
| `fine_out` | 4 mV | 2 mV | +2.8 ps | -1.1 ps |
| Fine loads switched in | 8 mV | 6 mV | +2.8 ps | -1.1 ps |
| `clk_smp` | 14 mV | 11 mV | +3.3 ps | -2.9 ps |

After the step up, whose low phase is a tap longer, the whole line sits closer to its rails than in steady state (`mux_out` at -2 mV, `fine_out` 8 mV above the supply, `clk_smp` at 0 mV), and every stage comes late: the new tap by 1.1 ps, because the mux tree that it now drives starts lower, the mux by 0.6 ps, the fine stage by 1.3 ps and the output stage by 0.5 ps. After the step down the line is further from its rails (`mux_out` at 40 mV, `fine_out` and its loads 22 and 30 mV short, `clk_smp` at 43 mV), so the fine stage comes 3.5 ps early and the output stage 1.8 ps early. The mux then comes 5.8 ps late and the new tap 3.2 ps early, because the new select is still turning on as the tap rises.

Two nodes settle slowly. `mux_out` is charged through two pass gates and reaches only 1.55 V before it falls, and its low level still lies 11 to 15 mV above ground at the next rise, so the selected tap also keeps a tail (13 mV above ground just before it rises, against 6 mV when it is not selected). `clk_smp` falls through the 3.5 um NMOS of the output stage in about 500 ps. The fine stage adds the most, because its output falls slowly through its 3.5 um NMOS, so a few millivolts at its input or output cost a picosecond.

One change was tried at a time, on the same single loads:

| Variant (intermediate delay in ps) | Carry up | Step down | Step up | Carry down | Shortest high and low pulse | Delay at code (1, 8) |
|---|---|---|---|---|---|---|
| Committed | 1.59 | 2.91 | 3.38 | 2.21 | 622 and 530 ps | 657.1 ps |
| Fine stage PMOS 12 um instead of 8 um | 2.07 | 1.28 | 24.73 | 3.55 | 536 and 606 ps | 689.5 ps |
| Output stage NMOS 7 um instead of 3.5 um | 1.16 | 0.99 | 2.53 | 2.71 | 511 and 641 ps | 668.9 ps |
| Output stage NMOS 5 um | 1.20 | 1.10 | 2.62 | 2.64 | 558 and 597 ps | 663.0 ps |
| Mux pass NMOS 3 um instead of 2 um, both levels | 1.63 | 3.93 | 3.16 | 0.67 | 601 and 549 ps | 663.3 ps |

A wider output stage NMOS settles `clk_smp` (within 5 mV of ground before every rise with 5 um) and removes the early error after a shortened low phase. That error had hidden the late one of the select that is still turning on, so the carry down grows while the step up shrinks, and the two meet near 2.6 ps. The wider pass NMOS halves the residue of `mux_out` and helps the carry down, but the step down then reads 3.9 ps early, because the fine stage is left unsettled. The wider fine stage PMOS loads `mux_out`, which then rises 16 ps later. In the step up `ld` then rose about 170 ps after `rclk`, and `capture_next_b` fell 374 ps after `rclk` rose, in that same high phase. `capture` rose slowly and crossed half the supply only 341 ps after `rclk` fell, so `bank_clk` rose 482 ps after that fall and the selects changed 624 ps after it, inside the next high phase, with tap 1 and tap 2 both high. The phase of `ld` against `rclk` moves with the coarse code in the loop, so this sampling window may be reached there too. It is a hazard of the code register, not of the variant, and the sweep under "The `ld` sampling window" below found it.

No variant brought all four cases under 2.5 ps, so the `steps` and `line` benches were not run with any of them. The line bench's minimum delay, fine range and LSB, and the duty cycle at tt and ff, were not checked. Attempt 3 is not adopted.

## Next step after attempt 3

None of the single sizing changes removed the overshoot, because the early and late errors cancel differently in each case. You should settle the line and also switch the select fully before the new tap rises. That means an output stage NMOS of about 5 um (check the shortest high pulse at tt and ff, and the pulse at the cold slow corner, against the note on the duty cycle of the sampler clock), together with select drive in which the new pass gate is fully on, and the old one fully off, before the new tap rises. The local select complements in the mux are minimum inverters, and the old complement rises 35 ps after the new tap in attempt 2. Before the register is changed again, save `sync_x`, `capture_next_b` and `capture` over a sweep of the `ld` phase against `rclk` at ss and 800 MHz, and find out whether `capture` can hang.

## The `ld` sampling window

The sample latch takes `ld_wide` through a transmission gate that closes on `rclk_d` and `rclk_db`, and it held its node with a keeper whose NMOS has a 4 um long foot. A sample taken while `ld_wide` was still rising was left near the latch's threshold and did not regenerate. `capture_next_b` and `capture` followed the slow drift of that node, so `capture` could settle after the fall of `rclk` and open the bank late in the low phase.

The window was first found on single loads of the `steps` netlist (schematic, ss, 800 MHz, 32 `ld` phases and finer steps around the window), as the code register's `ld` window finding on the pending list records. The sweep decks of the `steps` bench found it again on the committed register. Each deck holds the codes at (1, 15), loads (2, 8) with one `ld` pulse and stops 2.25 periods after `ld` rises (schematic, sign-off ss corner, 800 MHz, 5 ps step, 50 to 70 s of CPU a deck). The margin is the time from the settling of `capture` to the fall of `rclk` that opens the bank.

| `ld` ahead of the next rise of `rclk` | Margin of `capture` |
|---|---|
| 1,063 to 175 ps | 168 to 109 ps |
| 163 ps | 52 ps |
| 157 ps | -8 ps |
| 150 ps | -155 ps |
| 138 ps and less | 169 ps, one edge later |

Seen from the latch, `rclk_d` rose 245 ps after `rclk` crossed half the supply, `sync_x` was left at 1.05 V, and it took 300 ps to move away from there.

## Attempt 4

The sample latch must decide early in the high phase and regenerate, because the path from the latch to `capture` (the NAND, the gate latch and the `capture` inverter) takes 115 to 185 ps and the high phase at ss and 800 MHz is about 600 ps. These variants were tried one after another, each on sweep decks at ss and 800 MHz:

| Variant | Least margin found |
|---|---|
| Clocked feedback inverter in place of the keeper, on `rclk_d` and `rclk_db`, and a faster capture path | 67 ps, `ld` 123 ps ahead |
| The same with a buffer (`sync_q`) between the latch and the NAND | 80 ps, `ld` 63 ps ahead |
| The same with the feedback PMOS on `rclk_b` | 79 ps, `ld` 60 ps ahead |
| Latch PMOS and feedback NMOS clocked by `rclk` itself | 221 ps, but an `ld` 362 ps ahead was missed |

In the first three the latch still closed on `rclk_d`, 250 ps into the high phase, because `rclk_b` falls slowly through its 0.7 um NMOS. In the last one the latch closed during the slow rise of the mux output, and the feedback fought `ld_wide` through the NMOS half of the gate, which was still open. That variant sampled correctly but early and at a point set by the edge of the mux output, so it was dropped.

The adopted register has a sample clock pair of its own on `rclk`. `sample_b` is an inverter of 0.84 um NMOS and 0.42 um PMOS, which falls early on the slow rise of `rclk` and reopens the latch late after its fall, and `sample` follows it. The sample latch closes on that pair and regenerates through a clocked inverter of the same strength as its forward inverter, and `sync_q` buffers it to the NAND. The NAND's NMOS stack and the gate latch's NMOS are 2 um, the `capture` PMOS is 3 um and the `rclk_d` inverter is 0.6/1.2 um. The register has 624 devices instead of 617. The `rclk` input grows from 3.5 um to 4.76 um of gate, so the stand-in loads of `rclk` in the `line` and `supply` benches and in the model bench's line deck carry the sample clock inverter too.

## Figures after attempt 4

The `steps` bench was run at each corner with attempt 4 (`signoff sim signoff/cosal.toml steps --corner C`, schematic, 200 steps a cycle or more and 5 ps at 800 MHz). Its sweep at 800 MHz brackets the window to 2.4 ps in 17 decks at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Late captures | 0 | 0 | 0 |
| Least margin of `capture` | 266.8 ps | 185.7 ps | 402.1 ps |
| `ld` ahead of `rclk` at that margin | 157 ps | 192 ps | 140 ps |
| Intermediate delay | 1.12 ps | 3.66 ps | 0.41 ps |
| Shortest pulse over the period | 0.462 | 0.430 | 0.463 |
| Edges missing or extra | 0 | 0 | 0 |
| Offset error | 0 taps | 1 tap | 1 tap |
| Floor, spread with no load | 0.003 ps | 0.013 ps | 0.001 ps |
| ngspice CPU time | 5,540 s | 4,566 s | 4,831 s |

At ss the margin of `capture` falls from 225 ps to 186 ps only in the last 5 ps before `ld` starts to miss an edge, and the next phase, 2.4 ps later, is captured one edge later with the full margin. No case at any corner moved the wrong way. The intermediate delay at ss is still an overshoot of the first edge after the step from code 1 to code 2 (95.0 ps, then 3.6 ps back, at every `ld` phase), as in attempts 2 and 3, and the carry down reads 3.2 to 3.3 ps. The figure of 3.38 ps was taken with a 10 ps step and the register of attempt 2, and a part of the change may come from the extra load on the mux output. Both were not separated.

The `line` bench was not run with the larger `rclk` load, and neither was the code register's block bench. A loop run with the code register on transistors and the other blocks as stand-ins (`benches/loop.py --model --transistor codereg --corner ss`) simulated about 30 ns in 12 minutes of CPU and was stopped before lock, so lock with attempt 4 is not checked yet.
