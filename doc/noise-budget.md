# Random jitter estimate

The `model` bench estimates the random jitter that the DLL adds to the rising edge at `clk_smp` at 800 MHz, integrated from 10 kHz to 400 MHz, and prints it as `rj_ps`. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate from simulated impulse sensitivities and device noise. It is never a measurement, and the jitter of a noiseless run is never given as random jitter. Every figure here comes from the schematic. The specification holds the estimate to 3 ps rms at every corner (row `random_jitter`), with a stretch row at 1.5 ps.

The estimate is made at the code at which the fitted 800 MHz loop of the same run declares lock. The loop's bang-bang tracking moves one fine LSB a controller cycle, far slower than 10 kHz at sub-picosecond amplitudes, so no loop filtering is applied and the jitter of the open path is the jitter added.

## Path

One transistor deck holds the clock path at that code: the receiver, the coarse stages up to the selected tap, the multiplexer, the fine stage and the output stage into the 200 fF sampler load. The input clock comes through 50 ohm kit resistors with 60 ps edges into 100 fF pads, as in the line bench, and every net carries the line bench's copies of its next stages. The codes are held through 1 kohm kit resistors.

ngspice cannot reach a net inside a subcircuit from the top level, so the deck carries renamed copies of the cells (`cosal_rx_kick` and the others), taken from the netlist that signoff gives. The kick sources are placed inside these copies. The product cells are never edited. To keep the deck small, the copies leave out what the edge never passes:

- The coarse line stops two stages after the selected tap, and the multiplexer's inputs from later taps are tied low.
- The multiplexer keeps the select logic of the selected tap and group only. The gate of every switch that stays off is wired to the rail that holds it off.
- The first-level switches that join a tied tap to another group's local node are left out.

The effect of these cuts on the estimate is given under the checks below.

## Impulse sensitivity

Every net that a device of the path drains into or sources from is kicked, the rails aside. That is every such net of the receiver and of the coarse stages in use, the multiplexer's output, its selected local node and the gates of its conducting switches, the fine stage's output, and `clk_smp`. The fine stage's connected loads are exact copies of one another, as are its open loads, so one load and one switch gate of each kind are kicked and the others take their sensitivity. Nets that no conducting device holds (the other groups' local nodes and the open loads) are not kicked, because a kick's charge would stay on them into the next cycles. They count as zero sensitivity, and the devices on them are off.

A kick is a 10 ps triangle of current, sized to lift its net by about 40 mV on a rough estimate of the net's capacitance. Each net takes 20 kicks, one a reference cycle. Four lie in a lead-in before its stage's input edge, 12 across the edges of the stages the net joins, and 4 through the next stage's edge. The lead-in is half a period for the receiver, whose self-biased core holds a kick longest, and a quarter of a period for the other stages. The sensitivity `h(τ)` is the shift of the next rising 50% crossing at `clk_smp` against an unkicked reference run of the same deck, over the kick's charge.

The kick decks take 5 ps steps. Unkicked cycles with other step points (two at each end of every kick deck, and the reference's own settled cycles) show the numerical floor, which the bench prints as `noise_floor_ps`. At 6.25 ps the floor was 0.03 to 0.09 ps, and at 2 ps it fell to 0.002 ps for 2.5 times the CPU time. A shift no larger than the floor is taken as none, because the floor divided by a small kick would otherwise read as a sensitivity. Without that, the fine stage's 30 code inverters, whose switch gates move the edge by less than the floor, took 0.073 ps of the 0.091 ps fine share at ff in the ff run of commit bbe2457 (the command below). The bench fails when the floor is not under a tenth of the largest shift. The cycle after each net's last kick is left unkicked, and what still moves there is printed as `noise_carry_ps`. It is largest for the receiver's amplifier outputs, whose coupling to the converters holds a kick for longer than a cycle. That carry is not taken off the next kick's shift, so the receiver's share is read with the carry of its own neighbouring kick.

## Device noise

Every MOSFET of the path with a kicked net on its drain or source is simulated at the bias points along the edge, which are its terminal voltages in the unkicked reference at the kick instants of its drain and source nets. Each bias point is a copy of the device with every terminal held by a DC source. Its drain current flows through a 0 V source, and a 1 ohm current-controlled source turns it into a voltage. These sources are chained in series into one output, and the per-device summary of `.noise`, swept from 10 kHz to 2 GHz, gives each device's drain noise current density, generator by generator. The flicker density is the `1overf` generator, and the white density is the sum of the others, which is flat.

The noise decks use the default sparse solver, because KLU breaks `.noise`. The summary's cost grows with the square of the devices in a deck, so the bias points are shared among decks of 400. Any density that is negative or undefined fails the run, which guards against the kit's negative thermal noise of a fully-on `nfet_g5v0d10v5`.

The kit resistors' thermal noise is not counted, and neither are the devices of the select logic that the copies leave out.

## Combination

A device between nets D and S sees `h_D(τ) - h_S(τ)`, with zero for a rail. `cosal/noise.py` forms the budget as follows:

- White noise gives each edge a variance `Σ (h_D - h_S)² · S_white / 2 · Δτ` over the device's instants, with the one-sided density. It is uncorrelated from edge to edge, so its jitter density is flat to 400 MHz at `2σ²/f0`.
- Flicker noise is constant over one edge and scales with the drain current, so the edge moves by `n(t) · Σ (h_D - h_S) · sign(I_D) · sqrt(S_flicker(f)) · Δτ`. Its jitter density is the square of that sum and follows 1/f. It is integrated from 10 kHz to 400 MHz as a power law between the sweep's points.
- Devices and blocks add in power. The phase noise at 800 MHz is `L(f) = (2π f0)² · S_t(f) / 2`.

Each kick stands for the part of its window nearer to it than to any other kick, and `Δτ` is that width.

## Results

The figures below come from `signoff sim signoff/cosal.toml model --corner C -j 2 --out build/noise-C` on commit a1123b8 (ss and ff side by side, then tt), on the schematic. The later commits change only documents.

| Figure | tt | ss | ff |
|---|---|---|---|
| Code of the estimate (coarse, fine) | (3, 6) | (1, 3) | (6, 8) |
| `rj_ps`, limit 3 ps (stretch 1.5 ps) | 0.273 | 0.608 | 0.197 |
| `rj_white_ps`, `rj_flicker_ps` | 0.262, 0.074 | 0.587, 0.157 | 0.189, 0.058 |
| `rj_rx_ps` | 0.213 | 0.558 | 0.133 |
| `rj_coarse_ps` | 0.103 | 0.116 | 0.100 |
| `rj_mux_ps` | 0.110 | 0.178 | 0.069 |
| `rj_fine_ps` | 0.074 | 0.108 | 0.079 |
| `rj_outbuf_ps` | 0.025 | 0.032 | 0.023 |
| Dominant device, ps | `xrx.xmcnaa`, 0.114 | `xrx.xmnb`, 0.330 | `xrx.xmcnaa`, 0.077 |
| `noise_floor_ps` | 0.022 | 0.046 | 0.068 |
| `noise_carry_ps` | 2.71 | 3.96 | 1.40 |
| `noise_cpu_s` | 299 | 240 | 409 |
| `cpu_s`, the whole bench | 811 | 724 | 945 |

The estimate meets the row and the stretch row at every corner, so no circuit was changed for it. The receiver sets most of it, at ss above all, where its amplifier's NMOS `XMNB` and the converter's NMOS `XMCNAa` lead. Both sit on the nets that hold a kick longest, so the receiver's share is the least certain part of the estimate. The random jitter budget of the Cosal architecture (section Budgets) gives the receiver 0.5 ps, the line and fine stage 0.8 ps and the output stage 0.4 ps at ss, 1.1 ps in power. At ss the line, multiplexer and fine stage take 0.24 ps together and the output stage 0.03 ps, and only the receiver exceeds its part, by 0.06 ps.

The floor is well under the shifts of the nets that carry the budget (2 to 20 ps at their peaks). At ff the coarse taps peak at 0.2 to 0.6 ps, only 3 to 9 times the floor there, so the ff coarse share is the least precise figure. The estimate costs 240 to 409 s of CPU a corner. At ff the selected tap is the sixth, so twelve coarse nets are kicked and the coarse copy holds eight stages, which takes it past the 300 s that the estimate was meant to stay within.

![Phase noise by source](phase-noise.png)

The plot shows the added phase noise at `clk_smp` by block at ss, drawn by `make phase-noise NOISE_RUN=build/noise-ss/spec/model/ss` from the ss run above. It is an estimate from simulated sensitivities and device noise on the schematic.

## Checks made once

These runs use the development form of the bench below, at ss on code (1, 3). Without `SIGNOFF_HEADER` the bench reads the kit's `ss` section, whose resistors and capacitors are typical where signoff's ss corner takes them high, so these figures sit below the table's.

The kicks are small enough to stay linear. With every kick's charge scaled by -1, 1 and 2 (`python3 benches/loop.py --noise-only --corner ss --code 1,3 --kick-scale S` on commit 1e5e56f, before the floor was applied to the shifts), `rj_ps` read 0.515, 0.521 and 0.520 ps and `rj_rx_ps` 0.453, 0.459 and 0.462 ps.

The cuts of the copies were checked against the whole coarse line and multiplexer, with every net of the multiplexer kicked. The run `SIGNOFF_HEADER=build/noise-ss/spec/model/ss/header.spice SIGNOFF_NETLIST=build/noise-ss/spec/model/ss/cells.spice python3 benches/loop.py --noise-only --corner ss --code 1,3 --untrimmed` on commit a1123b8 takes the ss run's own models and cells. It kicked 109 nets and read `rj_ps` 0.633 ps against 0.608 ps, with `rj_mux_ps` 0.254 ps against 0.178 ps and every other share within 0.002 ps. The added part does not come from the select logic itself. Unrelated static nets (`nand0` and `nand1`, `nor00a` and `nor10a`, `selb2` and `selb12`) all read about 0.055 ps at the same four kick instants and nothing elsewhere, just above that run's floor of 0.053 ps, so it is the numerical floor of those instants. It cost 2,568 s of CPU. Note that the four unkicked cycles of a deck can read the floor low, and a shift just above it still passes into the estimate.

## Figures

| Figure | Meaning |
|---|---|
| `rj_ps` | estimated random jitter added at `clk_smp`, 10 kHz to 400 MHz, rms |
| `rj_white_ps`, `rj_flicker_ps` | its white and flicker parts |
| `rj_rx_ps`, `rj_coarse_ps`, `rj_mux_ps`, `rj_fine_ps`, `rj_outbuf_ps` | each block's share |
| `noise_coarse_code`, `noise_fine_code` | the code of the estimate |
| `noise_floor_ps` | largest shift of an unkicked cycle against the reference |
| `noise_carry_ps` | largest shift in the unkicked cycle after a net's last kick |
| `noise_cpu_s` | ngspice CPU time of the estimate, also counted in `cpu_s` |

The log names the dominant device and each block's white and flicker parts, and prints every net's peak shift. The run folder holds `noise.json`, with the phase noise by block against offset and every net's sensitivity. `make phase-noise NOISE_RUN=<run folder>` draws it into `doc/phase-noise.png`.

For development, `python3 benches/loop.py --noise-only --corner tt --code 3,6` runs the estimate alone at a given code, without the fit. Add `--kick-scale` to scale every kick's charge, or `--untrimmed` to place the whole coarse line and multiplexer and kick every net of the multiplexer.
