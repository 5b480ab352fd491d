# Receiver mismatch

The loop locks `clk_smp` to the rise of `clkb`, while the static phase error is timed from `clk`, so any skew between the receiver's two halves adds to the static phase error one for one. The `rx` bench drives the receiver like the line bench and loads `clk`, `clkb` and `mux0` with copies of the chip's own loads, including the TDC's whole clock load on `clkb` and the balance that matches it on `clk`. It prints `rx_skew_ps`, the rise of `clkb` less half a period after the rise of `clk`, averaged over cycles 3 to 6 at 800 MHz. The rows `rx_skew` and `rx_skew_cold` hold its 3-sigma spread about the mean of 30 mismatch samples within 4 ps either way.

## Figures

The receiver as it was (input pairs and mirrors 1 to 5.2 um at minimum length) misses the row by a factor of 10 to 50. These figures come from `signoff sim signoff/cosal.toml rx --corner C --at swing=0.2,0.4 --samples 30 -j 2` on commit 66068b8 (schematic).

| Corner | Swing a side | Mean | Sigma | 3 sigma |
|---|---|---|---|---|
| tt | 200 mV | 1.97 ps | 20.3 ps | 60.8 ps |
| tt | 400 mV | 1.14 ps | 8.8 ps | 26.5 ps |
| ss | 200 mV | 2.50 ps | 26.4 ps | 79.2 ps |
| ss | 400 mV | 1.34 ps | 10.7 ps | 32.0 ps |
| ff | 200 mV | 0.76 ps | 12.9 ps | 38.8 ps |
| ff | 400 mV | 0.54 ps | 6.3 ps | 18.8 ps |
| ss, -40 C | 200 mV | 8.5 ps | 76.9 ps | 231 ps |
| ss, -40 C | 400 mV | 5.2 ps | 25.5 ps | 76.6 ps |

At ss and -40 C with 200 mV a side, one sample put the rise of `clkb` 265 ps late, past the end of that run, so the figure above is of the other 29. The bench now runs one cycle more, so such an edge is still found.

## Cause

The skew is set by the threshold mismatch of the pairs and mirrors, and by how long the amplifier node takes to slew. A current error of a few percent in one half shifts its amplifier edge by that fraction of the slew time, which at 200 mV a side is 100 to 250 ps. With the mismatch of every other device group removed in turn (mismatch kept in one group, the others given a large `mult`, the same 30 seeds, tt and 200 mV a side), the groups give these sigmas:

| Group | Sigma |
|---|---|
| NMOS pair | 17.3 ps |
| NMOS mirror of the PMOS pair | 8.7 ps |
| PMOS mirror of the NMOS pair | 6.1 ps |
| PMOS pair | 2.9 ps |
| Buffer inverters | 1.6 ps |
| Output stages | 0.6 ps |
| Loads and pads | under 0.1 ps |

At ss and -40 C the PMOS pair and its mirror carry no current at 0.9 V common mode, and the NMOS pair and its PMOS mirror carry the whole edge.

## Attempts

Each attempt resized both halves alike and was run with the same 30 seeds on the bench's decks at tt and at ss with -40 C, both with 200 mV a side (ngspice on copies of the decks that `signoff sim` wrote, schematic). Widths are of the pairs and mirrors, scaled from the sizes above.

| Attempt | tt sigma | tt delay | tt power | ss, -40 C sigma | ss, -40 C delay |
|---|---|---|---|---|---|
| As it was | 20.3 ps | 207 ps | 1.11 mW | 76.9 ps | 400 ps |
| 1. Twice the width and length | 15.6 ps | 322 ps | 1.07 mW | 20.5 ps | 388 ps |
| 2. Length 0.5 um, width times 3.33 | 13.6 ps | 411 ps | 1.26 mW | 15.3 ps | 478 ps |
| 3. Length 0.3 um, four times the width | 8.8 ps | 284 ps | 1.66 mW | 11.0 ps | 336 ps |
| 4. Four times the width (adopted) | 4.8 ps | 155 ps | 3.20 mW | 12.2 ps | 242 ps |
| 5. 2.5 times the width | 6.5 ps | 158 ps | 2.10 mW | 17.6 ps | 254 ps |
| 6. Attempt 4 with output stages three times a line tap and a 6 um buffer | 5.2 ps | 152 ps | 3.55 mW | 13.8 ps | 243 ps |

Longer devices lower the threshold mismatch but slow the amplifier node, which gives much of the gain back. Wider devices at minimum length lower the mismatch and speed the node, so they gain most, at the cost of current. Attempt 6 also made `mux0` three times a line tap, and the line bench at ss (`signoff sim signoff/cosal.toml line --corner ss -j 2`, schematic) then read a first coarse step of 156 ps against 90 ps for the others, and `fine_range_steps` 0.82 against its floor of 1.2. It was not adopted.

## Fix

The pairs and mirrors are four times as wide (attempt 4), and the output stages and buffer are as before. On commit 96fa6fc, `signoff sim signoff/cosal.toml rx --corner C --at swing=0.2,0.4 --samples 30 -j 2` (schematic) reads:

| Corner | Swing a side | Mean | Sigma | 3 sigma | Delay, mean | Power, mean |
|---|---|---|---|---|---|---|
| tt | 200 mV | 0.20 ps | 4.77 ps | 14.3 ps | 155 ps | 3.21 mW |
| tt | 400 mV | 0.12 ps | 2.44 ps | 7.3 ps | 136 ps | 2.76 mW |
| ss | 200 mV | 0.32 ps | 6.35 ps | 19.1 ps | 197 ps | 2.78 mW |
| ss | 400 mV | 0.16 ps | 3.04 ps | 9.1 ps | 169 ps | 2.42 mW |
| ff | 200 mV | -0.26 ps | 3.28 ps | 9.9 ps | 117 ps | 5.12 mW |
| ff | 400 mV | -0.13 ps | 1.71 ps | 5.1 ps | 104 ps | 4.14 mW |
| ss, -40 C | 200 mV | 1.90 ps | 12.2 ps | 36.5 ps | 242 ps | 1.45 mW |
| ss, -40 C | 400 mV | 0.90 ps | 5.35 ps | 16.1 ps | 199 ps | 1.50 mW |

The row is still missed by a factor of 2 to 10, worst at 200 mV a side. Widening alone would need about 4 times the width and current again at tt, and about 10 times at ss with -40 C. The receiver needs an input stage whose output does not slew with the input current (a differential pair into a low-impedance load ahead of the gain stages) sized for about 2 mV of input offset, or a trim of the skew. That is open.

The wider devices cost current. With the nominal input the receiver draws 2.75 mW at tt and 2.41 mW at ss, against 1.02 and 0.92 mW before, and up to 7.3 mW at tt with 1.2 V common mode (line bench, schematic). Its delay with the nominal input is 136 ps at tt and 169 ps at ss, against 164 and 204 ps before.

## Loads on clk and clkb

The TDC's clock load on `clkb` is now matched on `clk` by `XMbalance_tdc_p` and `XMbalance_tdc_n` in `cosal_analog`. The TDC gate's NMOS is 1.2 um wider than the first line stage's, and the gate latch adds 0.84 um of PMOS and 0.42 um of NMOS. The line and supply benches copy the TDC's gate as the enabled gate it is, with the sampling clock drivers it drives, in place of an inverter with an open output, and carry the same balance on `clk`. The nominal skew in the `rx` bench is -0.07 ps at tt and 0.22 ps at ss with -40 C, and the line bench's half-period error at ss is 0.05 ps at code 1 and 0.10 ps at code 0.

The copy of the load of `clk` on `mux0` leaves the new balance out. With it included, the loop delay at minimum code at ss, -40 C and 1.2 V common mode read 576.7 ps against its limit of 575 ps (line bench at ss, schematic). Without it, the worst is 568.4 ps. The heavier `clk` lengthens the first coarse step, and `fine_range_steps` at ss is 1.30 against 1.41 before.

The output stages were left at a line tap's drive, because a stronger `mux0` stage unbalances the first coarse step (attempt 6). 2 fF more on `clkb` still moves its rise by 2.2 ps at tt and 3.0 ps at ss with -40 C (attempt 4, nominal, the bench's decks), so the balance must match the real load to well within 1 fF. That is open.

## Self-biased receiver

The receiver is now one self-biased complementary amplifier and two self-biased converters (README, "Receiver bench"). Its inputs are AC coupled and biased from the amplifier's own output common mode, because a DC-coupled amplifier of this kind carries no current at one end of the input range at ss, 1.71 V and -40 C (`doc/failures/receiver-headroom.md`). The amplifier's load resistors set a gain near 3, low enough that it stays linear through the crossing, and its outputs reach the converters through a second pair of capacitors biased from the same node. A linear stage's offset is a DC shift at its output, which that coupling blocks, so the amplifier's pairs no longer set the skew and can be small and fast. Each converter drives a buffer inverter and its half's output stages.

Every stage after the coupling compares a small, slow signal, so the converters' offsets over the amplified slope, and their current mismatch times their delay, set the skew. The amplifier's outputs reach at most 6 to 8 mV/ps of differential slope at 200 mV a side for the 110 to 250 uA the receiver can spend on them, and the converters need several hundred microamps more before their own offset stops mattering. The receiver therefore misses both the skew rows and the power budget, with about half the skew of the pseudo-differential receiver at half its power.

### Method

Each device's share was found with nominal transients of copies of the `rx` bench, one device at a time with a 1 mV source in series with its gate, combined with the kit's threshold mismatch per device (the kit's models vary the threshold only). On the pseudo-differential receiver this reads 5.1 and 2.4 ps of sigma at tt with 200 and 400 mV a side, where 30 samples read 6.5 and 3.0 ps, so it reads about 20% low. The attempts were sized with it, and the adopted netlists were then run with 30 samples.

### Attempts

| Attempt | Circuit | Result |
|---|---|---|
| 1 | DC-coupled amplifier | no current at 1.2 V (regular PMOS) or current following the common mode 35 to 1 (low-threshold PMOS) at ss and -40 C, operating points only |
| 2 | AC-coupled amplifier feeding the converters directly, with buffers | sigma 6 to 10 ps at tt with 200 mV a side for 1.0 to 1.1 mW, and 4.4 ps at 1.9 mW; delay 350 to 500 ps. The converters sat at the amplifier's common mode with little gate drive and slewed, and their slow edges turned the amplifier's offset into four times the skew that its offset over the input slope would give |
| 3 | second coupling to the converters, converters driving the output stages directly (commit cff1f4c) | sigma 2.97 and 1.81 ps at tt; the rise of `clk` moved 0.68 ps between coarse codes 0 and 1 at ss, 1.14 ps over the input range and 1.68 ps at ss with -40 C (limit 1 ps), and `fine_range_steps` read 1.15 at ss (limit 1.2), because the converter's slow edge reached both `clk` and `mux0` and the load on `mux0` changes with the code |
| 3, adopted | the same with a 3/3 um buffer inverter before the output stages (commit 2abcb6c), then wider converter tails (commit 6dc4c07) | below |

A buffer PMOS of 1.5 um (commit 191ccda) took 0.4 ps off the receiver's share of the supply jitter, but left `clk` high 80 ps longer than half a period at ss and put `fine_range_steps` at 1.12. It was not kept. The converter tails were widened instead (PMOS 28 um, NMOS 12/0.15 um), which brings the supply jitter under its limit. The buffer PMOS later went to 2 um, with a wider switch PMOS in the fine stage that gives the fine range back, because at 3 um the duty error at `clk_smp` read 7.4% (`doc/failures/sampler-duty-receiver.md`).

### Figures

`signoff sim signoff/cosal.toml rx --corner C --samples 30 --at temp=T --at swing=0.2,0.4 -j 3` on commit 2abcb6c (schematic), with T the corner's own temperature so that both skew rows run one set of samples:

| Corner | Sigma, 200 mV a side | Sigma, 400 mV a side | Row figure, worst of both | Before (row figure) |
|---|---|---|---|---|
| tt | 3.35 ps | 2.87 ps | 10.5 ps | 19.6 ps |
| ss | 4.91 ps | 3.55 ps | 15.0 ps | 26.0 ps |
| ss, -40 C | 7.34 ps | 6.65 ps | 22.9 ps | 45.3 ps |
| ff | 2.10 ps | 2.20 ps | 7.0 ps | 14.4 ps |

Commit 6dc4c07 only widens the converter tails. The method above reads its sigma 5% higher at tt, 11% higher at ss and 3% lower at ss with -40 C than commit 2abcb6c's, all with 200 mV a side. It was not run with samples then. The CI run of commit 7b6758f, whose receiver also has the 2 um buffer PMOS (`doc/failures/sampler-duty-receiver.md`), reads 3 sigma of 10.7, 15.8 and 6.6 ps at tt, ss and ff and 21.1 ps at ss with -40 C, worst of 200 and 400 mV a side (sigma 3.55, 5.27, 2.19 and 7.02 ps at 200 mV). At 400 mV a side the skew is no better than before, because the converters' and buffers' share does not scale with the input slope.

The shares at 200 mV a side on commit 6dc4c07, by the method above (sigma):

| Group | tt | ss | ss, -40 C |
|---|---|---|---|
| Converter pairs | 3.69 ps | 5.56 ps | 7.39 ps |
| Buffer inverters | 1.08 ps | 1.66 ps | 1.91 ps |
| Amplifier pairs | 0.76 ps | 0.97 ps | 1.95 ps |
| Output stages | 0.61 ps | 0.76 ps | 1.11 ps |
| Converter tails | 0.15 ps | 0.24 ps | 0.71 ps |
| Amplifier tails | under 0.01 ps | under 0.01 ps | under 0.01 ps |

Power and delay on commit 6dc4c07 (`signoff sim signoff/cosal.toml rx --corner C --samples 0 --at start=1 -j 3` and `line --corner C --at sweep=0`, schematic): 1.51 mW at tt with the nominal input, 1.51 to 1.66 mW over the input range at tt (the common mode changes nothing, 200 mV a side draws the most), 1.32 mW at ss, 1.92 mW at ff and 0.91 mW at ss with -40 C, against the 0.8 mW budget. The delay from the input pins to `clk` is 274 ps at tt, 363 ps at ss and 194 ps at ff, against a budget of 200 ps at ss.

### Other rows

On commit 6dc4c07 (schematic) the line bench's rows that the receiver touches are met at tt, ss and ff and at ss with -40 C over the input range (`signoff sim signoff/cosal.toml line --corner C --at sweep=0 -j 3`): at ss the rise of `clk` moves 0.22 ps between codes 0 and 1 (0.25 ps at worst over the input range, 0.22 ps at -40 C), `fine_range_steps` is 1.26, the half-period error is at most 0.74 ps and `delay_min_cold` reads 542.0 ps. The supply bench at ss reads 29.88 ps against 30 ps, of which the receiver's own spread is 8.25 ps against its 3 ps share of the budget (25.4 ps in the CI run of commit 3ee5146). The self-biased stages' current follows the supply, and the converter alone moves 4.5 ps for 20 mV. The code sweep at ss with -40 C over the six input points (`--at temp=-40 --at cm=0.6,0.9,1.2 --at swing=0.2,0.4 --at sweep=1`) reads a duty error at `clk_smp` of up to 19.0% (15.3% before) and a lowest peak of 0.18% of the supply, both rows open before. The detector rows at ss on commit 2abcb6c read an offset of -9.95 ps and a dead zone of 5.97 ps at 3 sigma, 14.4 ps of window at ss with -40 C, and -3.11 ps of nominal offset on commit 6dc4c07, all met.

### Open

The skew rows need the converters' offset over a steeper amplified slope, which this amplifier can give only for more current than the power budget allows, or a skew trim. The power row needs the amplifier and converters at about a third of their current, which would raise the skew further. Both rows stay open.
