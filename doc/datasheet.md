# Cosal forwarded-clock deskew DLL, SKY130

Cosal is the clock path of the receive side of a die-to-die link. The transmitter forwards a differential clock of 500 to 800 MHz, centred in the data eye, and Cosal delays it so that the rising edge at the data samplers' clock pins (`clk_smp`, 200 fF) lands exactly half a period after the rising edge at its input. The delay of the buffer that drives the samplers is cancelled across process, voltage and temperature, so the samplers strobe the middle of the eye. Cosal runs from one 1.8 V supply (5% either way) over -40 to 125 °C on the SKY130 PDK.

The IP is delivered in two parts. `cosal_analog` (`spice/cosal_analog.sp`) holds the nine analog blocks as hand-written transistor netlists, with the phase detector drawn in Magic (`layout/cosal_pd.tcl`). `cosal_ctrl` (`rtl/`) is the synthesisable SystemVerilog controller with an APB register port, and `flow/` takes it through the stock OpenROAD flow on the sky130hd cells.

Locking is coarse-fine and all digital. A TDC samples the 32 taps of a coarse buffer line on the edge of the complement clock, and the controller takes the first transition less an insertion offset as the coarse code. A SAR then sets a 4-bit switched-load fine stage. Tracking moves one fine LSB per controller cycle from the decisions of a skewed-latch phase detector, which compares `clk_smp` with the complement clock, and carries into the coarse code at either end of the fine range.

## Block diagram

```
in_p ─┐      clk (= tap 0) ┌────────┐ tap[31:0] ┌─────┐ mux_out ┌──────┐     ┌────────┐ clk_smp
in_n ─┴─[rx]──┬───────────▶│ coarse │──────────▶│ mux │────┬───▶│ fine │────▶│ outbuf │───┬──▶ samplers
              │            └────────┘──┐        └──▲──┘    │    └──▲───┘     └────────┘   │   (200 fF)
              │                        ▼ tap[31:0] │ sel   ▼ rclk  │ ftq                   │
              │      clkb ───────────▶[tdc]        └──[codereg]────┘                       │
              │                          │ q[31:0]      ▲ cg[4:0], ft[14:0], ld            │
              └──▶[div8]── clk_ctl ──▶┌────────────┐────┘                                 │
                      ▲  early_q,     │ cosal_ctrl │◀──▶ APB                               │
                      │  late_q ─────▶└────────────┘                                       │
                      └──── early, late ◀── [pd] ◀── ref = clkb, fb = clk_smp ◀─────────────┘
```

| Block | Function |
|---|---|
| `cosal_rx` | self-biased complementary differential receiver, AC coupled, with two matched converters that give `clk` (tap 0) and `clkb` |
| `cosal_coarse` | 31 CMOS buffer stages after tap 0 |
| `cosal_tdc` | 32 sense flip-flops on the taps, clocked by `clkb` through a latch-based gate |
| `cosal_mux` | two-level transmission-gate 32:1 multiplexer |
| `cosal_codereg` | Gray and thermometer decoder, then retiming latches that change the selects only while the selected tap is low |
| `cosal_fine` | one inverting stage with 15 switched MOS-gate loads |
| `cosal_outbuf` | one inverting stage into the sampler load |
| `cosal_pd` | differential skewed-latch detector with NC2MOS output latches (drawn) |
| `cosal_div8` | TSPC divide-by-8 for `clk_ctl`, with the decision capture and `ld` |

## Pins

`cosal_analog`:

| Pin | Direction | Description |
|---|---|---|
| `in_p`, `in_n` | in | forwarded clock, differential |
| `clk_smp` | out | sampler clock, 200 fF |
| `clk`, `clkb` | out | receiver outputs, true and complement (taps for the data path, if needed) |
| `clk_ctl` | out | controller clock, the reference divided by 8 (62.5 to 100 MHz) |
| `early_q`, `late_q` | out | detector decisions, captured two reference cycles before `clk_ctl` rises |
| `q[31:0]` | out | TDC word |
| `tdc_en` | in | TDC clock enable |
| `code_init` | in | opens the code register bank at power-up |
| `cg[4:0]` | in | coarse code, Gray |
| `ft[14:0]` | in | fine code, thermometer |
| `vdd`, `vss` | supply | 1.8 V and ground |

`cosal_ctrl`:

| Pin | Direction | Description |
|---|---|---|
| `clk` | in | `clk_ctl` from `cosal_analog` |
| `rst_n` | in | controller reset, active low, asynchronous assert |
| `early`, `late`, `tdc_q[31:0]` | in | `early_q`, `late_q` and `q[31:0]` from `cosal_analog` |
| `tdc_en`, `code_init`, `cg[4:0]`, `ft[14:0]` | out | to `cosal_analog` |
| `lock_ctl` | out | the controller's own lock flag, in the `clk_ctl` domain |
| `pclk`, `presetn` | in | register port clock (25 to 200 MHz, asynchronous to `clk_ctl`) and its reset |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | APB |
| `prdata[31:0]`, `pready`, `pslverr` | out | APB, `pready` always high |
| `lock` | out | lock as the status register reads it, in the `pclk` domain |

## Input clock

| Parameter | Range |
|---|---|
| Frequency | 500 to 800 MHz |
| Swing | 200 to 400 mV peak to peak on each side |
| Common mode | 0.6 to 1.2 V |
| Edges | 60 ps 20 to 80% |
| Source | 50 ohm per side, 100 fF of pad on each input |

The receiver is AC coupled through 290 fF, so its bias does not follow the input's common mode. The whole range holds at every corner and at ss, 1.71 V, -40 °C, except for the rows listed under [What is not met](#what-is-not-met).

## Registers

| Offset | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] ovr_en, [1] restart (writing 1 starts a search, reads 0) | RW | 0 |
| 0x04 | CODES | [4:0] ovr_coarse, [8:5] ovr_fine | RW | 0 |
| 0x08 | SETUP | [4:0] offset, [8:5] carry | RW | 9, 8 |
| 0x0C | STATUS | [0] lock, [1] cal_fail, [2] clock_ok, [3] busy, [6:4] state, [14:7] lost_count | RO | 0 |
| 0x10 | READBACK | [4:0] coarse, [8:5] fine, [14:9] tdc | RO, one snapshot | 0 |

Any other offset, an unaligned offset or a write to 0x0C or 0x10 answers PSLVERR and changes nothing. Unused bits read 0. The states are 0 reset, 1 TDC, 2 load, 3 SAR, 4 retry, 5 tracking, 6 calibration failed and 7 override. The offset's reset value (9 taps) is the TDC reading less the lock code measured by the steps bench from 500 to 800 MHz at every corner, and the carry's (8) is the fine code that follows a carry up, so that a carry moves the edge by about one LSB.

Writes go to fields in the `pclk` domain. The port carries all three writable registers to the controller as one snapshot, with a request and acknowledge toggle, and a write made while a load is in flight gets its own load after the acknowledge. Status and readback return as one snapshot with their own toggle, refreshed every controller cycle, so a read never waits on `clk_ctl`.

## Operation

**Power-up.** The receiver starts from any power-up state within 6.25 ns of the first input edge at tt and ss (5.0 ns at ff), and the divider is self-starting. While the controller is in reset it holds `code_init` high, which opens the code register bank, so the selects leave their power-up state before the line is used. `code_init` falls after the first TDC sample.

**Search.** After `rst_n` is released, the controller enables the TDC for one sample, takes the first tap not yet reached by the edge, subtracts the offset and loads that coarse code. The SAR then sets the fine code in four controller cycles. If the fine code ends at either end of its range, the controller moves one coarse step and repeats the SAR. At 800 MHz the loop locks in 98 reference cycles after reset release at every corner (122.5 ns), against 256 allowed.

**Tracking.** Each controller cycle the detector's decision, captured by the divider two reference cycles before `clk_ctl` rises, moves the fine code by one LSB (about 8 ps). At either end of the fine range the code carries into the coarse code. Lock is declared after four alternating decisions. A loss of lock (32 same-sign steps, or a carry past coarse code 0 or 31) is counted in lost_count and restarts the search.

**Override.** Writing `ovr_en` = 1 freezes the search and both lock counters and walks the codes to `ovr_coarse` and `ovr_fine`, one step a controller cycle. Lock reads 0 from the next `pclk` edge. On release the TDC measures once, and tracking resumes from the held codes if the TDC's estimate lies within four taps of the held code, or the search restarts otherwise. A release 8 fine LSB off lock relocks in 112 reference cycles at tt and ss and 120 at ff, with no search.

**Clock loss.** When the forwarded clock stops, `clk_ctl` stops with it and the controller keeps its state. The port sees bit 3 of a `clk_ctl` counter stand still for 32 `pclk` cycles, clears clock_ok, reads lock as 0 and holds a restart until the clock returns, so a clock that returns at another frequency is searched again and never reported locked at the old delay. After either reset a full load is forced, with busy set and lock masked until the controller acknowledges it.

## Specification

Every figure below is printed by a bench and judged by `signoff run` against the specification's limits. "Schematic" means the hand-written transistor netlists with junction areas and estimated wire loads, simulated in ngspice 45 with the SKY130 models. "Extracted" means the detector's Magic extraction (capacitance only) in place of its schematic, with every other block as schematic. "Model" means the behavioural loop fitted to the block benches of the same run. Unless a row says otherwise, the figures are from the CI run of `.ci/run` on a clean clone of commit 6b90dfd, and every figure that the CI run of commit 33c4a98 also gave is the same there.

| Row | Limit | tt | ss | ff | Bench and run | Source |
|---|---|---|---|---|---|---|
| `lock_tt`, `lock`: lock after reset release, 800 MHz | 256 cycles or less | 98 | 98 | 98 | `loop`, cold start | schematic, extracted detector |
| `lock_500`: lock after reset release, 500 MHz | 256 cycles or less | 100 | 100 | 100 | `model` | model |
| `relock_agreement`: model against transistors, relock after an override 8 LSB off | 20% or less | 7.1% | 7.1% | 0% | `loop`, relock run and model replay | schematic, extracted detector, and model |
| `delay_min`: loop delay at minimum code | 575 ps or less | 356 | 492 | 244 | `line`, commit 35e21ee | schematic |
| `delay_max`: loop delay at maximum code | 1,100 ps or more | 2,580 | 3,437 | 1,941 | `line` | schematic |
| `fine_range`: fine range over the largest coarse step, the smaller of coarse codes 0 and 1 at 800 MHz, 400 mV a side | 1.2 steps or more | 1.60 | 1.33 | 1.65 | `line`, commit 35e21ee | schematic |
| `fine_range_input`: the same at 0.6 and 1.2 V common mode, 200 and 400 mV a side (least, at 200 mV) | 1.2 steps or more | 1.57 | 1.24 | 1.65 | `line`, commit 35e21ee | schematic |
| `phase_error`: static phase error at `clk_smp`, 800 MHz, no trim | 25 ps or less | 3.96 | 3.01 | 3.12 | `loop`, cold start | schematic, extracted detector |
| `pd_offset`: detector offset, 3 sigma of 30 samples about the mean | 15 ps or less | 7.25 | -9.35 | 6.24 | `pd`, commit 4db261d | extracted |
| `pd_deadzone`: detector dead zone, 3 sigma of 30 samples | 15 ps or less | 3.03 | 3.89 | 2.18 | `pd`, commit 4db261d | extracted |
| goal: offset plus dead zone (the two rows above) | 15 ps or less | 13.24 (worst corner, ss) | | | `pd`, commit 4db261d | extracted |
| `pd_window` (`signoff/cosal_pd.toml`): offset plus dead zone of each sample, 3 sigma | 15 ps or less | 8.06 | (9.96) | (7.14) | `pd`, analog configuration, commit 4db261d | extracted |
| Offset plus dead zone of each sample, 3 sigma of 120 samples (`pd_window_120`) | 15 ps or less | | 9.08 | | `pd`, commit 4db261d | extracted |
| `supply_jitter`: 20 mV p-p at 10 MHz, 500 MHz, deterministic, at the bench's own lock code | 30 ps p-p or less | 25.9 | 28.8 | 20.8 | `supply`, CI run of commit 6b90dfd | schematic |
| `random_jitter`: random jitter added, 10 kHz to 400 MHz, 800 MHz (estimate) | 3 ps rms or less | 0.27 | 0.61 | 0.20 | `model`, `signoff sim` at each corner on commit a1123b8 | estimate from the schematic's simulated sensitivities and device noise |
| `random_jitter_stretch` | 1.5 ps rms or less (stretch) | 0.27 | 0.61 | 0.20 | as above | as above |
| `power`: analog power, 800 MHz, locked, 200 fF load | 8 mW or less | 6.24 | (5.75) | (6.98) | `loop`, cold start | schematic, extracted detector |
| `logic_power`: controller power at 100 MHz (stretch) | 1.5 mW or less (stretch) | 5.61 (unmet) | | | `flow`, `signoff sim` on commit 750e573 | routed netlist, typical library |
| goal `power_total_mw`: analog plus controller | 8 mW or less | 11.85 (unmet) | | | `loop` and `flow` | as the two rows above |
| `logic_failures`: controller bench, closed around the model | 0 | 0 | | | `logic` | RTL in Icarus |
| `logic_unknown`: outputs unknown after reset | 0 | 0 | | | `logic`, reset test | RTL in Icarus |
| `route_violations`: controller routing violations | 0 | 0 | | | `flow`, `signoff sim` on commit 750e573 | stock flow |
| `setup_slack`: worst setup slack, slow and fast libraries, 5% derate | 0 ns or more | 0.040 (ss_100C_1v60) | | | `flow`, `signoff sim` on commit 750e573 | routed netlist with its parasitics |
| `hold_slack`: worst hold slack, slow and fast libraries, 5% derate | 0 ns or more | 0.055 (ff_n40C_1v95) | | | `flow`, `signoff sim` on commit 750e573 | routed netlist with its parasitics |

The rows without corners in the table above are judged once, because the specification states them at one corner or because their bench (logic and flow) has no corner. The power at ss and ff is printed by the same runs and not judged.

The project holds the blocks to further rows that the budgets rely on. The main ones are below, with the same run and source unless given.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| Receiver half-period error, code 1 and code 0 | 4 ps or less | 0.10, 0.01 | 0.00, 0.26 | 0.35, 0.29 | `line` | schematic |
| Receiver half-period error in the loop | 4 ps or less | 0.41 | 0.25 | 0.70 | `loop` | schematic, extracted detector |
| Receiver skew, mean and 3 sigma of 30 samples, 200 and 400 mV a side | 4 ps or less | -11.0 | -16.2 | -7.0 | `rx` | schematic (unmet) |
| Receiver skew at ss and -40 °C | 4 ps or less | | -21.8 | | `rx` | schematic (unmet) |
| Receiver power, nominal input | 0.8 mW at tt | 1.53 | | | `rx` | schematic (unmet) |
| Receiver start and return after a stop | 20 ns or less | 6.25, 10.0 | 6.25, 15.0 | 5.0, 3.75 | `rx` | schematic |
| Loop delay at minimum code at ss and -40 °C over the input range | 575 ps or less | | 551 | | `line`, commit 35e21ee | schematic |
| Slowest rise and fall at `clk_smp`, every coarse code at fine code 8 | 150 ps or less | 96, 101 | runts from code 22 (unmet) | 76, 67 | `line`, code sweep | schematic |
| Duty error at `clk_smp` at the codes that lock | 5% or less | 4.2% | 4.0% | 2.8% | `line`, code sweep, commit 35e21ee | schematic |
| Duty error at `clk_smp` at ss and -40 °C | 5% or less | | 14.0% (unmet) | | `line`, code sweep, commit 35e21ee | schematic |
| Lowest peak of `clk_smp` over every code | 90% of the supply or more | 101% | 0.3% (unmet) | 101% | `line`, code sweep, commit 35e21ee | schematic |
| Fine LSB, mean, the larger of coarse codes 0 and 1, 400 mV a side | 13 ps or less | 8.4 | 9.5 | 7.1 | `line`, commit 35e21ee | schematic |
| Detector offset and dead zone, nominal | offset 5 ps or less either way | 1.44, 0.25 | -0.06, 0.56 | 1.96, 0.30 | `pd`, commit 4db261d | extracted |
| Detector offset plus dead zone at ss and -40 °C, 3 sigma of 30 samples | 15 ps or less | | 11.75 | | `pd`, commit 4db261d | extracted |
| Supply jitter at ss and -40 °C, at the lock code | 30 ps p-p or less | | 48.2 (unmet) | | `supply`, CI run of commit 6b90dfd | schematic |
| Static phase error at ss, and at ss and -40 °C, 3 sigma of 30 samples | 25 ps or less | | 23.25, 27.78 (cold unmet) | | `phase`, commit f69e154 | schematic path, extracted detector |
| Offset error, TDC reading less the lock code, against 9 taps | 1 tap or less | 1 | 1 | 1 | `steps` | schematic, extracted detector |
| Edges missing or extra at `clk_smp` over 48 code loads | none | 0 | 0 | 0 | `steps` | schematic, extracted detector |
| Shortest pulse at `clk_smp` over the code loads | 0.4 of the period or more | 0.447 | 0.454 | 0.462 | `steps` | schematic, extracted detector |
| Delay of an edge between the old and new code | 3 ps or less | 1.33 | 5.42 (unmet; commit 35e21ee) | 0.30 | `steps` | schematic, extracted detector |
| Late captures of the code register | none | 0 | 0 | 0 | `steps` | schematic, extracted detector |
| Relock distance, searches, and step difference | 6 to 10 LSB, none, 1 | 7, 0, 1 | 7, 0, 1 | 8, 0, 0 | `loop` | schematic, extracted detector, and model |

The README's results table lists every project row with its figures.

### Static phase error with mismatch

The loop locks `clk_smp` to the rise of `clkb` at the detector, so the receiver's skew between its halves, the detector's offset and the bang-bang residue of the fine code reach the sampler one for one. The `phase` bench measures them together on 30 mismatch samples of the clock path at the 800 MHz lock code with the extracted detector, 200 mV a side. Each sample's figure is the worse of the two fine codes on either side of its own balance point.

| Row | Limit | 3 sigma | Receiver part, sigma | Detector part, sigma | Source |
|---|---|---|---|---|---|
| `static_error`, ss | 25 ps or less | 23.25 ps | 5.29 ps | 3.61 ps | schematic path, extracted detector |
| `static_error_cold`, ss at -40 °C | 25 ps or less | 27.78 ps (unmet) | 7.05 ps | 2.75 ps | schematic path, extracted detector |

Both rows are from `signoff sim signoff/cosal.toml phase --corner ss -j 3` on commit f69e154, with each decision read after the code has been held for six cycles. The shares come from the split of each sample's own error into the receiver's skew and the detector's offset.

## Random jitter

The random jitter that the DLL adds to the rising edge at `clk_smp` at 800 MHz, integrated from 10 kHz to 400 MHz, is an estimate from simulated sensitivities and device noise, not a measurement, because ngspice has no periodic noise analysis and its devices are silent in transient. The `model` bench finds each net's impulse sensitivity from small charge kicks in one transient of the clock path at the fitted loop's 800 MHz lock code, and each device's thermal and flicker drain noise from `.noise` at the bias points along the edge, and sums the devices and blocks in power (`doc/noise-budget.md`). No loop filtering is applied, because the bang-bang tracking is far slower than 10 kHz at these amplitudes.

| Share, ps rms | tt | ss | ff |
|---|---|---|---|
| Receiver | 0.213 | 0.558 | 0.133 |
| Coarse stages in use | 0.103 | 0.116 | 0.100 |
| Multiplexer | 0.110 | 0.178 | 0.069 |
| Fine stage | 0.074 | 0.108 | 0.079 |
| Output stage | 0.025 | 0.032 | 0.023 |
| Total (white, flicker) | 0.273 (0.262, 0.074) | 0.608 (0.587, 0.157) | 0.197 (0.189, 0.058) |

The receiver dominates at every corner, at ss through its amplifier's NMOS (`xrx.xmnb`, 0.33 ps). Figures from `signoff sim signoff/cosal.toml model` at each corner on commit a1123b8 (schematic, with the extracted detector, which is not on the clock path).

## Power by block

The loop bench gives the analog power of the whole DLL, locked at 800 MHz at tt: 6.24 mW with the extracted detector (CI runs of commits 33c4a98 and 6b90dfd). The split below is from `make power-blocks` (`model/power_blocks.py`), which runs the blocks as `cosal_analog` places them at the typical lock code (3, 6) at 800 MHz, with every cell on its own supply, and averages over the last 8 reference cycles. It is a schematic run, with the detector's schematic, on the netlists of commit 33c4a98, and its total (6.03 mW) is 0.2 mW under the loop's, mostly because the extracted detector draws 0.12 mW more than its schematic.

| Block | Power at tt, mW | Note |
|---|---|---|
| `cosal_rx` | 1.55 | includes its output stages into `clk`, `clkb`, `mux0` and the dummy |
| `cosal_coarse` | 2.71 | every stage toggles, whatever the code |
| `cosal_mux` | 0.00 | transmission gates, whose charge the taps supply |
| `cosal_fine` | 0.28 | |
| `cosal_outbuf` | 0.70 | includes the 200 fF sampler load and its wire |
| `cosal_tdc` | 0.24 | gated off, clock driver on `clkb` |
| `cosal_codereg` | 0.07 | |
| `cosal_pd` | 0.30 | schematic, before the latches were widened; the `pd` bench reads 0.35 mW on the schematic and 0.48 mW extracted at tt (commit 4db261d) |
| `cosal_div8` | 0.15 | |
| Input copies on `clk`, `clkb` and `clk_smp` | 0.04 | the deck's load copies |
| `cosal_ctrl` | 5.61 (unmet) | `flow` bench, `signoff sim` on commit 750e573 |

## Plots

![Tuning curves](tuning-curves.png)

Delay from `clk` to `clk_smp` against the coarse code (fine code 0) and the fine code (coarse code 1) at tt, ss and ff, 500 MHz (`make tuning`, line block bench, schematic, netlists of commit 4377acf).

![Lock transient](lock-transient.png)

Relock from 8 fine LSB off lock after the override's release at tt, 800 MHz, transistors against the fitted model (`make lock-transient` after `signoff sim signoff/cosal.toml loop --corner tt` on commit fffb99d, schematic with the extracted detector).

![Phase noise by source](phase-noise.png)

Phase noise added at `clk_smp` by block at ss, 800 MHz (`make phase-noise`, from the `model` bench run at ss on commit a1123b8). It is an estimate from simulated sensitivities and device noise.

![Detector layout](cosal_pd-layout.png)

The detector as drawn by `layout/cosal_pd.tcl` (`make layout-plot`), 39.2 by 11.2 um.

## Integration

- Drive `in_p` and `in_n` from the pads directly. The benches place 50 ohm and 100 fF per side; more pad capacitance slows the receiver and moves its delay, which the loop cancels, but it also lowers the swing at 800 MHz.
- Load `clk_smp` with the samplers' 200 fF and keep its wire near the 24 fF that the benches carry. A heavier load slows both edges at `clk_smp`, whose rows already fail at ss on the long line.
- Place the detector next to the samplers and take its `fb` input from the sampler clock node itself. The loop locks the detector's `fb` to its `ref`, so any wire delay between the sampler pins and `fb`, or between `clkb` and `ref`, moves the sampling phase one for one. The benches carry 4 fF of wire on each.
- The estimated wire loads of `cosal_analog` are 12 fF on `clk`, 16 fF on `clkb`, 6 fF on `mux0` and 24 fF on `clk_smp`. A layout with more must be benched again.
- Decouple `vdd` next to the line. 20 mV of ripple at 10 MHz moves the edge by up to 29.8 ps p-p at ss, against 30 ps.
- Give the data receivers the clock receiver's design, so that their delay tracks it.
- Place `cosal_ctrl` near `cosal_analog`. `cg` and `ft` must settle within two reference cycles of the rise of `clk_ctl`, and `early_q` and `late_q` arrive two reference cycles before it, which `flow/` constrains.

## What is not met

These rows are printed as unmet by every CI run and stand in `signoff/pending` with their best figures and recorded attempts:

| Row | Figure, worst corner | Limit | Reason |
|---|---|---|---|
| Receiver skew (`rx_skew`, `rx_skew_cold`) | -16.2 ps at ss, -21.8 ps at ss and -40 °C | 4 ps | the converters' offsets over the amplifier's output slope; meeting it needs several hundred microamps more or a skew trim |
| Receiver power (`rx_power`) | 1.53 mW | 0.8 mW | most of it in the converters, whose current sets the skew |
| Static phase error at ss and -40 °C (`static_error_cold`) | 27.78 ps at 3 sigma | 25 ps | the receiver's skew, 7.05 ps sigma of its 30 samples there; the row at ss with 125 °C reads 23.25 ps and is met |
| Supply jitter at ss and -40 °C (`supply_jitter_cold`) | 48.2 ps p-p | 30 ps | slow, cold cells are most supply-sensitive; the receiver alone spreads 16.4 ps |
| Edge between codes (`step_single_edge`) | 5.42 ps at ss | 3 ps | the new select is still turning on as the new tap rises at ss |
| `clk_smp` peak, rise and fall on the long line (`smp_peak`, `smp_rise`, `smp_fall` and their cold rows) | runts from coarse code 20 at 800 MHz at ss | 90%, 150 ps | each coarse stage takes about 10 ps of high time, so the pulse shrinks to a runt on the long line; the codes that lock are not affected |
| Duty error at ss and -40 °C (`smp_duty_cold`) | 14.0% | 5% | a short high time at coarse codes 0 and 1, mostly from the receiver, the first coarse stage and the multiplexer |
| Controller power (`logic_power`, stretch) and the goal `power_total_mw` | 5.61 mW, total 11.85 mW | 1.5 mW, 8 mW | pclk at 200 MHz and a stated activity of one cycle in ten on every register; the clock tree and the pclk-domain registers, which change only on a write, take most of it, and clock gating them is not built yet |
