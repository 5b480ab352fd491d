# Minimum delay at the cold slow corner

At ss, 1.71 V and -40 C the loop delay at minimum code was 589.2 ps against 575 ps, with common mode 0.9 V and 200 mV a side (`line` bench, schematic). It is timed from `clk`, so it covers the mux (241 ps), the fine stage (179 ps) and the output stage (169 ps). The mux is slow there because the rising edge of its output passes the low-threshold NMOS switches fast only up to about 0.85 V, and the regular-threshold PMOS switches carry the rest slowly. The fine stage switches in that slow part.

The same run could not measure the fine range. At coarse code 1 and fine code 15 the mux output peaks at 1.45 V, the fine stage output falls only to 0.3 V, and `clk_smp` peaks at 0.66 V, so it never crosses half the supply. This is a runt, not a short simulation window, so a longer transient or a later edge would not help. The whole run was then void, which left the cold rows unmeasured.

## Fix

The fine stage's NMOS is 3.5 um wide instead of 3 um, and the output stage's PMOS is 24 um instead of 18 um. Both drive the timed edges (the fall at the fine stage output and the rise at `clk_smp`). The mux, and so the load on the taps and the step from tap 0 to tap 1, are unchanged. The output stage's NMOS stays at 3.5 um.

| Figure (`line` bench, schematic) | Before | After |
|---|---|---|
| Minimum delay, ss, 1.71 V, -40 C, 0.9 V, 200 mV | 589.2 ps | 563.2 ps |
| Minimum delay, ss | 515.3 ps | 488.5 ps |
| Fine range, ss | 1.72 steps | 1.40 steps |
| Fine range, ss, 1.71 V, -40 C, 0.9 V, 200 mV | not measured | 1.70 steps |
| Fine LSB, ss | 10.75 ps | 8.78 ps |
| Output stage rise, 20 to 80%, ss | 140 ps | 112 ps |
| Fine range, tt | 1.89 steps | 1.62 steps |
| Fine range, ff | 2.11 steps | 1.71 steps |
| Minimum delay, tt | 382 ps | 362 ps |

The fine range shrinks because the stronger NMOS discharges the same switched loads faster, so the range is now 1.37 coarse steps at ss with 0.6 V common mode, the least of the input range.

The high time at `clk_smp` grows, because its rise now comes earlier while its fall is unchanged. In a steady run at coarse code 1, fine code 15 and 800 MHz on the same netlists it is 628 ps at ss (544 ps before) and 618 ps at ff (576 ps). The low time at coarse code 0 is the shorter one now, 581 ps at ss and 589 ps at ff, which is still 0.46 of the period.

At the cold slow corner the pulse at fine code 15 stays weak. With 0.9 V common mode and 200 mV a side `clk_smp` peaks at 1.20 V there, and the fine range reads 145 ps against 117 to 127 ps at the other inputs, because the fine stage output does not settle between edges.

## Attempts not adopted

Each was tried on the cold case alone (ss, 1.71 V, -40 C, 0.9 V, 200 mV), from the committed netlists.

| Change | Minimum delay | Fine code 15 |
|---|---|---|
| Second-level mux PMOS 6 um | 601.8 ps | runt, 0.40 V |
| First-level mux PMOS 5 um | 580.2 ps | crosses, 1.10 V peak |
| First-level mux NMOS 3 um | 604.2 ps | runt, 0.41 V |
| Fine stage NMOS 4 um | 570.3 ps | crosses, 1.29 V peak |
| Output stage PMOS 24 um | 574.6 ps | runt, 0.72 V |
| Fine stage NMOS 4 um, output stage PMOS 24 um | 554.2 ps | crosses, 1.50 V peak |

Wider mux switches add more drain capacitance on the local nodes and the mux output than they take off in resistance, and the first-level ones also slow every tap (7 ps more from tap 0 to tap 1 with 5 um PMOS). A fine stage NMOS of 4 um with the 24 um output stage leaves a fine range of 119 ps at ss, only 1.27 coarse steps.

## Runs

The table's figures come from `line` bench runs (schematic) on the netlists just before and just after commit 9c8eb0c, which were not recorded. The figures after the fix at ss, tt and ff agree with the CI run of commit 94c99d5 to the digits that run gives (488 ps and 362 ps of minimum delay, fine ranges of 1.40, 1.62 and 1.71 steps, a fine LSB of 8.8 ps at ss). The high and low times come from steady runs on the netlists of commit 9c8eb0c, and the attempts from copies of the netlists before it, each with one change. Neither was recorded.
