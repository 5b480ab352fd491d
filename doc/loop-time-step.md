# Loop time step

The loop bench runs two transistor loops at 800 MHz, the cold start and the relock run, and they take most of its CPU time. Both use trapezoidal integration with KLU and a largest time step of 200 steps a reference cycle (`TRANSISTOR_STEPS_PER_CYCLE` in `benches/loop.py`), which is 6.25 ps at 800 MHz. You can give another step with `--step`, for example `--step 5e-12` on the loop command. The step was 5 ps until the runs at 6.25 ps below. A 10 ps step was run once at every corner and not taken, because it moved `phase_error_ps` at ff by 0.68 ps, more than the 0.5 ps allowed, and at tt it changed one relock figure that the bench then read at a tie (see below).

Nearly every step of these runs sits at the cap. In an 80 ns cold start at tt with a 5 ps cap, 15,447 of the 16,852 steps were 5 ps long, and the shorter ones cover only 2.8 ns of the 80 ns. The CPU time therefore falls almost in proportion to the cap until the truncation error control takes over.

## 200 steps a cycle

Each corner was run once with `signoff sim signoff/cosal.toml loop --corner C` on the netlists of commit 5f108bd (schematic), with the transistor runs at 6.25 ps and nothing else changed. The 5 ps figures are those of the CI run of commit 6b5dcac, whose netlists are the same. The three corners ran side by side with the `steps` bench, so the machine carried 9 to 12 ngspice processes on 8 cores, about as loaded as in CI.

| Figure | tt, 5 ps | tt, 6.25 ps | ss, 5 ps | ss, 6.25 ps | ff, 5 ps | ff, 6.25 ps |
|---|---|---|---|---|---|---|
| `lock_cycles` | 103 | 103 | 98 | 98 | 103 | 103 |
| `phase_error_ps` | 4.70 | 4.83 | 8.28 | 8.26 | 6.99 | 7.37 |
| `phase_error_peak_ps` | 8.75 | 8.87 | 13.26 | 13.23 | 10.22 | 10.60 |
| `power_mw` | 5.417 | 5.418 | 5.058 | 5.059 | 6.012 | 6.014 |
| `relock_cycles`, `relock_cycles_model` | 104, 96 | 104, 96 | 104, 96 | 104, 96 | 104, 96 | 104, 96 |
| `relock_distance_lsb`, `relock_steps` | 6, 10 | 6, 10 | 6, 10 | 6, 10 | 6, 10 | 6, 10 |
| `cpu_s` (cold start) | 1,961 s | 1,744 s | 1,786 s | 1,673 s | 2,007 s | 1,769 s |
| `relock_cpu_s` | 2,514 s | 2,210 s | 2,334 s | 2,139 s | 2,538 s | 2,310 s |

Every figure stays within 0.5 ps and one cycle of the 5 ps run, and the relock paths are the same code for code. The largest move is the phase error at ff, 0.38 ps later. In the cold start at tt the accepted time points fell from 38,421 to 31,145 (19%) and the Newton iterations from 147,234 to 122,634 (17%). The CPU times fell by only 6% to 12%, because the CI run and these runs shared the machine with different loads, so read the saving from the counts. No step between 6.25 and 10 ps was tried, because 200 steps a cycle is the least that the design review allows.

## Short runs at tt

Each short run is the bench's cold start at tt, cut at 80 ns (70 ns after reset release, before lock), with the sign-off header and netlists of the tt loop run and the deck written by `benches/loop.py`. The figures below compare each rising edge of `clk_smp` after release with the 5 ps run. The runs were made on a machine shared with other runs, one ngspice process each, so their CPU times compare roughly with each other but not with the CI run.

| Largest step | trtol | CPU time | Accepted and rejected steps | `clk_smp` against 5 ps, worst and mean | Mean over the last 16 edges |
|---|---|---|---|---|---|
| 5 ps | 1 (ngspice's choice) | 906 s | 16,852 and 1 | | |
| 5 ps | 7 (`xtrtol`) | 907 s | 16,851 and 0 | 0.00 ps, 0.00 ps | 0.00 ps |
| 10 ps | 1 | 631 s | 9,733 and 1,657 | 0.72 ps, +0.32 ps | +0.58 ps |
| 10 ps | 7 | 524 s | 8,806 and 0 | 1.01 ps, +0.40 ps | +0.89 ps |
| 20 ps | 1 | 706 s | 9,575 and 2,588 | 0.80 ps, +0.30 ps | +0.57 ps |
| 20 ps | 7 | 325 s | 4,848 and 0 | 4.98 ps, +1.91 ps | +4.42 ps |

A 2.5 ps run took 1,773 s over 32,847 steps with none rejected. Against it the 5 ps run lies within 0.25 ps (+0.22 ps over the last 16 edges) and the 10 ps run within 0.96 ps (+0.80 ps), so the error grows about with the square of the step, and every coarser run puts the edges late. A 10 ps cap saves about 30% of the CPU time. A larger cap saves nothing while trtol is 1, because the truncation error control keeps the step near 10 ps and rejects more steps. The rise of `clk` moved by at most 0.36 ps in every run but the last, where it moved by 1.45 ps.

## Full loop bench

Each corner was run once with a 10 ps step through `signoff sim` on a copy of `signoff/cosal.toml` kept outside git, with `--step 10e-12` on the loop command and nothing else changed. The 5 ps figures are those of the CI run of `.ci/run` on commit daee80e, whose netlists are the same. Every figure is from the schematic. The tolerances were 0.5 ps on `phase_error_ps`, one cycle on `lock_cycles` and `relock_cycles`, and equal `relock_distance_lsb` and `relock_steps`.

| Figure | tt, 5 ps | tt, 10 ps | ss, 5 ps | ss, 10 ps | ff, 5 ps | ff, 10 ps |
|---|---|---|---|---|---|---|
| `lock_cycles` | 103 | 103 | 98 | 98 | 103 | 103 |
| `phase_error_ps` | 5.1 | 5.46 | 9.0 | 8.99 | 7.5 | 8.18 (unmet) |
| `phase_error_peak_ps` | 9.0 | 9.36 | 13.8 | 13.76 | 10.6 | 11.29 |
| `power_mw` | 5.41 | 5.409 | 5.05 | 5.053 | 6.00 | 6.003 |
| `relock_cycles` | 120 | 120 | 120 | 120 | 128 | 128 |
| `relock_distance_lsb` | 8 | 7 (unmet) | 8 | 8 | 9 | 9 |
| `relock_steps` | 12 | 12 | 12 | 12 | 13 | 13 |
| `relock_cycles_model`, `relock_error_pct` | 128, 6.7% | 120, 0% | 128, 6.7% | 128, 6.67% | 128, 0% | 128, 0% |
| `cpu_s` (cold start) | 1,327 s | 1,474 s | 1,208 s | 1,154 s | 1,353 s | 1,932 s |
| `relock_cpu_s` | 1,684 s | 2,056 s | 1,565 s | 1,631 s | 1,777 s | 2,968 s |
| `model_cpu_s` | | 1,032 s | | 1,101 s | | 1,087 s |

The 10 ps CPU times come from a machine shared with other runs, and they are higher than the CI run's 5 ps times. Judge the saving by the short runs, which were made side by side.

At tt the 10 ps relock run locked at the same cycle and took the same number of steps, but `relock_distance_lsb` read 7 instead of 8. The loop dithers between fine codes 7 and 8 at coarse code 3 when it locks, and the controller raises lock on the same `clk_ctl` edge at which it moves the fine code. Both come from one controller event through identical bridges, so `ft7` falls through half the supply at exactly the instant `lock` rises through it (208.231 ns in the 10 ps run). The level of `ft7` sampled at the rise of lock is then the threshold itself, and floating-point rounding decides whether the final code reads 7 or 8. Because the model replays the distance read, `relock_cycles_model` and `relock_error_pct` moved with it. The tt relock deck of the 10 ps run was run again alone at 5 ps (3,201 s of CPU). It followed the same path of codes, locked at 208.2345 ns after 120 cycles, and read the final code as (3, 7) and the distance as 8, as in the CI run. The sampled `ft7` level was 2e-13 V below the threshold at 5 ps and 1.6e-13 V above it at 10 ps. The bench now reads the lock code and the relock's final code in the middle of the controller cycle whose edge raised lock, where the code that edge applied has settled. Read that way from the saved waveforms, the 10 ps relock run at tt ends at (3, 7), 8 LSB from its start, and the model's lock code at tt becomes (3, 6) instead of (3, 7), so the next loop runs start their relock one LSB lower than the runs above.

## Recheck on the self-biased receiver

The 6.25 ps step was checked again at ss after the output stage was balanced, the detector got its new inputs and the receiver became the self-biased differential circuit. Two loop benches ran side by side on commit c0ab119 (`signoff sim signoff/cosal.toml loop --corner ss -j 2`, schematic), one as committed and one on a scratch copy with `TRANSISTOR_STEPS_PER_CYCLE` at 250 (5 ps). The receiver's converter tails were widened after that commit, so the final netlists differ from these in the receiver alone.

| Figure at ss | 6.25 ps | 5 ps |
|---|---|---|
| `lock_cycles` | 98 | 98 |
| `phase_error_ps`, peak | 3.40, 3.70 | 3.38, 3.69 |
| `half_period_error_ps` | 1.36 | 1.34 |
| `fall_error_ps` | -92.04 | -92.05 |
| `power_mw` | 5.483 | 5.482 |
| Relock path, transistors | (1, 11) to (1, 4), 7 steps, 104 cycles | the same |
| `cpu_s`, `relock_cpu_s` | 702 s, 859 s | 798 s, 1,025 s |

Every figure moved by 0.02 ps or less and the relock took the same path, so the loop keeps 200 steps a cycle. The checks at tt and ff were not rerun.

## trtol with XSPICE devices

When a circuit contains any XSPICE `A` device and trtol is above 1, ngspice sets trtol to 1 at the start of every analysis and prints "Reducing trtol to 1 for xspice 'A' devices". It is done in `CKTdoJob` (ngspice source, `src/spicelib/analysis/cktdojob.c`), whose comment gives the reason as smaller steps and more accuracy. The loop decks hold `A` devices (the bridges and the controller's `d_cosim`), and the message appears again at every resume of the chunked transient (eight times in an 80 ns run of 10 ns chunks). ngspice 45 was used. The default trtol of 7 cannot be restored with `.options trtol`, because any value above 1 is reduced. Only the front-end variable `xtrtol` overrides it (`set xtrtol=7` in `.spiceinit` or in the `.control` block), and ngspice then prints "Override trtol to 7 for xspice 'A' devices".

At a 5 ps cap `xtrtol=7` changes nothing, because the step is already held by the cap. At 10 ps it saves a further 17% of CPU time but moves `clk_smp` by up to 0.48 ps against the 10 ps run with trtol 1, which is nearly the whole phase tolerance. At 20 ps it cuts the CPU time to about a third of the 5 ps run's, but the edges move by up to 5 ps. The lever is not used, and `[spice]` in `signoff/cosal.toml` is unchanged.

## Not run

No step between 6.25 and 10 ps, no step above 10 ps, and no change of `reltol` or `chgtol` was run on the full bench. The short runs were made at tt only. The 2.5 ps comparison covers the first 80 ns at tt only, so the error of the 5 ps runs near lock and at ss and ff is not known. The 5 ps full bench was not rerun here, and its figures are the CI run's.
