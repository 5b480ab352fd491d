# Detector offset with the loop's own edges

In the loop the detector's `fb` input is `clk_smp`, which rises in 70 to 125 ps (20 to 80%) and falls in 115 to 250 ps, and its `ref` input is `clkb` straight from the receiver, which rises in 50 to 80 ps. The first `pd` bench drove `fb` through its own large inverter and `ref` through small inverters, so it never showed what these edges do. Its nominal offset at ss with -40 C was -7.8 ps, and with 30 samples the offset and dead zone added to 16.9 ps there (`signoff sim benches/crossings.toml pd --corner ss_cold`, schematic).

## Cause

The detector's first inverters were a 1.5/0.35 um NMOS and a 0.84/0.15 um PMOS, each loaded by the delay inverter and the window gates. That stage is slow against the input edge, and its delay grows with the edge, so the slow `fb` reached the latches later than `ref` for the same mid-supply crossing. A balance device on `ref_n` (a 0.67/0.7 um NMOS gate) delayed the reference to cancel this for the old bench's edges. Against the loop's edges the two no longer cancel. The bench below, with the old detector, reads these nominal figures:

| Corner | Offset (ps) | Dead zone (ps) | `ref` rise (ps) | `fb` rise (ps) | `fb` fall (ps) |
|---|---|---|---|---|---|
| tt | 8.15 | 1.05 | 60.3 | 92.3 | 165.7 |
| ss | 7.12 | 1.26 | 70.5 | 124.2 | 250.3 |
| ss, -40 C | 3.63 | 1.79 | 76.7 | 124.1 | 200.2 |
| ff | 8.52 | 0.78 | 50.5 | 69.4 | 116.5 |

A positive offset means that the loop would lock with `clk_smp` late by that much. The row `pd_offset_budget` (5 ps either way) fails at tt, ss and ff.

## Bench

`benches/pd.sp` now takes `ref` from a `cosal_rx` instance, driven through 50 ohm kit resistors and 100 fF pads as in the line bench, with the line bench's copies of the load on `clkb` and the load of `cosal_analog` on `clk` and `mux0`. `fb` is `clk_smp` from `cosal_fine` at code 8 and `cosal_outbuf`, into four 50 fF MIM capacitors, the 20 fF route and the 4 fF detector wire. The fine stage's input is driven through a kit resistor and a copy of a line stage, with the multiplexer output's switch drains and the code register's clock inputs as its load, and the bisection moves that source. The multiplexer's own switches are not in the bench. The bench prints the 20 to 80% times of both inputs (`ref_edge_ps`, `fb_edge_ps`, `fb_fall_ps`) and `offset_plus_deadzone_ps`, the magnitude of the offset plus the dead zone of each run.

## Fix

Each input now passes three inverters, alike for both inputs. The input inverter is a 3/0.15 um NMOS with a 0.42/0.35 um low-threshold PMOS (5.6 fF of input at tt against 5.1 fF before), loaded only by a 0.84/1.68 um inverter, so it switches early in the slow edge. A 1.5/3 um inverter then drives the delay inverters and the window as before. The balance device on `ref_n` is removed. The balance copy on `clk` in `cosal_analog` and the copies of the detector's inputs in the line, supply and detector benches follow the input inverter.

The first two stages are sized for matching as well as for speed, because their mismatch is read against the slow edge of `fb`. A DC Monte Carlo of 60 copies at ss and -40 C gives a trip-point sigma of 6.9 mV for the input inverter and 13.7 mV for the second inverter.

| Corner | Offset, nominal (ps) | Dead zone, nominal (ps) | Offset, 3 sigma (ps) | Dead zone, 3 sigma (ps) | Offset plus dead zone, 3 sigma (ps) |
|---|---|---|---|---|---|
| tt | 0.19 | 0.82 | 4.29 | 3.30 | 5.32 |
| ss | -0.74 | 2.53 | -8.42 | 9.88 | 15.99 |
| ss, -40 C | -0.92 | 0.59 | -9.94 | 5.19 | 10.01 |
| ff | 0.72 | 0.79 | 3.74 | 2.53 | 4.67 |

The 3-sigma figures are of 30 samples about their mean. The ss, -40 C row is the project row `pd_window_cold`, met with 10.0 ps against 15 ps. The detector now draws 300 uW at tt against 208 uW before, and decides 302 ps after `ref` at tt and 401 ps at ss (`valid_ps`), against 296 and 394 ps.

## Open

At ss (125 C) the dead zone spreads more than before: one sample of the 30 reads 13.0 ps, with the latch thresholds at 1.8 and 14.8 ps, and the 3-sigma dead zone is 9.88 ps. The rows `pd_offset` and `pd_deadzone` are met at every corner, but the specification's goal for their sum (15 ps) reads 8.42 plus 9.88, 18.3 ps, at ss. With the same bench and 30 samples at ss the old detector reads a 3-sigma offset of 10.9 ps about a mean of 7.3 ps (sigma 1.2 ps) and a 3-sigma dead zone of 4.8 ps, so the new input chain spreads both more there (sigma 2.7 and 2.4 ps). The latches were not changed, so the spread comes from the new chain ahead of them. Larger second and third inverters, or a longer input PMOS, are the next steps to try.

## Attempts not adopted

The figures of attempts 1 and 2 come from scratch copies of the bench decks with the candidate detector and both inputs placed at the same mid-supply crossing. They give the delay of the `fb` path after the `ref` path inside the detector, and were not kept.

1. An input inverter sized to trip at mid-supply (1/0.3 um NMOS with a 0.84/0.35 um low-threshold PMOS, trip point 0.49 to 0.51 of the supply over the corners and at ss with -40 C), in place of the old one. With the balance device kept, `fb_d` came 10.5 ps ahead of `ref_d` at tt, against 8.2 ps with the old inverter. A mid-supply trip point alone does not help, because the stage stays slow against the input edge.
2. The same input inverter followed by two more inverters, so that it drives a small load. Without the balance device `fb_n` still came 5.0 to 12.2 ps after `ref_n` (tt to ss with -40 C).
3. A 2/0.15 um input NMOS with a 0.84/0.35 um low-threshold PMOS, a minimum second inverter and a 1/2 um third inverter, without the balance device (commit 648ce5f). The nominal offset was 0.18, -1.37, -2.39 and 0.76 ps at tt, ss, ss with -40 C and ff (full bench on scratch copies of its decks), but with 30 samples at ss with -40 C the offset had a sigma of 4.1 ps, its 3-sigma figure reached -14.9 ps against the 15 ps limit, and the window read 13.8 ps. The small input NMOS (11.0 mV trip-point sigma) and the minimum second inverter (30.8 mV) were the cause.

## Runs

All figures are from the schematic. The nominal figures of the old detector come from `signoff sim signoff/cosal.toml pd --corner C --samples 0` on the new bench with the detector of commit 7e2e4a5. The ss with -40 C figures of the fix come from `signoff sim signoff/cosal.toml pd --corner ss --at temp=-40 -j 3` on the detector of commit e78f763 with the bench's balance copy on `clk` of the attempt before it, a difference of 0.003 um2 of gate. The ss command below, on the final bench, ran the same 30 samples and read 10.01 ps for the window as well.

The tt, ss and ff figures of the fix come from `signoff sim signoff/cosal.toml pd --corner C --samples 30 -j 1` on commit e78f763. Those commands also run the cold row's 30 samples at -40 C at their corner. At tt and ff they were stopped after the nominal run, before that set, and the 3-sigma figures were taken from the 30 run logs with the same statistic, which gives signoff's own figures on the ss, -40 C run. One run of the bench takes about 47 s of CPU at ss and at ss with -40 C (2,889 s for the 62 runs of the ss command, on a machine shared with other runs). The old detector's figures at ss with 30 samples come from the same command on a copy of the tree with the detector of commit 7e2e4a5, stopped after its 30 samples.

## With the self-biased receiver

The first CI run with the self-biased receiver and the duty fix (commit 8a6ccfa) read the row `pd_window_cold` at 15.49 ps against 15 ps (mean 7.80 ps, sigma 2.57 ps over 30 samples at ss with -40 C), and the goal for the sum of the offset and dead zone rows at 17.39 ps against 15 ps (offset -10.85 ps and dead zone 6.54 ps at ss, 3 sigma about the mean). The nominal offset at ss read -3.90 ps and at ss with -40 C -5.47 ps, against -2.82 ps at ss on commit 3563c49. The self-biased receiver's `clkb` rises faster than the old receiver's (its buffer, with a 2 um PMOS, lets `buf_b` fall with little contention), so `ref` and `fb` differ more in edge rate, and the input inverter's low trip point turns that difference into offset.

A wider low-threshold PMOS in the input inverter lifts the trip point towards mid-supply. Nominal runs at ss (`signoff sim signoff/cosal.toml pd --corner ss --samples 0`, at 125 C and -40 C, on copies of the tree at commit 8a6ccfa with the detector's input PMOS and all its copies changed):

| Input PMOS (low threshold, L = 0.35 um) | Offset, ss | Dead zone, ss | Offset, ss and -40 C | Dead zone, ss and -40 C |
|---|---|---|---|---|
| 0.42 um (8a6ccfa) | -3.90 ps | 2.43 ps | -5.47 ps | 1.51 ps |
| 0.84 um | -2.38 ps | 1.31 ps | -4.40 ps | 1.00 ps |
| 1.26 um, adopted | -2.23 ps | 1.28 ps | -4.05 ps | 0.81 ps |
| 2.0 um | -1.91 ps | 1.16 ps | -3.57 ps | 0.72 ps |

With 30 samples (`--samples 30`), 1.26 um gives the cold window at 13.15 ps (offset mean -4.25 ps, sigma 2.79 ps), and 2.0 um 12.67 ps. At ss (125 C) the 30 samples give an offset of -9.13 ps and a dead zone of 5.52 ps at 3 sigma for 1.26 um, whose sum, the goal's figure, is 14.65 ps, and -8.85 and 5.37 ps (14.23 ps) for 2.0 um. The wider PMOS adds gate to `clkb`, `clk_smp` and, through the balance copies, to `clk` and `mux0`, and the supply jitter at ss (`signoff sim signoff/cosal.toml supply --corner ss`) reads 29.81 ps with 1.26 um and 29.97 ps with 2.0 um against 30 ps (29.76 ps before). 1.26 um leaves some margin on both; neither margin is wide. The CI figures of the change are in the README.
