# Duty cycle of the sampler clock

The `steps` bench found the high pulse at `clk_smp` shorter than 0.4 of the period: 0.373 at tt and 0.36 at ss, with ff at 0.409 (schematic, `signoff sim signoff/cosal.toml steps`). The short pulse is a steady one, not a runt of a code load. Each coarse stage rises slower than it falls, because the PMOS of its second inverter (W = 5 um) is only twice the NMOS. A stage cuts the high pulse by 5.7 ps at tt and 10.5 ps at ss, and the stage that drives the selected tap, under the mux load, by 33 to 35 ps. The fine stage and the output stage take another 90 to 130 ps. The loss also grows with the fine code, because the fine stage's timed fall slows with each switched load more than its rise does (about 3.5 ps of high time per LSB), so the shortest pulse is the one at fine code 15 just before a carry up, or the one after a coarse step down, which also loses a coarse step from the low pulse before it.

## Fix

The output stage's low-threshold NMOS is 3.5 um wide instead of 7 um. The fall at `clk_smp` then comes later and gives the high time back after the mux, so the taps, the mux output and the code register's retiming window are as they were. The rising edge, the only timed one, is slightly faster, because the fine stage drives less gate and the output stage fights less. The fall at `clk_smp` takes 240 ps from 80% to 20% at ss (141 ps before) and settles within 15 mV of ground before the next rise at ss and 800 MHz (steady runs on the `steps` bench's netlist at fixed codes, schematic).

| Figure (steps bench, schematic) | tt | ss | ff |
|---|---|---|---|
| Shortest pulse over the period, before | 0.373 | 0.36 | 0.409 |
| Shortest pulse over the period, with the fix | 0.439 | 0.443 | 0.455 |

The shortest pulse with the fix is a high pulse at 800 MHz in every corner: at tt and ff the one at fine code 15 before a carry up (548 ps and 569 ps), at ss one around a coarse step down to code 0 (554 ps), whose move is split over two edges as described below.

The line bench's rows still hold. The minimum delay at ss is 515 ps (531 ps before) and 382 ps at tt (395 ps). The mean fine LSB grew by 3%, to 10.75 ps at ss and 8.96 ps at tt, and the fine range is 1.72 coarse steps at ss and 1.89 at tt. The LSBs near fine code 0 are larger than those near 15 (at tt and 800 MHz a carry up moves the edge 12 ps and a carry down 1.2 ps the wrong way), and with the 3% the first seven now exceed the coarse step at tt as well as at ff. A carry down there moves the edge 1.2 to 1.5 ps later instead of earlier (up to 6.5 ps at ff), which the design review's finding on the carry value already covers.

## Attempts not adopted

The first attempt balanced the coarse stages instead (second-inverter PMOS W = 6 um in every stage and in the receiver's output inverters) and took the output stage's NMOS to 3.5 um. The high and low times at `clk_smp` came to 0.44 to 0.46 of the period at tt, ss and ff. But the taps then stay high longer, which shortens the window in which `cosal_codereg` may switch the selects, and at ss the switch landed on a tap edge from 650 to 800 MHz. At 650 MHz a coarse step moved the first edge by 79 ps and the next by 9 ps.

A weaker fine-stage PMOS (4 to 5 um instead of 8 um) restores the high time as well, but the fine stage's output then no longer recharges at fine code 15 within the low phase (1.29 V of 1.71 V at ss and 800 MHz with 4 um), so the edge's delay depends on the previous pulse and the fine range collapses (78 ps from code 0 to 15 at ss). With 8 um it reaches 1.64 V there. A stronger fine-stage NMOS (3.5 um) added only 4 ps of high time.

## Code register window at the slow corner

The fix leaves the retiming of the selects unchanged, and at ss and 800 MHz the selects still change too late. At lock code 0 a coarse step down must switch from tap 1 to tap 0 between the fall of tap 1 and the next rise of tap 0, a window of 471 ps. The chain takes 644 ps (one load phase of the `steps` schedule with the internal nodes saved, before the fix, schematic): 148 ps from tap 1 to the fall of the mux output, 283 ps from there to the bank clock, 152 ps to the select line and 61 ps to the local select complement in the mux. The coarse steps and carries there therefore spread their move over two edges (intermediate delay 12 to 54 ps, `steps` bench at ss). At 650 MHz the window is long enough, and the move left on the following edge is 1.6 ps or less.

## Runs

Every figure here is from the schematic. The shortest pulses before the fix (0.373, 0.36 and 0.409) are those of the CI run of commit bc84985. The other figures come from runs that were not recorded, made on the netlists just before and just after the fix (commits 0238c3a and 3fe33ff), or on copies of them carrying one attempt's change. In the later CI run of commit daee80e, with the stronger fine and output stages described in the note on the minimum delay at the cold slow corner, the shortest pulse is 0.463, 0.424 and 0.460 of the period at tt, ss and ff (steps bench).
