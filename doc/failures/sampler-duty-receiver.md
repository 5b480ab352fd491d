# Duty at the sampler clock after the self-biased receiver

With the self-biased receiver (buffer PMOS 3 um, commit 6dc4c07) the line bench's code sweep read a duty error at `clk_smp` of 7.34% at tt, 7.41% at ss and 5.15% at ff, at the codes that lock, against 5%. The row was met before the receiver changed (4.4%, 4.9% and 3.1%). Every error was a short high time: at ss it is 93 ps at coarse code 1 and 800 MHz, and 128 ps at coarse code 5 and 500 MHz, since each coarse stage takes another 10 to 12 ps of high time.

## Cause

The self-biased receiver's `clk` falls sooner after its rise than the old receiver's did, so less high time reaches the line. The buffer after each converter sets the fall: a narrower buffer PMOS makes `buf_a` rise later and `clk` fall later. But whatever lengthens the high time ahead of the fine stage shortens its low phase at `mux_out`, and the fine stage recharges its output and its 15 loads during that phase. At ss and 800 MHz they do not settle (`doc/failures/fine-stage-settling.md`), so a shorter recharge gives a shorter delay at fine code 15 and a smaller fine range. The two rows meet in a window of about 0.1 um of buffer width, with no margin on either side.

## Attempts

Each attempt was run on a copy of the tree with `signoff sim signoff/cosal.toml line --at sweep=1 --at cm=0.9 --at swing=0.4`, at tt (25 C) and ss (125 C), schematic. The fall is that of `clk_smp` at coarse code 1, fine code 8, 800 MHz and ss, which its 150 ps row does not judge at ss as long as the runts of the long codes fail it, but which must stay under 150 ps at the codes that lock.

| Receiver buffer PMOS | Output stage PMOS, NMOS | Fine stage PMOS, switch PMOS | Duty tt | Duty ss | Fine range ss (steps) | Fall ss |
|---|---|---|---|---|---|---|
| 3 um (6dc4c07) | 28, 9 um | 8, 0.7 um | 7.34% | 7.41% | 1.261 | 128 ps |
| 2.4 um | 28, 9 um | 8, 0.7 um | 5.87% | 5.41% | 1.229 | |
| 2 um | 28, 9 um | 8, 0.7 um | 4.48% | 4.30% | 1.192 | |
| 3 um | 36, 9 um | 8, 0.7 um | 6.03% | 5.54% | 1.141 | 130 ps |
| 3 um | 44, 9 um | 8, 0.7 um | 4.98% | 4.37% | 1.037 | 132 ps |
| 2.4 um | 34, 9 um | 8, 0.7 um | 4.89% | 4.47% | 1.135 | 129 ps |
| 2 um | 28, 9 um | 9, 0.7 um | 5.73% | 5.33% | 1.239 | 125 ps |
| 2 um | 28, 8 um | 8, 0.7 um | 4.28% | 3.69% | 1.202 | 139 ps |
| 2.4 um | 28, 7.5 um | 8, 0.7 um | 5.21% | 4.30% | 1.240 | 146 ps |
| 3 um | 28, 7 um | 8, 0.7 um | 6.16% | 5.03% | 1.274 | 154 ps |
| 2 um | 28, 7 um | 8.5, 0.7 um | 3.99% | 3.38% | 1.233 | 153 ps |
| 2 um | 28, 8 um | 8, 1 um | 3.92% | 3.78% | 1.287 | 142 ps |
| 2.4 um | 28, 8 um | 8, 1 um | 5.28% | 4.78% | 1.326 | 142 ps |
| 3 um | 28, 8 um | 8, 1 um | 6.71% | 6.51% | 1.360 | 142 ps |

A wider output-stage PMOS raises its trip point, but its gate is more for the fine stage to recharge, and the range falls faster than the duty error. A wider fine-stage PMOS recharges the loads but also pulls the fall of `clk_smp` earlier. A narrower output-stage NMOS raises the trip point and takes gate off the fine stage's output, which helps both rows, but below 8 um the fall passes 150 ps. The fine stage's switch PMOS is the one lever that helps both rows without costing an edge: near the supply only the PMOS of each switch conducts, so at 1 um the loads follow the output's rise more closely, which gives the range back, and the slower rise of the fine stage's output lets `clk_smp` fall later.

## Fix

Receiver buffer PMOS 2 um, output-stage NMOS 8 um, and the fine stage's switch PMOS 1 um (the last row but two). The minimum delay at ss grows by 5 ps, to 483 ps, and the fine LSB at ss to 8.8 ps. The code register's window at ss is the one the longer high time of `clk` could cost; the `steps` bench judges it (late captures and the first edge after a step).

The CI runs of commits 8a6ccfa and 7b6758f (the second with the detector's wider input PMOS, `doc/failures/detector-inputs.md`) read the duty error at 3.92, 3.78 and 2.46%, then 4.03, 3.85 and 2.54%, at tt, ss and ff, and the fine range at 1.50, 1.29 and 1.55, then 1.50, 1.28 and 1.55 steps. The cold duty error, pending, went from 19.0% to 14.1%. The code register's window at ss holds: no late capture, with 197 ps to spare (`steps` bench, CI run of commit 7b6758f).
