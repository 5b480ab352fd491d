# CI time

In CI's `signoff run signoff/cosal.toml`, every bench runs at the three corners, once more for each point of a row's `at` list and for each mismatch sample, and each planted fault runs its own row again at every corner on the patched netlists. Rows that name the same bench at the same corner and point share one run. A machine with two cores gives CI the same 120 minutes, so the whole run must stay under about 13,000 s of CPU time. The CI run of commit daee80e took 25,014 s.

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

## Levers left

- The line block benches are three quarters of a fit now (612 s of 817 s at tt), and they run at their largest step of 5 ps all the way. A schedule that changes the codes at one phase of the input but in less than two periods would need each setting's wait to follow its tap's phase at the corner.
- The loop bench repeats the `model` bench's block benches at every corner, because benches share no results.
- The `fine_polarity` fault reruns the whole `model` bench at every corner. The patched netlist also fails the `line` bench's row `fine_range` (-1.59 steps at tt against at least 1.2), so a fault entry aimed at that row would cost 3 runs of about 83 s in place of 3 of about 985 s. The patch's own text names the model bench, so the fault was left as it is.
- The loop bench's own fitted runs still take 1 ps steps, because its replay is held to the transistor relock step by step and has not been run at 2 ps.
