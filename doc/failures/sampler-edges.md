# Edges and duty cycle at the sampler clock

The output stage drove `clk_smp` with a 24 um PMOS and a 3.5 um low-threshold NMOS. The weak pull-down was chosen to give back, through a late fall, the high time that the coarse stages and the mux take away (see the note on the duty cycle of the sampler clock). At ss and 800 MHz the fall then took 210 to 240 ps from 80 to 20%, against the 150 ps edge budget of the output stage. The line bench's new code sweep (below) read the fall at 167.6 ps at every coarse code at tt as well, with the rise at 100 ps.

## Fix

The output stage now has a regular-threshold NMOS of 9 um, because its edge, the fall at `clk_smp`, is not timed and needs no low threshold. Its PMOS is 28 um, wider than the NMOS alone would need, so the stage's trip point stays high and gives some high time back. The fine stage keeps its 8 um PMOS and takes a 3 um low-threshold NMOS. The low threshold lets the fine stage trip early on the slow rise of the mux output, which gains high time and takes 10 to 27 ps off the minimum delay, and the narrower width holds the fine range at ss. Neither the coarse stages nor the mux were changed.

| Figure (`line` bench with the code sweep, schematic) | tt | ss | ff | ss, -40 C, 0.9 V, 200 mV |
|---|---|---|---|---|
| Slowest rise and fall at fine code 8, every coarse code that crosses both levels | 96.2, 89.2 ps | 157.9, 144.1 ps (codes 0 to 19 at 800 MHz) | 75.8, 59.9 ps | 139.3, 119.8 ps (codes 0 to 8 at 800 MHz) |
| Rise and fall at the lock codes | 95.7, 89.0 ps | 126.6, 127.8 ps | 75.0, 59.6 ps | 118.5, 106.9 ps |
| Lock codes at 800 and at 500 MHz | 3, and 8 and 9 | 1, and 5 | 6 and 7, and 13 and 14 | 0, and 4 and 5 |
| Largest duty error at the lock codes, 800 and 500 MHz | -63.8 ps (5.11%), -92.6 ps (4.63%) | -75.1 ps (6.01%), -104.5 ps (5.23%) | -35.2 ps (2.81%), -48.7 ps (2.43%) | -296.4 ps (23.7%), -277.4 ps (13.9%) |
| First coarse code whose peak at `clk_smp` stays under 90% of the supply, fine code 8, 800 MHz | none | 19 | none | 7 |
| Minimum delay (368.0, 496.3, 257 and 572.5 ps before) | 350.9 ps | 485.9 ps | 241.2 ps | 545.3 ps |
| Fine range | 1.54 steps | 1.33 steps | 1.61 steps | 1.56 steps |
| Fine LSB | 7.4 ps | 8.4 ps | 6.2 ps | 8.9 ps |

The duty error is the 50% fall less the 50% rise less half a period, so a negative error is a short high time.

## What is still open

Both edges now meet the budget at fine code 8, but the high time at `clk_smp` is short. Each coarse stage takes about 6 ps of high time at tt and 10 to 11 ps at ss, and at ss with -40 C the receiver, the first coarse stage and the mux together take about 180 ps before the fine stage. The fine and output stages can give back only what their edges allow. A slower fall at `clk_smp` breaks the edge budget, and a weaker fine-stage PMOS or stronger fine-stage NMOS shrinks the fine range below 1.2 coarse steps at ss. A runt at 800 MHz and ss past coarse code 20 is the one already described in the note on the runt pulses past coarse code 20, and the sweep finds it again as a swing figure.

The duty error at the lock codes is therefore over 5% of the period at tt and 800 MHz by a hair (5.11%), at ss (6.01% at 800 MHz, 5.23% at 500 MHz) and far over at ss with -40 C (23.7%). At 800 MHz the short pulse also becomes a runt at the high coarse codes: at ss the peak at `clk_smp` stays under 90% of the supply from code 19 (the runt of the note on the runt pulses past coarse code 20, now a few codes earlier), and at ss with -40 C from code 7. At ss with -40 C the pulse at coarse code 0 and fine code 15 peaks at 80% of the supply (1.37 V, against 1.20 V before), and its rise takes 191 ps. At ff every row of the sweep is met. Neither frequency's lock codes run into the runts at tt or ss, but the swing rows are judged at every code, so both figures stay unmet until the coarse stages give back their high time.

## Attempts not adopted

Each attempt changed only the fine and output stages. The duty errors are from steady runs of the line bench's netlist at fixed codes (six periods, the fifth measured) at coarse code 0, at fine codes 0, 8 and 15, 800 MHz.

| Fine PMOS, fine NMOS, output PMOS, output NMOS | Corner | Duty error, fine 0, 8, 15 | Slowest fall | Why not adopted |
|---|---|---|---|---|
| 8, 3.5, 24, 3.5 low threshold (before) | ss, -40 C | -207, -253, runt | 206 ps | fall over budget |
| 8, 3.5, 24, 8 | ss | -59, -86, -98 ps | 153 ps | short high time |
| 8, 3.5, 24, 8 | ss, -40 C | -280, -333 ps, runt | 119 ps | short high time, runt at fine 15 |
| 8, 3.5 low threshold, 24, 8 | ss, -40 C | -221, -256, -282 ps | 132 ps | short high time |
| 4, 3.5 low threshold, 24, 8 | ss, -40 C | -114, -100, -62 ps | 163 ps | fall over budget |
| 5, 5 low threshold, 24, 8 | ss, -40 C | -115, -110, -87 ps | 150 ps | short high time at -40 C |
| 4, 3.5 low threshold, 32, 9 | ss | +117, +167, +258 ps | 216 ps | the fine stage does not recharge at fine 15 at ss (89% of the supply), fall over budget |
| 7, 3.5 low threshold, 28, 9 | ss | +5, -6, -1 ps | 147 ps | fine range 1.13 coarse steps at ss |
| 8, 3.5 low threshold, 28, 9 | ss | | | fine range 1.19 coarse steps at ss |
| 8, 3 low threshold, 40, 7.5 | ss | -5 ps at fine 8 | 165 ps | fall over budget |
| 8, 3 low threshold, 40, 8 | ss | -13 ps at fine 8 | 158 ps | fine range 1.14 coarse steps at ss |
| 8, 3 low threshold, 40, 8, fine loads 20% larger | ss | | | fine range 1.18 coarse steps at ss |

The 7 um fine PMOS read -6 ps at fine code 8 on a first edge, but the line bench's fine range, taken a few periods in, fell to 1.13 steps because the fine stage output no longer recharges fully at fine code 15. The wider output PMOS raises the output stage's trip point, so the fine stage output swings less before `clk_smp` turns, and the fine range shrinks with it.

## Code sweep of the line bench

With the deck parameter `sweep` at 1, the line bench steps the codes in one transient for each of four passes: fine codes 0 to 15 at coarse codes 0 and 1 (800 MHz), coarse codes 0 to 31 at fine code 8 (800 and 500 MHz) and coarse codes 0 to 31 at fine code 15 (800 MHz). Each code is held for two periods, and the second is measured. The select and fine sources are pulse sources behind the same 1 kohm resistors as the static codes. The bench prints every code's delay from `clk`, both edges, duty error and swing, and judges these figures:

| Figure | Meaning |
|---|---|
| `smp_rise_max_ps`, `smp_fall_max_ps` | slowest 20 to 80% edge at fine code 8, every coarse code, both frequencies |
| `smp_duty_error_800_pct`, `smp_duty_error_500_pct` | largest duty error as a magnitude, in percent of the period, over the coarse codes that lock at that frequency |
| `smp_duty_error_max_pct` | the larger of the two |
| `smp_peak_min_pct` | lowest peak of `clk_smp` in a period over every code, in percent of the supply |
| `smp_dip_min_pct` | least fall of `clk_smp` below the supply in a period over every code, in percent of the supply |

A code locks at a frequency when its delay at fine code 8, moved by the fine range measured in the first pass (from coarse code 0 for code 0, from coarse code 1 for the others), covers half a period. A crossing is measured only where the waveform shows that it exists, so a pulse that misses a level reads as an edge of a whole period or a duty error of 100%, and the run is not voided. The edges at fine code 15 and in the fine pass are printed but not judged.

The sweep was checked on a synthetic deck with ideal pulses in place of the blocks (100 ps edges, a high time 30 ps short of half a period): it read 60 ps for both edges and -30 ps of duty error at every code, also with the rise 2 ps after the start of each window, and with the pulse's top at 0.8 V it read a peak of 44% and a runt at every code, with no measure failing. The decks were scratch copies and are not kept. Before the search started ahead of the window, the ff run read one false runt in the fine pass (coarse code 0, fine code 3), whose rise fell 2.5 ps after the window opened; that slot is not judged, and no judged figure of that run changed.

## Runs

The figures after the fix come from `signoff sim signoff/cosal.toml line --corner CORNER --at temp=T --at cm=0.9 --at swing=S --at sweep=1` on the netlists of commit 991e011 with the bench of commit 333f5d5 (schematic), one run for each column, each taking 746 to 939 s of CPU with the machine loaded. The input range at tt and ss was run without the sweep (`--at cm=0.6,1.2 --at swing=0.2,0.4 --at sweep=0`): the least fine range is 1.51 steps at tt and 1.29 steps at ss (0.6 V, 400 mV), and the minimum delay at most 351.1 and 486.5 ps. The other cold input points were not run with the sweep. The figures before the fix at tt come from the first version of the sweep on the netlists of commit 7e2e4a5, run outside `signoff` on its deck. The attempts come from steady runs at fixed codes and from plain line bench runs on copies of the netlists, each with one attempt's sizes, which were not recorded.
