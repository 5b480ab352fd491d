# Cosal

Cosal is a forwarded-clock deskew DLL for the receive side of a die-to-die link on SKY130. The transmitter forwards a differential clock of 500 to 800 MHz, centred in the data eye. Cosal delays that clock so that the edge reaching the data samplers' clock pins (`clk_smp`, 200 fF) lands exactly half a period after the edge at its input, which cancels the delay of the clock buffer across process, voltage and temperature. It runs from one 1.8 V supply (5% either way) over -40 to 125 °C.

The receiver takes a differential clock from 0.6 to 1.2 V common mode with 200 to 400 mV peak to peak on each side, at every corner and at ss, 1.71 V, -40 °C, through 50 ohm and 100 fF of pad per side.

Locking is coarse-fine and all digital. A TDC samples the 32 taps of a coarse line on the edge of the complement clock, a thermometer coder finds the first transition, and the controller subtracts an insertion offset to set the coarse code. A SAR then sets a 4-bit switched-load fine stage. Tracking moves one fine LSB per controller cycle and carries into the coarse code at either end of the fine range. The analog blocks are hand-written SPICE on the SKY130 PDK, and the controller is synthesisable SystemVerilog.

```
rx_p ─┐      clk (= tap 0) ┌────────┐ tap[31:0] ┌─────┐ mux_out ┌──────┐     ┌────────┐ clk_smp
rx_n ─┴─[rx]──┬───────────▶│ coarse │──────────▶│ mux │────┬───▶│ fine │────▶│ outbuf │───┬──▶ samplers
              │            └────────┘──┐        └──▲──┘    │    └──▲───┘     └────────┘   │   (200 fF)
              │                        ▼ tap[31:0] │ sel   ▼ rclk  │ ftq                   │
              │      clkb ───────────▶[tdc]        └──[codereg]────┘                       │
              │                          │ q[31:0]      ▲ cg[4:0], ft[14:0], ld            │
              └──▶[div8]── clk_ctl ──▶┌────────────┐────┘                                 │
                      ▲  early_q,     │ controller │                                       │
                      │  late_q ─────▶└────────────┘                                       │
                      └──── early, late ◀── [pd] ◀── ref = clkb, fb = clk_smp ◀─────────────┘
```

The datasheet (`doc/datasheet.md`) gives the pins, the operation, every row of the specification with its figures, the power by block and the integration notes.

## Registers

The controller has an APB port on its own clock `pclk` (25 to 200 MHz, asynchronous to `clk_ctl`) with its own active-low reset `presetn`. PREADY is always high, so the port never waits on `clk_ctl`. Any other offset, an unaligned offset, or a write to 0x0C or 0x10 answers PSLVERR and changes nothing. Unused bits read 0.

| Offset | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] ovr_en, [1] restart (writing 1 starts a search, reads 0) | RW | 0 |
| 0x04 | CODES | [4:0] ovr_coarse, [8:5] ovr_fine | RW | 0 |
| 0x08 | SETUP | [4:0] offset, [8:5] carry | RW | 9, 8 |
| 0x0C | STATUS | [0] lock, [1] cal_fail, [2] clock_ok, [3] busy, [6:4] state, [14:7] lost_count | RO | 0 |
| 0x10 | READBACK | [4:0] coarse, [8:5] fine, [14:9] tdc | RO, one snapshot | 0 |

The states are 0 reset, 1 TDC, 2 load, 3 SAR, 4 retry, 5 tracking, 6 calibration failed and 7 override. A write to 0x00, 0x04 or 0x08 goes to the `pclk` side's fields, and the port carries all of them to the controller as one snapshot with a request and acknowledge toggle. A write made while a load is in flight gets its own load after the acknowledge, so no write is lost while `clk_ctl` is slow or stopped. Status and readback come back as one snapshot with their own toggle. When `clk_ctl` stops, the port sees bit 3 of a `clk_ctl` counter stand still for 32 `pclk` cycles, clears clock_ok, reads lock as 0 and holds a restart until the clock returns. A clock that has not run since the controller's reset queues no restart, because the controller searches after its reset anyway. After either reset a full load is forced, with busy set and lock masked until the controller acknowledges it. The search starts at once after a controller reset, and if the first load after it brings another offset or carry once the TDC reading has been used, the controller searches once more with them. The `lock` output is the status bit as read, in the `pclk` domain, and `lock_ctl` is the controller's own flag.

An override (`ovr_en` = 1) freezes the search and both lock counters, and walks the codes to `ovr_coarse` and `ovr_fine` one step a controller cycle, coarse first. The write clears `lock` on the next `pclk` edge, and lock stays masked until a status snapshot shows the controller's answer to the last write, so an override turned on and off at once reads lock 0 until the relock. On release the TDC measures once. Tracking resumes from the held codes with lock low if the TDC's estimate lies within four taps of the held coarse code plus the fine code's coarse equivalent (eight fine LSB a tap, fine code 8 as the centre), and the search restarts otherwise.

Lock is declared after four alternating decisions, holds counted alike, and a step that repeats the sign of the step before starts a new run of one. A loss of lock (32 same-sign steps, or a carry past coarse code 0 or 31) is counted in lost_count only while lock is set. Without lock, a carry past either end restarts the search and counts no loss.

## Results

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| Lock after reset release, 800 MHz | 256 cycles or less | 98 | 98 | 98 | `loop` bench, cold start | schematic, extracted detector |
| Static phase error at `clk_smp`, 800 MHz | 25 ps or less | 3.96 | 3.01 | 3.12 | `loop` bench, cold start | schematic, extracted detector |
| Peak phase error over the last 32 locked cycles | | 8.33 | 8.67 | 6.50 | `loop` bench, cold start | schematic, extracted detector |
| Fall at `clk_smp` less half a period after the rise, in lock | | -44.1 | -27.6 | -29.7 | `loop` bench, cold start | schematic, extracted detector |
| Rise of `clkb` against half a period after `clk`, in lock | 4 ps or less | 0.41 | 0.25 | 0.70 | `loop` bench, cold start | schematic, extracted detector |
| Analog power, 800 MHz, locked | 8 mW or less at tt | 6.24 | 5.75 | 6.98 | `loop` bench, cold start | schematic, extracted detector |
| Relock after an override 8 fine LSB off, transistors (reference cycles) | | 112 | 112 | 120 | `loop` bench, relock run | schematic, extracted detector |
| Relock on the fitted model over the same distance, and its error | 20% or less | 104, 7.1% | 104, 7.1% | 120, 0% | `loop` bench, model replay | model |
| Distance covered by the relock on transistors | 6 to 10 LSB | 7 | 7 | 8 | `loop` bench, relock run | schematic, extracted detector |
| Searches after the release, both runs | none | 0 | 0 | 0 | `loop` bench | schematic, extracted detector, and model |
| Single steps to lock, transistors and model | within 1 | 11, 10 | 11, 10 | 12, 12 | `loop` bench | schematic, extracted detector, and model |
| Lock after reset release, 500 MHz | 256 cycles or less | 100 | 100 | 100 | `model` bench | model, fitted with the extracted detector |
| Lock after reset release, 800 MHz | | 97 | 97 | 97 | `model` bench | model, fitted with the extracted detector |
| Random jitter added at `clk_smp`, 10 kHz to 400 MHz, 800 MHz (estimate, not a measurement) | 3 ps rms or less (stretch 1.5) | 0.27 | 0.61 | 0.20 | `model` bench, noise budget | estimate from simulated sensitivities and device noise, schematic |
| Controller routing violations | none | 0 | | | `flow` bench | routed netlist |
| Controller worst setup slack, ss_100C_1v60 and ff_n40C_1v95, 5% derate | 0 ns or more | 0.040 (at ss_100C_1v60) | | | `flow` bench | routed netlist with its parasitics |
| Controller worst hold slack, same libraries and derate | 0 ns or more | 0.055 (at ff_n40C_1v95) | | | `flow` bench | routed netlist with its parasitics |
| Controller power at 100 MHz, tt_025C_1v80, stated activity | 1.5 mW or less (stretch) | 5.61 (unmet) | | | `flow` bench | routed netlist with its parasitics |
| Analog and controller power | 8 mW or less | 11.85 (unmet) | | | `loop` and `flow` benches | as the two rows |
| Loop delay at minimum code | 575 ps or less | 356 | 492 | 244 | `line` bench, commit 35e21ee | schematic |
| Loop delay at minimum code, 0.6 and 1.2 V common mode, 200 and 400 mV a side (worst) | 575 ps or less | 356 | 492 | 244 | `line` bench, commit 35e21ee | schematic |
| Loop delay at minimum code at ss and -40 C over the input range (worst) | 575 ps or less | | 551 | | `line` bench, commit 35e21ee | schematic |
| Loop delay at maximum code, 500 MHz | 1,100 ps or more | 2,580 | 3,437 | 1,941 | `line` bench | schematic |
| Fine range over the largest coarse step, the smaller of coarse codes 0 and 1 at 800 MHz, 400 mV a side | 1.2 steps or more | 1.60 | 1.33 | 1.65 | `line` bench, commit 35e21ee | schematic |
| Fine range at 0.6 and 1.2 V common mode, 200 and 400 mV a side (least, at 200 mV) | 1.2 steps or more | 1.57 | 1.24 | 1.65 | `line` bench, commit 35e21ee | schematic |
| Fine LSB (mean, the larger of coarse codes 0 and 1, 400 mV a side) | 13 ps or less | 8.4 | 9.5 | 7.1 | `line` bench, commit 35e21ee | schematic |
| Largest coarse step | | 79 | 103 | 63 | `line` bench, commit 35e21ee | schematic |
| Slowest rise and fall at `clk_smp`, fine code 8, every coarse code that crosses both levels | 150 ps or less | 96, 101 | runts from code 22 at 800 MHz (unmet); 126, 143 at the codes that lock | 76, 67 | `line` bench, code sweep | schematic |
| Duty error at `clk_smp` at the codes that lock, 500 and 800 MHz (worst) | 5% or less | 4.2% | 4.0% | 2.8% | `line` bench, code sweep, commit 35e21ee | schematic |
| Duty error at `clk_smp` at ss and -40 C over the input range (worst) | 5% or less | | 14.0% (unmet) | | `line` bench, code sweep, commit 35e21ee | schematic |
| Lowest peak of `clk_smp` over every code, of the supply | 90% or more | 101% | 0.3% (runts from code 20 at 800 MHz, unmet) | 101% | `line` bench, code sweep, commit 35e21ee | schematic |
| Receiver half-period error, code 1 and code 0 | 4 ps or less | 0.10, 0.01 | 0.00, 0.26 | 0.35, 0.29 | `line` bench | schematic |
| Receiver half-period error over the input range, and at ss and -40 C (worst) | 4 ps or less | 0.12 | 0.31, 0.65 | 0.35 | `line` bench | schematic |
| Move of `clk` between coarse codes 0 and 1 | 1 ps or less | 0.11 | 0.26 | 0.06 | `line` bench | schematic |
| Move of `clk` over the input range, and at ss and -40 C (worst) | 1 ps or less | 0.13 | 0.33, 0.25 | 0.06 | `line` bench | schematic |
| Receiver skew, mean and 3 sigma of 30 mismatch samples (worse side), 200 and 400 mV a side | 4 ps or less | -11.0, -8.8 (unmet) | -16.2, -10.7 (unmet) | -7.0, -7.0 (unmet) | `rx` bench | schematic |
| Receiver skew at ss and -40 C, mean and 3 sigma, 200 and 400 mV a side | 4 ps or less | | -21.8, -19.4 (unmet) | | `rx` bench | schematic |
| Receiver delay, input pins to `clk` (over the input range; at ss and -40 C) | budget 200 ps at ss | 271 (271 to 278) | 358 (358 to 376; 387 to 399) | 193 (193 to 197) | `line` bench | schematic |
| Receiver power, nominal input (over the input range) | 0.8 mW at tt | 1.53 (1.53 to 1.68), unmet | 1.34 (1.34 to 1.43) | 1.94 (1.94 to 2.20) | `rx` and `line` benches | schematic |
| Receiver start after power-up, and after a clock stop (ns; at ss and -40 C) | 20 ns or less | 6.25, 10.0 | 6.25, 15.0 (5.0, 16.25) | 5.0, 3.75 | `rx` bench | schematic |
| Detector offset and dead zone, 3 sigma of 30 samples about the mean | 15 ps or less each | 7.25, 3.03 | -9.35, 3.89 | 6.24, 2.18 | `pd` bench, commit 4db261d | schematic, extracted detector |
| Detector offset plus dead zone at ss and -40 C, 3 sigma of 30 samples | 15 ps or less | | 11.75 | | `pd` bench, commit 4db261d | schematic, extracted detector |
| Detector offset and dead zone, nominal | offset 5 ps or less either way | 1.44, 0.25 | -0.06, 0.56 | 1.96, 0.30 | `pd` bench, commit 4db261d | schematic, extracted detector |
| Detector offset plus dead zone, 3 sigma of 30 samples (`pd_window` at tt in `signoff/cosal_pd.toml`, `pd_window_corners` at every corner), and of 120 samples at ss (`pd_window_120`) | 15 ps or less | 8.06 | 9.96; 9.08 | 7.14 | `pd` bench, commit 4db261d | extracted |
| Supply jitter, 20 mV at 10 MHz, 500 MHz, at the bench's own lock code (deterministic, noiseless run) | 30 ps or less | 25.9 | 28.8 | 20.8 | `supply` bench, CI run of commit 6b90dfd | schematic |
| Supply jitter at ss and -40 C, at the lock code | 30 ps or less | | 48.2 (unmet) | | `supply` bench, CI run of commit 6b90dfd | schematic |
| Static phase error with mismatch, 3 sigma of 30 samples, at ss and at ss and -40 C | 25 ps or less | | 23.25, 27.78 (cold unmet) | | `phase` bench, commit f69e154 | schematic path, extracted detector |
| Offset error, TDC reading less the lock code, against 9 taps, 500 to 800 MHz | 1 tap or less | 1 | 1 | 1 | `steps` bench | schematic, extracted detector |
| TDC reach past its sampling instant, 500 MHz | 2 taps or more | 15 | 19 | 11 | `steps` bench | schematic, extracted detector |
| Edges missing or extra at `clk_smp` over 48 code loads | none | 0 | 0 | 0 | `steps` bench | schematic, extracted detector |
| Shortest pulse at `clk_smp` over the code loads, of the period | 0.4 or more | 0.447 | 0.454 | 0.462 | `steps` bench | schematic, extracted detector |
| Delay of an edge between the old and new code, away from both | 3 ps or less | 1.33 | 5.42 (unmet; ss on commit 35e21ee) | 0.30 | `steps` bench | schematic, extracted detector |
| Late captures of the code register, `ld` swept at 800 MHz at ss, and the least margin before the fall of `rclk` | none | 0, 324 ps | 0, 197 ps | 0, 421 ps | `steps` bench | schematic, extracted detector |
| Spread of the delay with no code load (the bench's floor) | 0.3 ps or less | 0.005 | 0.062 | 0.001 | `steps` bench | schematic, extracted detector |
| Steps bench CPU time | | 1,656 s | 1,994 s | 1,748 s | `steps` bench | schematic, extracted detector |
| Loop bench CPU time, cold start and relock run | 30 minutes a run | 722 s, 970 s | 692 s, 958 s | 756 s, 1,076 s | `loop` bench | schematic, extracted detector |
| Model bench CPU time, with the noise estimate | | 1,058 s | 963 s | 1,210 s | `model` bench | schematic, extracted detector, and model |

Every figure is from the CI run of `.ci/run` on a clean clone of commit 6b90dfd, read from its run folders and its reports; each figure equals that of the CI run of commit 33c4a98 (or, for the random jitter estimate and the controller's rows, of `signoff sim signoff/cosal.toml model` on commit a1123b8 and `signoff sim signoff/cosal.toml flow` on commit 750e573), except the CPU times, the rows added since, and the detector's and static phase error's rows, which name their own runs (`signoff sim signoff/cosal.toml pd -j 8` and `signoff sim signoff/cosal_pd.toml pd -j 8` on commit 4db261d, and `signoff sim signoff/cosal.toml phase --corner ss -j 3` on commit f69e154), and the rows that the fine stage of commit 35e21ee moved, which name `signoff sim signoff/cosal.toml line -j 5` and `signoff sim signoff/cosal.toml steps --corner ss` on that commit. The receiver skew and the detector's 3-sigma figures are the rows' statistic (the mean plus or less 3 sigma of the 30 samples, the worse side), as the run's report gives them; the receiver delay and power over the input range come from the line bench's runs at the input points of that run. The CPU times are of a machine whose 8 cores the run kept busy, with nothing else running (`doc/ci-time.md`). `doc/lock-transient.png` draws the relock at tt of `signoff sim signoff/cosal.toml loop --corner tt` on commit fffb99d against the model (`make lock-transient` after that run), whose figures equal those of the CI run of commit 33c4a98.

### Static phase error with mismatch

The loop locks `clk_smp` to the rise of `clkb` at the detector, while the static phase error is timed from `clk`, so the receiver's skew between its halves, the detector's offset and the bang-bang residue of the fine code all reach the sampler one for one. The `phase` bench measures them together. It places the clock path at the 800 MHz lock code (receiver, the coarse line, mux, fine and output stages into the sampler load) and the extracted detector on its own edges, with mismatch on every device. For each of 30 samples it moves the fine code through the code register's output stages, the loop's own actuator, until two adjacent codes give different decisions, each read after the code has been held for six cycles, and prints `static_error_ps`, the larger magnitude over those two codes of the rise at `clk_smp` less the rise of `clk` plus half a period. The input is 200 mV a side, where the receiver skews most. The bench also prints each sample's receiver part (`rx_part_ps`, the rise of `clkb` less half a period after `clk`) and detector part (`pd_part_ps`, the rise of `clk_smp` less that of `clkb` at the code nearer balance), which split the error by block.

| Row | Limit | 3 sigma about the mean | Mean, sigma | Receiver part, sigma | Detector part, sigma |
|---|---|---|---|---|---|
| `static_error`, ss | 25 ps or less | 23.25 ps | 10.52 ps, 4.24 ps | 5.29 ps | 3.61 ps |
| `static_error_cold`, ss at -40 C | 25 ps or less | 27.78 ps (unmet) | 10.20 ps, 5.86 ps | 7.05 ps | 2.75 ps |

The figures are from `signoff sim signoff/cosal.toml phase --corner ss -j 3`, which runs both rows, on commit f69e154 (schematic path, extracted detector); the CI run of commit 35e21ee read the same 27.78 ps for the cold row. The receiver's part is the largest, and its sigma at ss matches the `rx` bench's 5.27 ps at 200 mV a side. The shares come from the split of each sample's own error, not from runs with mismatch on one block at a time. The cold row starts its search from that case's nominal lock code, (0, 8). A run took about 14 s of ngspice analysis time and 2.2 transients on average at ss, and 12 s and 2.6 transients at ss with -40 C, in those runs.

Every figure names the run that made it. "Schematic" means the hand-written transistor netlists with junction areas and estimated wire loads, simulated in ngspice 45 with the SKY130 models. "Model" means the behavioural stand-ins fitted to the block benches of the same run. "Extracted" means the detector's Magic extraction (capacitance only) in place of its schematic, with the other blocks as schematic; every bench that holds the detector simulates it so. Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

You need the tools of this machine: the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD, OpenSTA and KLayout, ngspice 45 with its XSPICE code models and `ivlng` (the Icarus Verilog link of `d_cosim`), Icarus Verilog 13, Verilator 5, Yosys with `read_slang`, Magic, the SKY130 PDK under `$PDK_ROOT`, Python 3.11, and the sign-off command `signoff`. The project needs `signoff` as a tool: it judges every figure against the specification's limits, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the typical-corner loop bench (the fit, the cold start and the relock run on transistors, and the model's replay). It shows the bench's log as it runs, and prints `lock_cycles`, `phase_error_ps` and the relock figures at the end:

```
make loop
```

Run the tests (build from source, unit tests, lint, controller smoke bench, then `signoff run` on every configuration in `signoff/`, then the pending list):

```
make test
```

Both commands first make a Python environment in `build/venv` with numpy, scipy, matplotlib and pytest.

`make test` runs both configurations side by side. On a clean clone of commit 6b90dfd on this machine (8 cores, 24 GB) `.ci/run` took 70 minutes and 30,497 s of CPU, and memory peaked at about 20 GB; the levers and their savings are in `doc/ci-time.md`. Run `make crossings` only where CI is not running too, because the two together overflow that memory.

More targets run outside CI:

| Target | What it runs |
|---|---|
| `make logic` | the logic bench and the reset test |
| `make steps` | the code step and carry bench at the typical corner |
| `make tuning` | the line's block benches at tt, ss and ff, drawn into `doc/tuning-curves.png` |
| `make lock-transient` | the relock transient of the last `make loop` run, drawn into `doc/lock-transient.png` |
| `make crossings` | each block's shortest bench in the four crossings, recorded in `doc/crossings.md` |
| `make swaps` | the loop's bring-up on the stand-ins with one block at a time on transistors (`doc/block-swaps.md`) |
| `make layout` | the detector's layout from `layout/cosal_pd.tcl` in Magic, into `build/layout/cosal_pd.gds` (also made by `make test`) |
| `make flow` | the controller through the stock OpenROAD flow and OpenSTA, into `build/flow` |
| `make phase-noise` | the phase noise by source of a `model` bench run (`NOISE_RUN`, default `build/noise-ss/spec/model/ss`) drawn into `doc/phase-noise.png` |
| `make power-blocks` | the analog blocks at the typical lock code, one supply a block, each block's power printed |
| `make layout-plot` | the detector's layout drawn into `doc/cosal_pd-layout.png` by `layout/plot_layout.py` with KLayout's Python module (`$PYTHON_EXE`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file for the nine analog blocks, and the composite `cosal_analog` |
| `rtl/` | the controller, one module a file (`cosal_step` is the sequencer's next state for one decision) |
| `flow/` | the OpenROAD flow script, its configuration, constraints and hooks |
| `model/` | behavioural stand-ins of the analog blocks, their first-cut parameters, the controller's `d_cosim` wrappers, and the plot generators |
| `benches/` | ngspice decks and the loop and steps bench commands |
| `cosal/` | measurement code, the block benches and fit of the model, the relock measurements, and the shared parts of the command benches |
| `tb/` | the controller's smoke testbench, the logic bench with its plant and parameter sets, and the reset test |
| `layout/` | the Magic script that draws the detector, and the layout plot's generator |
| `signoff/` | the locked limits, the configurations and the pending list |
| `doc/` | the datasheet, design review, failure notes, the record of the loop's block-by-block bring-up, the crossing runs and the plots |
| `tests/` | unit tests, cases, fixtures and fault patches |

## Loop bench

`benches/loop.py` is a command bench. Under `signoff` it builds its decks from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and compiles the controller from `rtl/` with Icarus for `d_cosim`. It first runs the model bench's block benches and fit (below), and runs the fitted model from reset release at 800 MHz to find the model's lock code. It then runs two transistor loops side by side, one ngspice process each:

- The cold start at 800 MHz. Every node begins at 0 V, the supply ramps up in 1 ns with no operating point, the controller is held in reset and released at 10 ns, and the code register is opened by the controller's `code_init` from the first `clk_ctl` edge in reset until the first TDC sample. The run stops 34 reference cycles after lock.
- The relock run. It starts in override at the model's lock code moved by 8 fine LSB. The code register is preset to that code through `init`, and the controller is preset in override with lock low by the relock wrapper (`model/cosal_ctrl_relock.sv`), which is bench code and not part of the controller. Before the controller leaves reset, the wrapper writes `ovr_en` = 0 through the register port, so the port's first load after reset releases the override. The run stops 34 reference cycles after lock.

The input clock comes from a 50 ohm kit resistor per side with 60 ps edges into 100 fF pads, and `clk_smp` drives 200 fF of kit MIM capacitors. Relock counts reference cycles from the `clk_ctl` edge at which the controller applies the release to the next rising edge of lock, and fails if lock was high at the release or never rises. The bench prints the distance the transistor run covered (start code to final lock code, in single steps), and the fitted model then replays exactly that distance from its own lock code. A lock code is read in the middle of the controller cycle whose edge raised lock, because the controller moves the code on that same edge. The transistor runs take a largest time step of 200 steps a reference cycle, 6.25 ps at 800 MHz (`doc/loop-time-step.md`), and the model's lock run and replay take 0.25 ps, because at ss the detector's dead zone is about 1 ps wide (`doc/failures/relock-steps-ss.md`). The loop bench runs its own block decks in its own run folder, as the model bench does. The two benches once shared one run of the block decks through a file lock, and that sharing was removed, because a bench's figures must come from its own run.

| Figure | Meaning |
|---|---|
| `lock_cycles` | reference cycles from reset release to lock, cold start |
| `phase_error_ps`, `phase_error_peak_ps` | mean and peak over the last 32 locked cycles of the time from the rise of `clk` plus half a period to the rise of `clk_smp`, as a magnitude |
| `fall_error_ps` | mean over the last 32 whole high pulses at `clk_smp` of the fall less half a period after the rise, positive for a long high time |
| `half_period_error_ps` | mean over the last 32 locked cycles of the rise of `clkb` less half a period after the rise of `clk`, as a magnitude |
| `power_mw` | analog supply power over the same window |
| `relock_cycles`, `relock_cycles_model` | relock on transistors and on the fitted model |
| `relock_error_pct` | the model's relock against the transistors' |
| `relock_distance_lsb` | single steps from the start code to the final lock code on transistors |
| `relock_searches` | searches after the release, both runs together |
| `relock_steps`, `relock_steps_model`, `relock_step_difference` | single steps to lock in each run, and their difference |
| `cpu_s`, `relock_cpu_s`, `model_cpu_s` | ngspice CPU time of the cold start, of the relock run, and of the block benches and model runs |

The path of each relock (every search and every single step, as codes) is written to the bench's log. `python3 benches/loop.py --cold-only` runs the cold start alone, `python3 benches/loop.py --model` runs the same loop on the first-cut stand-ins, and `make lock-transient` draws the relock transient of the last typical-corner loop run into `doc/lock-transient.png`.

## Model bench

`python3 benches/loop.py --fit-only` is the `model` command bench. It measures every block at the corner through block benches, two at a time: the line at every coarse code at 500 MHz and at every fine code at 500 and at 800 MHz, the TDC's sampling instant after `clkb`, the detector's offset and dead zone, and the divider's capture instant and its `clk_ctl`, `ld` and output delays. It fits the stand-ins' tables from those figures (each tap's rise and fall delay, each multiplexer code and each fine code) and runs the fitted loop, with the same controller in `d_cosim`, from reset release at 500 and 800 MHz side by side. Each fitted loop takes the fine and output stage tables measured at its own frequency, because at ss the fine stage's delay at 800 MHz differs from that at 500 MHz, and the loop bench's model runs take the 800 MHz tables. The coarse table stays at 500 MHz, because at ss and 800 MHz the pulse of a tap past about 20 stages is too short to pass the multiplexer whole. The 800 MHz fine sweep is measured as the loop tracks. Each fine code is held for three periods and its second period is measured, so the measured edge follows one at the same code, and the real TDC, gated off, and the real code register, opened by `init`, take the place of the copies of their inputs. The 800 MHz stand-ins also take the receiver's skew from that sweep. The bench prints `lock_cycles_500`, `lock_cycles_800`, the fitted figures (`fit_*`, with `fit_fine_lsb_800_ps`, `fit_fine_range_800_ps`, `fit_outbuf_delay_800_ps` and `fit_rx_skew_800_ps` from the 800 MHz sweep) and `cpu_s`. A loop that holds no lock within the allowed cycles prints the run length as a lower bound. `make tuning` draws the tuning curves of the three corners into `doc/tuning-curves.png` (schematic). The committed plot was drawn from the netlists of commit 0889b58.

## Noise budget

The `model` bench ends with an estimate of the random jitter that the DLL adds to the rising edge at `clk_smp` at 800 MHz, integrated from 10 kHz to 400 MHz, and prints it as `rj_ps` with each block's share (`rj_rx_ps`, `rj_coarse_ps`, `rj_mux_ps`, `rj_fine_ps`, `rj_outbuf_ps`) and its white and flicker parts. It is an estimate from simulated sensitivities and device noise, not a measurement, because ngspice has no periodic noise analysis and its devices are silent in transient. Each net of the clock path at the fitted loop's 800 MHz lock code takes 20 small charge kicks in one transient, which give its impulse sensitivity, and `.noise` at the bias points along the edge gives each device's thermal and flicker drain noise. The device terms are combined as the difference of the sensitivities of its drain and source nets, and the devices and blocks are summed in power (`cosal/noise.py`). It also prints the code of the estimate (`noise_coarse_code`, `noise_fine_code`), the numerical floor of the kick decks (`noise_floor_ps`), the shift still left in the cycle after a net's last kick (`noise_carry_ps`) and the noise part's CPU time (`noise_cpu_s`, which `cpu_s` includes). The method, its checks and its figures are in `doc/noise-budget.md`, and `make phase-noise` draws the phase noise by source into `doc/phase-noise.png`.

## Controller flow

`flow/run.sh` runs the stock OpenROAD flow scripts (`$FLOW_HOME`, platform sky130hd) on the whole controller of `rtl/`, register port included, into a work folder that it is given, with `flow/config.mk` and `flow/constraint.sdc`. The flow repairs at two corners (`CORNERS = slow fast`), ss_100C_1v60 and ff_n40C_1v95. The kit has no 125 °C library, so ss_100C_1v60 stands for ss at 125 °C, because its 1.60 V supply slows the cells more than the missing 25 °C would. `clk_ctl` runs at 100 MHz and `pclk` at 200 MHz, asynchronous to each other, and every crossing between them is bounded by one period of the receiving clock with no hold check. The port delays follow the Interfaces and timing table at 800 MHz: `early` and `late` arrive 7.05 to 7.5 ns after `clk_ctl`, `tdc_q` up to 3.3 ns, and the code outputs must settle 2.05 ns after `clk_ctl`, at the earliest rise of `ld`. The APB ports take 40% of the `pclk` period outside.

`benches/flow.py` is the `flow` command bench, with no corners. It runs the flow, then times the routed design with its OpenRCX parasitics in one OpenSTA session per library with a 5% derate (`benches/flow_sta.tcl`), and takes power at tt_025C_1v80 at 100 MHz with the clocks at their own rate, the decisions switching once a controller cycle and every other input and register output once in ten cycles of its clock. It prints `route_violations`, `setup_slack_ns` and `hold_slack_ns` (the worse of the two libraries, each logged) and `power_mw`. The reports are read by `cosal/flow_reports.py`, which fails on a missing or garbled report. The timing fix that the slow library needed is in `doc/failures/controller-flow.md`. The controller's power (5.61 mW) is over its 1.5 mW row, mostly in the clock tree and the `pclk`-domain registers, and is pending.

## Logic bench

`benches/logic.py` is a command bench with no corners. It runs the self-checking controller testbench (`tb/cosal_logic_tb.sv`) in Icarus around a plant written with the model's equations (`tb/cosal_plant.sv`): tap and fine-code delay tables, the detector's offset and dead zone, the TDC's sampling delay, the divider's decision latency and seeded decision noise, with one parameter set for each corner (`tb/plant_*.svh`). Each case prints its name and result, and the bench prints `failures`. The bench runs every case at `pclk` of 25, 100 and 200 MHz, and the case names carry the frequency. Cases that set their own `pclk` run once, and the two with a reference below 400 MHz skip 200 MHz, where one level of the clock-activity bit outlasts the port's time-out. The reset test (`tb/cosal_reset_tb.sv`) holds every input unknown during reset, then known, and prints `unknown_outputs`, the output bits still unknown after reset. `make logic` runs both outside `signoff`.

## Line bench

`benches/line.sp` places the receiver, coarse line, multiplexer, fine stage and output stage with copies of every next stage's gates as loads, and holds the codes from sources through 1 kohm kit resistors. It runs coarse codes 0 and 1 at 800 MHz at fine codes 0 and 15, and the maximum code at 500 MHz, timing the 800 MHz runs at their sixth cycle, once the receiver's coupling has settled, and prints the minimum and maximum delay, the coarse steps, the fine range at both coarse codes (`fine_range_code0_ps`, `fine_range_code1_ps`) with the smaller of the two over the largest coarse step (`fine_range_steps`) and the larger one's mean LSB (`fine_lsb_ps`, from `benches/line_fine.ctl`), the receiver's half-period error and delay, and each block's power (`rx_power_mw` and the others) at every input point it is run at.

With the deck parameter `sweep` at 1, it also steps the codes in one transient a pass, each code held for two periods with the second one measured: fine codes 0 to 15 at coarse codes 0 and 1 (800 MHz), coarse codes 0 to 31 at fine code 8 (800 and 500 MHz), and coarse codes 0 to 31 at fine code 15 (800 MHz). It echoes every code's delay, edges, duty error and swing, names the codes that lock at each frequency (those whose delay, moved over the fine range, covers half a period), and prints these figures:

| Figure | Meaning |
|---|---|
| `smp_rise_max_ps`, `smp_fall_max_ps` | slowest 20 to 80% edge at `clk_smp`, fine code 8, every coarse code, both frequencies |
| `smp_duty_error_800_pct`, `smp_duty_error_500_pct`, `smp_duty_error_max_pct` | largest fall less half a period after the rise, as a magnitude in percent of the period, over the codes that lock |
| `smp_peak_min_pct`, `smp_dip_min_pct` | lowest peak and least fall below the supply of `clk_smp` over every code, in percent of the supply |

A crossing is taken only where the waveform shows it, so a runt reads as an edge of a whole period or a duty error of 100% and fails its row without voiding the run. A missing supply, tap or `clk_smp` vector, or a tap that never rises, leaves every sweep figure unprinted, so the rows fail. The sweep runs at the three corners and at every cold input point (`doc/failures/sampler-edges.md`). The sweep's measurement is `benches/line_sweep.ctl`, which the deck sources after each pass and the unit tests run on ideal waveforms (`tests/cases/line_sweep.sp`).

## Receiver bench

The receiver (`spice/cosal_rx.sp`) is one self-biased complementary amplifier, after Bazes' self-biased CMOS differential amplifier (M. Bazes, "Two novel fully complementary self-biased CMOS differential amplifiers", IEEE JSSC 1991), and two identical self-biased converters with their inputs swapped, one for `clk` and one for `clkb`. Each converter drives a buffer inverter and the output stages of its half, as before (`mux0` and its dummy). The inputs are AC coupled through 290 fF kit capacitors, and the gates are biased from the amplifier's own output common mode through kit resistors, so the amplifier's current does not follow the input's common mode and is the same from 0.6 to 1.2 V. The amplifier's outputs reach the converters through a second pair of capacitors, biased from the same node, which block the amplifier's own offset. The design and its attempts are in `doc/failures/receiver-mismatch.md`.

Because the inputs are AC coupled, every bench that drives the receiver holds both inputs at the common mode for the operating point and steps them to the clock's first level at once, so the coupling capacitors start charged to the input's mean.

`benches/rx.sp` drives the receiver as the line bench does, with copies of the chip's loads on `clk`, `clkb` and `mux0`, and prints these figures:

| Figure | Meaning |
|---|---|
| `rx_skew_ps` | rise of `clkb` less half a period after the rise of `clk`, mean of cycles 7 to 10 at 800 MHz, signed |
| `rx_delay_ps` | input crossing to the rise of `clk`, same cycles |
| `rx_power_mw` | receiver supply power over cycles 7 to 10, output stages and their loads included |
| `rx_start_ns` | with `start` at 1: power-up from 0 V with the inputs at 0 V until the clock starts 20 ns later; time from the first input edge to the edge after which every rise of `clk` and `clkb` is there and within 1 ps of the settled half-period error |
| `rx_return_ns` | with `start` at 1: the clock held high from the operating point, as after a long stop, and started again; the same time |

The power-up run passes through the state in which both tails carry no current (bias node and outputs high, gates low), and the receiver leaves it as its gates charge towards the bias node. The settle time is set by the input coupling (about 2 ns) and the second coupling (about 0.4 ns). The settled half-period error is the mean of the run's last four cycles. The measurement is `benches/rx_start.ctl`, which the unit tests run on ideal waveforms. The rows `rx_skew` and `rx_skew_cold` judge `rx_skew_ps` at 3 sigma about the mean of 30 mismatch samples, at 200 and 400 mV a side. `rx_power` holds the power at tt with the nominal input, and `rx_start` and `rx_return` hold the settle times within 20 ns, the two controller cycles at 800 MHz that the lock budget gives the reset before the TDC samples, at every corner and at ss with -40 C. Run the power over the input range with `--at cm=0.6,0.9,1.2 --at swing=0.2,0.4`.

## Detector bench

`benches/pd.sp` drives the detector with the loop's own edges. `ref` is `clkb` from a receiver with the chip's `clkb` load, and `fb` is `clk_smp` from the fine stage at code 8 and the output stage into the 200 fF sampler load, with the fine stage's input driven like the multiplexer output. A search over the `fb` phase finds the early and late thresholds (`benches/pd_search.ctl`, which the unit tests run on ideal edges). Each probe is a run of its own with the phase held from the start, and its decisions are read in the sixth cycle, after the detector has settled at that phase, as it does while the loop holds a code for eight cycles. Every probe narrows both thresholds, to 0.2 ps. The search starts 6.4 ps either side of equal edges, and where a threshold's bracket still ends on that edge once both have narrowed, it moves that end out to twice the span, up to 25.6 ps, which saves about two probes a run against a 25.6 ps start. The bench prints `offset_ps`, `deadzone_ps`, `offset_plus_deadzone_ps`, `decisions_ok`, `valid_ps`, `power_uw` and both inputs' edges (`ref_edge_ps`, `fb_edge_ps`, `fb_fall_ps`). The model bench fits the stand-in detector from the same deck (`doc/failures/detector-inputs.md`).

## Detector layout

The detector is the one drawn block. `layout/cosal_pd.tcl` draws it in Magic from `spice/cosal_pd.sp` (`make layout`, into `build/layout/`), and both configurations simulate its extraction, capacitance only: `signoff/cosal.toml` gives `cosal_pd` its layout key, and `signoff/cosal_pd.toml` (kind analog) holds the detector alone with the `pd` bench, its locked row `pd_window` at tt and a nominal offset row `pd_offset_budget_drawn` at every corner, at which the planted detour is aimed. With the detector's offset centred, the detour's 4 ps at ss stays inside that row's 5 ps, so the fault is not caught and stands in `signoff/pending`. Row `pd_window_corners`, the same window at tt, ss and ff, stands in `signoff/cosal.toml` on the runs of `pd_offset`. The other blocks of the `pd` bench stay schematic there and are judged in `signoff/cosal.toml`.

![Detector layout](doc/cosal_pd-layout.png)

The `ref` path is drawn left of the axis and the `fb` path as its mirror image on the right, so every device, contact and wire of one path has its twin, except the input inverter's PMOS, which is 0.6 um on `fb` against 1.26 um on `ref`. Each path is one row of columns from the axis outwards: the window devices, the two latch halves, the NC2MOS stages and the output inverter, then the four input inverters, with `ref` and `fb` entering on equal short wires at the outer edges. NMOS hang from one line and PMOS stand on another above the gap, between a substrate-tapped `vss` rail and a well-tapped `vdd` rail that both halves share. Every device is its own island with 0.29 um of diffusion each side, the junction areas of the schematic. The latches' cross-coupling crosses the axis on four metal 2 tracks, in an order that gives each node and its mirror image the same neighbours. Every port is labelled on metal in the top cell. The plot above is drawn from the GDS by `layout/plot_layout.py` (`make layout-plot`), and is committed with it.

| Figure | Value | Run |
|---|---|---|
| Area (`cosal_pd.area_um2`) | 439 um2 (39.2 by 11.2 um) | `signoff run signoff/cosal_pd.toml --only drc,lvs,pex` on the tree of commit 95cb97a |
| Wiring capacitance (`cosal_pd.wiring_fF`) | 75.1 fF | the same run |
| DRC (KLayout deck and Magic's full rules), LVS | clean, match | the same run |
| Offset plus dead zone, 3 sigma of 30 samples (`pd_window`, `pd_window_corners`) | 8.06, 9.96, 7.14 ps at tt, ss, ff | `signoff sim signoff/cosal_pd.toml pd -j 8` and `signoff sim signoff/cosal.toml pd -j 8` on commit 4db261d |
| Offset plus dead zone, 3 sigma of 120 samples at ss (`pd_window_120`) | 9.08 ps | `signoff sim signoff/cosal.toml pd -j 8` on commit 4db261d |
| Offset plus dead zone at ss and -40 C, 3 sigma of 30 samples (`pd_window_cold`) | 11.75 ps | the same run |

The table gives the `pd` bench's nominal offset and dead zone on the schematic and on the extraction (`signoff sim signoff/cosal_pd.toml pd --samples 0` at each corner, with and without `--schematic`, on commit 4db261d). Every decision is read after the phase has been held for five cycles.

| Corner | Offset, schematic | Offset, extracted | Dead zone, schematic | Dead zone, extracted |
|---|---|---|---|---|
| tt | 1.82 ps | 1.44 ps | 0.15 ps | 0.25 ps |
| ss | 0.69 ps | -0.06 ps | 0.26 ps | 0.56 ps |
| ff | 2.16 ps | 1.96 ps | 0.45 ps | 0.30 ps |

The first drawn cell read -8.72 ps at ss, because the latch node that won one cycle was still recharging at the next edge, so the reset PMOS of the latches were widened and the cross-coupling tracks reordered (`doc/failures/detector-layout.md`). Read after five held cycles, the 2 um latch NMOS then left decisions near either threshold open when the window closed (a settled dead zone of 1.85 ps at ss), and the input PMOS fought the slow `fb` edge (-3.4 ps of offset at ss). The latch NMOS are now 4 um and the `fb` input's PMOS 0.6 um (`doc/failures/detector-settling.md`). The wiring raises the detector's power at tt from 351 to 481 uW.

## Supply bench

`benches/supply.sp` runs the receiver, line, multiplexer, fine stage and output stage at 500 MHz with 20 mV peak to peak at 10 MHz on the one supply. It finds the 500 MHz lock code itself, as the loop would settle: it estimates the coarse code from the tap times of one run, bisects the fine code there, and moves the coarse code by one where the fine range does not reach half a period, so that the path from `clk` to `clk_smp` lies nearest half a period (`benches/supply_lock.ctl`, printed as `lock_code`, `lock_fine` and `lock_path_ps`). It then prints `jitter_pp_ps`, the peak-to-peak spread of the delay from each rising differential crossing at the input to the next rise of `clk_smp` over one ripple period, which holds exactly 50 input periods. It is a deterministic figure of a noiseless run, not random jitter. The measurements are `benches/supply_jitter.ctl` and `benches/supply_lock.ctl`, which the unit tests run on ideal waveforms. Row `supply_jitter` holds it at every corner and `supply_jitter_cold` at ss with -40 C, where the cells are most supply-sensitive.

## Steps bench

`benches/steps.py` is a command bench that checks how the code register lands a code change on `clk_smp`. It places the receiver, coarse line, multiplexer, code register, fine stage and output stage as `cosal_analog` does, with the detector and copies of the divider's and TDC's input gates as their loads, and drives `cg`, `ft`, `ld` and `code_init` from sources through 1 kohm kit resistors with 100 ps edges. Every deck runs with a largest step of 5 ps, which is 250 steps a cycle at 800 MHz and 400 at 500 MHz. At 500, 650 and 800 MHz it first lets the TDC sample the line with the codes held at (1, 8), and takes the lock code as the coarse code whose delay at fine code 8 lies nearest half a period (the tap times plus the path from tap 1). The offset error is the TDC reading less the lock code, against the offset register's reset value in `rtl/cosal_ctrl.sv`.

At ss it then finds the code register's capture window at 800 MHz on short decks of its own, because the window comes latest at the slow corner. Each deck holds the codes at (c, 15) around the lock code c, changes them 2.6 periods after the clock starts, once the receiver's coupling has settled, loads (c + 1, 8) with one `ld` pulse and stops 2.25 periods after `ld` rises. `ld` is swept over one period in eight phases, and the pair of phases between which `ld` starts to miss a rising edge of `rclk` is split into quarters until it is 5 ps wide or less. A capture has settled when `capture` crosses half the supply and stays there until the fall of `rclk` that opens the bank. It is late when that happens less than 100 ps before the fall, or never. At every corner the capture of every load in the decks below is judged the same way, at four `ld` phases and three frequencies, so a change in tap or mux timing that moves the window toward those phases is still found at tt and ff.

It then runs, around the lock code c, a carry up from (c, 15) to (c + 1, 8), a coarse step down and up between (c + 1, 8) and (c, 8), and a carry down from (c + 1, 0) to (c, 7), each with `ld` at four phases a quarter period apart, and ends each deck with a window of the same length with no load. The codes change 0.35 of a period after an input edge, `ld` rises one period plus the phase later and lasts one period, and the next change follows four periods later. For each case it counts the rising edges at `clk_smp` against those of `clk` (one in each period-wide window around the old delay), takes the shortest high and low pulse, and prints the delay's move at every edge. It prints `offset_error_taps` (worst of the three frequencies), `tdc_reach_taps` (taps past the first unreached one at 500 MHz), `edge_count_errors`, `shortest_pulse_ratio` (shortest pulse over the period), `intermediate_delay_ps` (how far any edge between the old and new delay lies from both), `wrong_way_moves`, `carry_move_min_ps`, `step_floor_ps` (the largest spread of the delay over the windows with no load, the bench's own numerical floor), `late_captures`, `capture_margin_min_ps` (the least time from a settled capture to its fall of `rclk`) and `cpu_s`. The moves are judged as measured, not less the floor. `late_captures` counts the late captures of the loads and, at ss, of the sweep. The three frequencies, and three sweep decks at a time, run side by side, one ngspice process each.
