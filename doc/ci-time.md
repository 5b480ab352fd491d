# CI time

In CI's `signoff run signoff/cosal.toml`, every bench runs at the three corners, once more for each point of a row's `at` list and for each mismatch sample, and each planted fault runs its own row again at every corner on the patched netlists. Rows that name the same bench at the same corner and point share one run. A machine with two cores gives CI the same 120 minutes, so the whole run must stay under about 13,000 s of CPU time. The CI run of commit daee80e took 25,014 s. The CI run of commit 6b5dcac took 40,206 s, because the `steps` bench had gained its `ld` sweep at every corner and 5 ps steps at 500 and 650 MHz (about 14,400 s in all), and the transistor loop runs took about 13,100 s on a machine loaded well past its cores.

## Runs and CPU time

CPU time a run was measured here at tt with `signoff sim signoff/cosal.toml BENCH --corner tt` (with `--samples 0` for the detector), on the schematic, while other jobs shared the machine. A total is the runs in CI times the CPU time a run, so it is an estimate.

| Bench | Runs in CI | CPU a run before (s) | CPU a run now (s) | Total before (s) | Total now (s) | Source of a run's figure |
|---|---|---|---|---|---|---|
| `model` | 3 | 998 | 817 | 2,994 | 2,451 | measured |
| `model`, fault `fine_polarity` | 3 | 1,150 | 985 | 3,450 | 2,955 | now measured, before estimated |
| `loop`, fit, model run and replay | 3 | 990 | 850 | 2,970 | 2,550 | estimated from the `model` bench |
| `pd`, 30 samples at each corner | 90 | 33 | 15 | 2,970 | 1,350 | measured without mismatch, in the fit |
| `pd`, row `pd_offset_budget` | 3 | | 15 | | 45 | measured |
| `pd`, fault `pd_one_sided_skew` | 90 before, 3 now | 33 | 15 | 2,970 | 45 | measured on the patched netlist |
| `line`, every `at` point | 21 | 145 | 83 | 3,045 | 1,743 | measured, nominal at tt and ss |
| `supply` | 3 | 804 | 535 | 2,412 | 1,605 | measured, now at tt and ss |
| `logic`, with fault `coarse_underflow` | 2 | 6 | 6 | 13 | 13 | measured |
| `loop`, transistor runs | 3 | | | 8,914 | | CI run of daee80e |
| `steps` | 3 | | | 4,587 | | CI run of daee80e |

The `line` runs are 3 at the corners, 12 for the rows over the input common mode and swing (4 points at 3 corners), and 6 for the rows at ss and -40 °C. The `pd` bench's offset and dead-zone rows share their 90 runs.

Every bench but the transistor loop and `steps` comes to 20,824 s here before the changes and 12,757 s now. Before the changes, the same benches took 11,513 s in the CI run (25,014 s less the transistor loop and `steps`), so the figures here read 1.8 times CI's. Scaled by that factor, these benches should take about 7,050 s in CI now, of which the three fits and fitted loops take about 4,400 s. With the transistor loop and `steps` as they ran in CI, the whole run would still take about 20,600 s.

## Levers taken

| Lever | Bench | Saving a run at tt | Accuracy check |
|---|---|---|---|
| The skew fault runs `pd_offset_budget` (nominal, -5 to 5 ps) in place of the 30-sample row | `pd` | 87 runs in CI | The patched detector reads -14.4, -18.2 and -10.4 ps at tt, ss and ff, so the fault fails the row at every corner. Today's detector reads -0.44, 0.68 and 0.19 ps. |
| 5 ps steps in place of 2 ps, and the search runs stopped 0.6 ns earlier | `pd`, and the detector block bench of the fit | 33 s to 15 s | Without mismatch the thresholds move by 0.09 ps or less at tt, ss and ff, within the search's own resolution of 0.1 ps. On six mismatch samples at tt the offset moves by 0.085 ps or less. Stopping earlier alone changed no figure. |
| 5 ps steps in place of 2 ps | divider block bench of the fit | 134 s to 52 s | The divider's fitted delays move by 0.07 ps or less at tt and ss. |
| 4 ps steps in place of 2 ps | `line` | 145 s to 83 s (tt and ss) | Every figure moves by 0.03 ps or less at tt and ss, except `delay_max_ps`, which reads 1.5 ps longer at tt and 1.1 ps at ss (2,594 and 3,442 ps against at least 1,100 ps). |
| One ripple period (100 ns) in place of two | `supply` | 804 s to about 535 s | The ripple period holds exactly 50 input periods, so the second period repeated the same phases. `jitter_pp_ps` reads 24.321 ps at tt (24.322 ps over two periods) and 27.35 ps at ss (27.4 ps in the CI run). |
| 2 ps steps in place of 1 ps | fitted loops of the `model` bench | 109 s to 70 s | `lock_cycles_500` and `lock_cycles_800` stay at 100 and 97 at tt and ss. `model_phase_error_500_ps` and `model_phase_error_800_ps` move by 0.4 ps or less. |

The fitted tables of the `model` bench were compared at tt and ss against a run of commit 84ff932 at the same corner. The line's tables are unchanged, the detector's parameters move by 0.17 ps or less and the divider's by 0.07 ps or less, and every `fit_*` figure is within 0.1 ps. The `fine_polarity` fault is still caught: on the patched netlist at tt no lock is held within the run, and `lock_cycles_500` reads 292 against the limit of 256.

## Levers tried and not taken

- A 10 ps step on the line block benches halves their CPU time, but each coarse stage reads 0.3 ps slower, so the stand-in path at coarse code 31 comes out 8.7 ps longer, and the multiplexer's tables move by up to 1.6 ps.
- Holding each code for 1.5 periods in place of 2 cuts the line block benches by a fifth, with each edge taken as the first of its sense after the settling time. The codes then change at the input's fall as well as its rise, and the multiplexer's fall table moved by 0.2 to 0.5 ps at 12 codes and by 9.6 ps at code 16.
- A 5 ps step on the TDC block bench saved nothing, because its step is set by the truncation error, not the largest step.

## Third round

These levers were taken after the CI run of commit 6b5dcac. The savings are estimates from that run's own CPU times. The CI run of commit 75dc587, which has all three, took 32,900 s and 87 minutes: the `steps` bench 12,053 s, the transistor loop runs 11,096 s, and the block benches, fits and model runs of the `model` and `loop` benches 2,819 s, with the `fine_polarity` fault's runs of the `model` bench on top.

| Lever | Bench | Estimated saving in CI | Accuracy check |
|---|---|---|---|
| 200 steps a reference cycle (6.25 ps) in place of 5 ps | `loop`, transistor runs | about 2,000 s of 13,100 s | Run once at every corner (`doc/loop-time-step.md`). Every figure is within 0.5 ps and one cycle of the 5 ps runs, and the relock paths are the same. The accepted time points fell by 19%. |
| The `model` and `loop` benches of one corner share the block decks' runs, under a digest of the decks with each included file taken by its contents and its comment lines left out | `loop` | about 2,670 s (the loop bench's block benches, about 890 s a corner) | Nothing is simulated differently. The `model` bench at tt was run twice with `signoff sim` on commit 962d43b: the second run read the first one's block runs, printed the same figures, and took 71 s of CPU in place of 860 s. The digests of the two benches' decks in the CI run of 6b5dcac are equal at tt. A fault's patched netlist gives another digest, so the `fine_polarity` fault runs its own block decks. The sharing was removed later (below). |
| The `ld` sweep runs at ss only, and at every corner the capture of each load in the load decks is judged against the same 100 ps margin | `steps` | about 1,800 s (17 sweep decks at tt and at ff, about 18% of the bench there) | The sweep decks at ss are unchanged. The load decks are the same decks with two more vectors saved. |

Tried and not taken:

- 250 steps a cycle in the `steps` bench (8 ps at 500 MHz, 6.15 ps at 650 MHz, 5 ps at 800 MHz). The 500 MHz load deck stopped at 63.2 ns with "Timestep too small" (trouble with node `vcode_init#branch`) at tt and again at ss, so every deck keeps a largest step of 5 ps.
- `.options bypass=1` on a sweep deck of the `steps` bench at tt (schematic, 800 MHz, 4.7 ns). It cut the analysis time by 12% to 23% against two runs without it, but moved the rises of `mux_out` by up to 1.0 ps and the rise of `capture` by 1.4 ps, and `capture` fell once more before the deck's end.
- The front end is no lever. With the kit's settings in `.spiceinit` (`ngbehavior=hsa`, `ng_nomodcheck`), subcircuit expansion and parsing of the full line netlist take about 6 s a run. Without them they took 54 s on the same deck.

## Block runs no longer shared

The sharing of block runs between the `model` and `loop` benches was removed again. A bench's figures must come from its own run, and with the shared folder one bench's fit could come from the other bench's block runs. Each bench now runs its own block decks in its own run folder, so the loop bench pays for its block benches again at every corner.

The fit has also grown. It runs the line at every fine code at 800 MHz as well, with each code held for three periods and the real TDC and code register in place (`doc/failures/relock-steps-ss.md`), and the loop bench's model runs take 0.25 ps steps in place of 1 ps. The CPU times below are from single runs on commit acca868 (schematic and model), on a machine less loaded than for the figures above, so compare them with each other only.

| Run | Command | CPU |
|---|---|---|
| `model` bench, tt | `signoff sim signoff/cosal.toml model --corner tt -j 2` | 575.7 s, of which the 800 MHz fine sweep 277.1 s, the coarse sweep 118.8 s, the 500 MHz fine sweep 65.8 s, the detector, TDC and divider benches 72.6 s, the two fitted loops 41.5 s |
| `model` bench, tt, fault `fine_polarity` (patched copy) | the same, in a patched copy of the tree | 624.2 s |
| `loop` bench, ss, block benches, model run and replay at 1 ps (commit fbeb91a) | `signoff sim signoff/cosal.toml loop --corner ss -j 2` | 584.9 s (`model_cpu_s`) |
| model lock run and replay at 0.25 ps, ss | script outside the repository on the block runs of the run above | 94.0 s and 137.7 s, against 30.2 s and 52.5 s at 1 ps in the loop bench run above |

So a fit with its fitted loops costs about 580 s at tt, and the loop bench's block benches, model run and replay about 770 s, in each of three corners for each bench.

## Why 13,000 s is out of reach

The two benches that simulate the whole line on transistors set the floor. The transistor loop runs must cover each corner's cold start to lock plus 32 locked cycles, and the relock run, at 200 steps a cycle or more, which came to 11,096 s in the CI run of 75dc587. The `steps` bench's three load decks a corner hold 23 loads and a window with no load at 5 ps steps, and with its TDC decks and the sweep at ss it came to 3,792, 4,337 and 3,924 s at tt, ss and ff. No load or frequency can be dropped. Those two alone are about 23,000 s before the fits, the fault runs and the block benches. Meeting 13,000 s would need a cheaper simulator or a step that the design review does not allow, so the total stays in the pending list with its best figure.

## Levers left

- The line block benches are three quarters of a fit now (612 s of 817 s at tt), and they run at their largest step of 5 ps all the way. A schedule that changes the codes at one phase of the input but in less than two periods would need each setting's wait to follow its tap's phase at the corner.
- The `fine_polarity` fault reruns the whole `model` bench at every corner. The patched netlist also fails the `line` bench's row `fine_range` (-1.59 steps at tt against at least 1.2), so a fault entry aimed at that row would cost 3 runs of about 83 s in place of 3 of about 985 s. The patch's own text names the model bench, so the fault was left as it is.
- The loop bench's own fitted runs take 0.25 ps steps, because its replay is held to the transistor relock step by step and the detector's dead zone at ss is about 1 ps wide.
- The 800 MHz fine sweep with the real TDC and code register costs about 4.5 times the sweep with their copies (277 s against 60 s). In the hand runs the gated-off TDC gave the skew and the code register most of the path, so smaller copies of just those parts might replace the real blocks, once they are shown to give the same tables.

## Fourth round: the same machine before and after

The CI run of commit 2ebae84 (the landed state before this round) was repeated here on a clean clone with an empty HOME, beside `../shared`, as the reference for this round. It finished green in 9,485 s (158 minutes) and took 44,549 s of CPU. The machine was not quiet during that run: from about 65 minutes in, four crossing runs (two simulations each, at nice 5) and the design runs of the `phase` and `supply` benches shared its 8 cores, so the load average stood at 11 to 19 against 11 to 13 for CI alone. Its wall time is therefore longer than a quiet run, and the CPU time of the benches that ran late (the `steps` bench above all, 2,128, 2,570 and 2,274 s at tt, ss and ff against 1,355, 1,616 and 1,415 s in the CI run of commit 33c4a98) is inflated by the shared caches, so the CPU saving below is measured against a reference that reads high.

| Part of the reference run | CPU or wall time |
|---|---|
| `loop` bench, cold start, relock run, and fit with model runs (tt, ss, ff) | 1,090, 1,393, 1,050 s; 1,026, 1,384, 974 s; 1,137, 1,524, 1,089 s |
| `model` bench, of which the noise estimate (tt, ss, ff) | 1,291 (468) s, 1,162 (370) s, 1,495 (637) s |
| `steps` bench (tt, ss, ff) | 2,128, 2,570, 2,274 s |
| Fault `fine_polarity`, `model` bench on the patched netlist (tt, ss, ff) | 804, 762, 803 s, with no noise estimate, because the fitted 800 MHz loop never locks |
| `signoff/cosal.toml`, rows, then faults (wall) | 6,796 s, then 1,042 s |
| `signoff/cosal_pd.toml`, row, then fault (wall, after the first configuration) | 798 s, then 770 s |

The 20,240 Newton iterations and 5,180 time points of the first 30 ns of the typical cold start are the same with the controller of commit 33c4a98 and with today's restructured controller (134.7 and 130.3 s of analysis time, one hand run each of the same deck), so the growth of the transistor loop runs since the CI run of commit 33c4a98 (737 and 987 s at tt then) is not in the bench.

### Levers taken

| Lever | Saving in CPU | What it changes |
|---|---|---|
| Fault `pd_layout_detour` aimed at `pd_offset_budget_drawn`, a nominal offset row of the drawn detector at tt, ss and ff (plus or minus 5 ps, the plan's share for the detector), in place of `pd_window_corners` | 87 extracted detector runs, about 3,300 s | The patched layout reads -4.10, -8.62 and -2.38 ps at tt, ss and ff (`signoff sim signoff/cosal_pd.toml pd --samples 0` on a patched copy), so it is caught at ss. The clean detector reads -1.01, -4.52 and -0.09 ps. |
| Row `pd_window_corners` moved from `signoff/cosal_pd.toml` to `signoff/cosal.toml`, where the same extracted detector already runs the same 30 samples at tt, ss and ff for `pd_offset` and `pd_deadzone` | 60 extracted detector runs, about 2,300 s | The row, its figure, samples and seeds are unchanged. `pd_window` at tt stays in the detector's own configuration. |
| Fault `fine_polarity` aimed at `lock_500_typical`, row `lock_500` at tt alone | two `model` bench runs, about 1,570 s | The patched model reads 292 cycles at tt, against 256. |
| The steps bench's rows first among the project rows, the `phase` and cold supply rows next | wall time | signoff starts runs in the order of the rows, and in the reference run the `steps` bench, the longest of the project rows, started 77 minutes in. |
| Both configurations side by side (`make signoff`), each log printed once both end | wall time | The detector's configuration ran for 26 minutes after the first one ended in the reference run. |
| The `steps` bench at the same priority as every other run, in place of nice 10 | wall time | It was lowered when the transistor loop runs were the last to end. It now starts about 24 minutes in, after the runs of the specification's own rows, and under nice 10 the shorter deck runs beside it took most of the cores, so its three simulations ran at about a third of a core each (a first attempt at the after run, below). |
| The fit's 800 MHz fine sweep started first among its block benches | wall time, about 60 s of each fit | It holds the real TDC and code register and is the longest block bench (266 s at tt against 149 s for the coarse sweep); started third, it ended each fit about 60 s after the rest. The model and loop benches both fit, so both start their fitted loops sooner. |

### Runs added

| Run | CPU |
|---|---|
| `phase` bench, 30 samples at ss and 30 at ss with -40 C | about 1,860 s (about 31 s a run, `signoff sim` on a loaded machine) |
| `supply` bench at ss with -40 C | about 200 s |
| The lock code search of the `supply` bench, four probes at each of four runs | about 150 s |

### The run after

The CI run of commit 6b90dfd, on a clean clone with an empty HOME beside `../shared`, with nothing else running on the machine, finished green in 4,215 s (70.3 minutes) and took 30,497 s of CPU: 55.6% of the reference's wall time and 31.5% less CPU (33% less than the 45,463 s of the CI run of commit 2ebae84 at review). Part of the CPU saving is the reference's load, which inflated the CPU time of every run that shared the machine with the crossings; the levers above account for about 7,200 s of it.

| Part of the run of commit 6b90dfd | CPU or wall time |
|---|---|
| `loop` bench, cold start, relock run, and fit with model runs (tt, ss, ff) | 722, 970, 914 s; 692, 958, 884 s; 756, 1,076, 945 s; 2,836, 2,835 and 2,992 s of wall time |
| `model` bench, of which the noise estimate (tt, ss, ff) | 1,058 (339) s, 963 (275) s, 1,210 (463) s |
| `steps` bench (tt, ss, ff) | 1,656, 1,994, 1,748 s |
| `phase` bench, 60 runs | 2,150 s of elapsed time, as ngspice reports it, so the CPU time is at most that |
| `supply` bench, four runs with the lock code search | 978 s of elapsed time |
| Fault `fine_polarity`, `model` bench on the patched netlist at tt | 640 s of CPU, 331 s of wall time |
| `signoff/cosal.toml`, rows, then faults (wall) | 3,803 s, then 334 s |
| `signoff/cosal_pd.toml`, row, then fault (wall, beside the first) | 400 s, then 70 s |

The `steps` bench started 24 minutes into the sign-off and its corners ended at 44 to 49 minutes, and the `loop` bench's three corners at 47 to 49 minutes (the times of their logs); the line bench's code sweeps for the rows at `clk_smp` then ran to 63 minutes and the faults to 69. The code sweeps, started last, are now the tail of the rows. Memory peaked at about 20 GB of the machine's 24 GB (free, read every 30 s), when the three `steps` corners ran beside the six transistor loop simulations.

A first attempt at this run (commit a8cb0a6) did not finish: the crossings ran beside it, at the lowest scheduling class, and although they took little CPU they held about 4 GB, so the kernel's out-of-memory killer stopped the relock run of the `loop` bench at ss, which voided its rows. It was stopped at 52 minutes, and it showed the `steps` bench's three simulations at about a third of a core each under nice 10. The crossings now run only on a machine that CI does not share.

### Levers not taken

- Starting the transistor cold start beside its own fit. The relock run needs the model's lock code, so it still waits for the fit, and it is the longer of the two (1,393 against 1,090 s at tt), so the bench would end no sooner.
- Moving the noise estimate into a bench of its own. The locked row `random_jitter` reads `model.rj_ps`, which only a bench named `model` can print, and in the fault's rerun the estimate does not run anyway.
- Restoring trtol to 7 in the transistor loop with `xtrtol`. At the loop's step cap the step is already set by the cap (`doc/loop-time-step.md`).
- Running the `steps` bench's ld sweep at ss beside its three load runs, which need only the TDC readings that the sweep also starts from. It would take the sweep, about 8 to 10 minutes, off the slow corner's chain; the run above was under 80 minutes without it, so it was written and put back untested.

## Fifth round: the detector bench read after six held cycles

The detector bench reads every decision of its threshold search in the sixth cycle of a held phase, so each probe is a run of about 7.8 ns in place of about 3 ns, and row `pd_window_120` adds 90 samples at ss. The CI run of commit 35e21ee, as the project's CI printed it, took 5,718 s (95 minutes) and 44,530 s of CPU, against 4,215 s and 30,497 s for commit 6b90dfd. In the CI run of commit eabaca8 on this machine (a clean clone, empty HOME, while other runs shared the machine; 6,139 s and 44,056 s of CPU), the detector's 90 runs at the three corners ran from 4 to 42 minutes, so the `steps` bench started 42 minutes in, and the 90 further samples at ss ran from 82 to 91 minutes, with the cold row's 30 after them. A run of the detector bench at ss takes 38.5 s of CPU without mismatch on a quiet machine (`signoff sim signoff/cosal.toml pd --corner ss --samples 0`), 12 probes of about 3 s.

### Lever taken

| Lever | Saving | Accuracy check |
|---|---|---|
| The search starts 6.4 ps either side of equal edges, and moves a bracket's end out to twice the span, up to 25.6 ps, only where that end still stands on the edge once both brackets have narrowed | 11.9 probes a run on average over the 213 detector runs of the CI run of commit eabaca8, 9.9 over the same 213 runs of `signoff sim signoff/cosal.toml pd -j 8` on commit 4db261d, of which 10 widened; about a sixth of the detector's CPU | The search still ends at 0.2 ps. At tt, ss and ff without mismatch the offset reads 1.44, -0.06 and 1.96 ps (1.46, -0.06 and 1.98 ps on the tree of commit 95cb97a, with the fine stage before its load PMOS went to 1.5 um). The unit tests run the search on ideal edges with a threshold outside the first span, both past twice it, and one past the widest span, which fails. |

### Tried and not taken

- Probes at steps of 8 ps at most. On 13 runs at ss the offset moved by 0.13 ps or less and the dead zone by 0.17 ps or less against 5 ps, and the runs took 298 s of CPU in place of 444 s. On all 213 runs, though, 4 realised a probe about 0.2 ps away from its aim and outside both brackets, and the search stopped as stuck, so the probes keep 5 ps. 10 ps moved the offset by up to 0.23 ps on the same 13 runs.
- Reading each decision sooner than the sixth cycle, or several phases in one run. The thresholds move for five cycles at a new phase, which is the fault that the bench reads after.
- A coarser search grain. 0.4 ps would save one probe a threshold, but the nominal dead zones are 0.25 to 0.56 ps.
