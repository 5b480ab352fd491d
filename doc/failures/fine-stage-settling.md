# First edge after a coarse step at the slow corner

The fine stage is one inverter (8 um PMOS, 3 um low-threshold NMOS) whose output carries 15 MOS-gate loads, each behind a transmission gate of 0.7 um devices. At ss and 800 MHz the `steps` bench reads an intermediate delay of 7.72 ps against the 3 ps of `step_single_edge`, worst on the carry down from (2, 0) to (1, 7). It was taken to be the fine stage's output settling from the pulse before. The analysis below shows that the worst case comes from the multiplexer output instead, and that a fine stage which settles makes the row worse. No change to the fine stage was adopted.

## Where the first edge goes wrong

Single loads were run on the `steps` bench's own netlist (`netlist()` of `benches/steps.py`, with the code register), at the sign-off ss corner (1.71 V, 125 C, high resistors and capacitors), 800 MHz, `ld` at phase 0 and a 2 ps step. The codes were held for eight periods before the load. Each edge was followed from the rise of `clk` through the selected tap, the rise of `mux_out`, the fall of `fine_out` and the rise of `clk_smp`. The table gives how much later each crossing comes at the first edge after the load than at the settled edges. The multiplexer column is timed from `clk`, so it holds the tap's move too.

| Load | Intermediate delay | Selected tap | `mux_out` | Fine stage | Output stage |
|---|---|---|---|---|---|
| Carry up, (1, 15) to (2, 8) | 2.07 ps | +1.36 ps | +1.75 ps | +0.39 ps | -0.11 ps |
| Step down, (2, 8) to (1, 8) | 2.83 ps | -6.94 ps | +6.90 ps | -4.43 ps | +0.34 ps |
| Step up, (1, 8) to (2, 8) | 3.91 ps | +1.67 ps | +2.50 ps | +1.59 ps | -0.23 ps |
| Carry down, (2, 0) to (1, 7) | 8.56 ps | -6.91 ps | +8.49 ps | +0.15 ps | -0.11 ps |

In the carry down the fine stage adds 0.15 ps. The error lies at the multiplexer: the new tap rises 6.9 ps early because it does not yet drive the multiplexer tree, and `mux_out` rises 8.5 ps late. In that edge `sel1` crosses half the supply 68 ps before tap 1 does, its local complement `selb1` only 15 ps before, and the old select `sel2` falls as tap 1 crosses. The new pass gate is still opening, and the old one still closing, during the edge that it passes. This is the hazard of the note on the code register window at ss and 800 MHz.

The same step from (2, 0) to (1, 0) was then run on the model fit's line deck (`cosal/blocks.py`), with the selects from sources through 1 kohm and 100 ps edges in place of the code register. Tap 1 crosses half the supply about 1.25 periods after the input edge.

| Select change, periods after the input edge | Intermediate delay |
|---|---|
| Both selects at 1.02 | 5.10 ps early |
| Both selects at 1.14 | 4.87 ps early |
| New select at 1.14, old one 90 ps later | 0.55 ps early |
| New select at 1.10, old one 150 ps later | 2.80 ps late |
| New select at 1.20, old one 90 ps later | 19.12 ps late |
| New select at 1.23, old one 60 ps later | 37.10 ps late |

With both selects switched well inside the window the first edge comes 5 ps early, all of it at `mux_out`. Its low level after the shortened low phase is 50 mV instead of 14 mV, so it rises earlier. An old select that stays on a little longer pulls `mux_out` lower and removes that error, while a new select that is still turning on as the tap rises makes the edge late by up to tens of picoseconds. The code register therefore has to turn the new select fully on before the new tap rises at ss and 800 MHz, about 70 ps earlier than it does now.

## How far the fine stage settles

The fine stage does not settle at the upper codes. With the codes from sources (line deck, ss, 800 MHz) `fine_out` peaks at 1.727 V at code 0, at 1.697 V at code 8 and at 1.639 V at code 15, where the loads behind the switches reach only 1.627 V. The loads lag the output by up to 285 mV during its rise, because near the supply only the 0.7 um PMOS of each switch conducts, and the 8 um PMOS of the stage then recharges the output and all the loads too slowly. After a step down, whose high phase at `fine_out` is 91 ps shorter, the fine stage comes 6.0 ps early at code 8 and 17.6 ps early at code 15. The same deck at 500 MHz, where the stage settles, gives a longer fine delay at the upper codes:

| Fine code | 4 | 8 | 12 | 15 |
|---|---|---|---|---|
| Delay over code 0 at 800 MHz | 39.5 ps | 74.4 ps | 104.4 ps | 123.6 ps |
| Delay over code 0 at 500 MHz | 40.7 ps | 78.4 ps | 113.7 ps | 138.7 ps |

In the `steps` bench the fine stage's early error in the step down offsets part of the late multiplexer edge. A fine stage that settles therefore leaves the step down and the carry down both at the full multiplexer error.

## Attempts not adopted

Three designs were tried. The sizes of each were swept on a scratch sequence of the line deck at ss and 800 MHz (codes from sources, changed 1.02 periods after an input edge), which reads the settled delay and the first-edge error of each stage at every code change. The table lists the points that bound each design. The fine-stage and multiplexer errors are those of the first edge after a step down from (2, 8) to (1, 8), and at code 15 from (2, 15) to (1, 15). The minimum delay and the range are the deck's own (code 0 and codes (1, 0) to (1, 15)). They agree with the `line` bench within 1 ps for the committed netlist (481.7 ps and 123.5 ps, against 482.5 ps and 123.9 ps).

| Design and sizes | Fine stage, code 8 and 15 | `mux_out`, code 8 | Minimum delay | Fine range |
|---|---|---|---|---|
| Committed: PMOS 8 um, NMOS 3 um, switches 0.7/0.7 um, loads 0.8 x 0.8 um | -6.0, -17.6 ps | -5.5 ps | 481.7 ps | 123.5 ps |
| 1: switch PMOS 1.4 um alone | -7.4, -22.2 ps | -5.5 ps | 492.3 ps | 141.0 ps |
| 1: PMOS 12 um, switch PMOS 1.4 um, loads 0.72 x 0.72 um | -1.3, -5.6 ps | -7.0 ps | 520.9 ps | 143.5 ps |
| 1: PMOS 12 um, NMOS 3.8 um, switches 0.5/1.4 um (benched below) | -1.5, -6.9 ps | -7.5 ps | 487.7 ps | 125.6 ps |
| 2: loads switched on their channel side (gate on the output, source and drain on the local inverter), 0.8 x 0.8 um | -1.3, -3.6 ps | -5.3 ps | 487.4 ps | 83.8 ps |
| 2: the same with 1.0 x 1.0 um loads and an 11 um PMOS | -1.1, -4.0 ps | -6.5 ps | 522.3 ps | 123.3 ps |
| 3: PMOS switch alone, 0.7 um | -2.7, -7.9 ps | -5.1 ps | 465.0 ps | 88.8 ps |
| 3: PMOS switch alone, 1.0 um, PMOS 8.8 um, NMOS 2.2 um, loads 0.7 x 0.7 um | -1.4, -5.1 ps | -5.0 ps | 516.7 ps | 115.3 ps |
| 3: NMOS switch with PMOS-gate loads | -0.8, -1.7 ps | -5.2 ps | 469.0 ps | 40.6 ps |

Every design that settles the fine stage within the minimum delay and the range needs more PMOS at the stage input, because the PMOS must recharge the output stage's 37 um of gate as well as the loads. That extra input slows `mux_out`, whose own error after a step grows from -5.5 ps to -7 ps, and it delays the fall of `mux_out` that clocks the code register, so the select comes later still. Loads switched on their channel side settle well, but when switched off they still present their depletion capacitance, so a range of 1.2 coarse steps costs 40 ps of minimum delay. A single-device switch loses the part of the range that the slow tail of the output's fall gives through the output stage.

The point of design 1 with a 12 um PMOS, a 3.8 um NMOS and switches of 0.5 um (NMOS) and 1.4 um (PMOS) was committed as 5fab111 and run on the benches at ss, then reverted in 7f9967a:

| Figure at ss (schematic) | Committed netlists | Attempt 5fab111 |
|---|---|---|
| Intermediate delay (`steps`) | 7.72 ps | 10.45 ps |
| Shortest pulse over the period (`steps`) | 0.438 | 0.408 |
| Minimum delay (`line`) | 482.5 ps | 488.5 ps |
| Minimum delay at -40 C over the input range (`line`) | 541.9 ps | 546.0 ps |
| Fine range (`line`) | 1.217 steps | 1.226 steps |
| Least fine range over the input range and at -40 C (`line`) | 1.135 steps | 1.168 steps |
| Fine LSB (`line`) | 8.26 ps | 8.40 ps |
| Fine delay at code 15 over code 0, 800 and 500 MHz (line deck) | 123.6 and 138.7 ps | 125.7 and 131.0 ps |

The attempt's carry down read 10.3 to 10.4 ps and its step down 9.2 to 9.3 ps at every `ld` phase, against 2.9 to 3.7 ps for the step up and the carry up. The committed netlists read 7.6 to 7.7 ps for the carry down, 2.7 to 2.9 ps for the step down, 3.8 to 4.0 ps for the step up and 2.0 to 2.1 ps for the carry up, so the single loads above (phase 0, 2 ps step) follow the bench within 1 ps. The shortest pulse fell close to its 0.4 limit, because the larger PMOS raises `fine_out` earlier and so ends the high time at `clk_smp` earlier. Its other `steps` rows held (no missing or extra edge, an offset error of 1 tap, a reach of 19 taps, no late capture with a least margin of 174.7 ps, and a floor of 0.046 ps).

## What the fix needs

The row cannot be met in the fine stage. You should first make the code register turn the new select fully on, and the old one off, before the new tap rises at ss and 800 MHz. The remaining errors are then the low level of `mux_out` (about 5 ps early after a step down) and the fine stage's own memory (6 ps early at code 8). Both must be settled together, since the sizes that settle the fine stage load and slow the multiplexer output.

## Runs

The `steps` figures come from `signoff sim signoff/cosal.toml steps --corner ss` on commit 7f9967a (the committed netlists, the same as those of commit 0889b58, which gave the same 7.72 ps) and on commit 5fab111 (the attempt). The `line` figures come from `signoff sim signoff/cosal.toml line --corner ss` on commit 3563c49, which has the same netlists as 7f9967a, and with `--at sweep=0` on 5fab111. The single loads, the select sweep, the size sweeps and the fine delays at 500 and 800 MHz were scratch decks on the netlists of commit 3563c49 and on copies of its fine stage, built with the benches' own netlist functions (schematic, sign-off ss corner, 2 ps step). They were not kept.
