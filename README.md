# Cosal

Cosal is a forwarded-clock deskew DLL for the receive side of a die-to-die link on SKY130. The transmitter forwards a differential clock of 500 to 800 MHz, centred in the data eye. Cosal delays that clock so that the edge reaching the data samplers' clock pins (`clk_smp`, 200 fF) lands exactly half a period after the edge at its input, which cancels the delay of the clock buffer across process, voltage and temperature. It runs from one 1.8 V supply (5% either way) over -40 to 125 °C.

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

## Results

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| Lock after reset release, 800 MHz | 256 cycles or less | 98 | 98 | 98 | `loop` bench | schematic |
| Static phase error at `clk_smp`, 800 MHz | 25 ps or less | 5.3 | 46.8 (unmet) | 1.9 | `loop` bench | schematic |
| Analog power, 800 MHz, locked | 8 mW or less at tt | 4.85 | 4.56 | 5.20 | `loop` bench | schematic |
| Loop delay at minimum code | 575 ps or less at ss | 356 | 494 | 247 | `line` bench | schematic |
| Loop delay at maximum code, 500 MHz | 1,100 ps or more at ff | 2,642 | 3,509 | 2,000 | `line` bench | schematic |
| Fine range over the largest coarse step | 1.2 steps or more | 1.93 | 1.69 | 2.11 | `line` bench | schematic |
| Fine LSB (mean) | 13 ps or less | 8.8 | 10.5 | 7.3 | `line` bench | schematic |
| Coarse step | | 68 | 90 to 93 | 52 | `line` bench | schematic |
| Receiver half-period error | 4 ps or less | 1.6 | 2.3 | 0.9 | `line` bench | schematic |
| Offset error, TDC reading less the lock code, against 9 taps, 500 to 800 MHz | 1 tap or less | 1 | 1 | 0 | `steps` bench | schematic |
| TDC reach past its sampling instant, 500 MHz | 2 taps or more | 15 | 19 | 11 | `steps` bench | schematic |
| Edges missing or extra at `clk_smp` over 48 code loads | none | 0 | 0 | 0 | `steps` bench | schematic |
| Shortest pulse at `clk_smp` over the code loads, of the period | 0.4 or more | 0.373 (unmet) | 0.360 (unmet) | 0.409 | `steps` bench | schematic |
| Delay of an edge between the old and new code, away from both | 3 ps or less | 0.5 | 63.4 (unmet) | 0.3 | `steps` bench | schematic |
| Carries that move the edge the wrong way, of 24 | | 0 | 0 | 12 | `steps` bench | schematic |
| Detector offset, mean and sigma of 30 samples | 15 ps or less at 3 sigma | -0.2, 1.4 | 1.0, 1.9 | 0.3, 0.9 | `pd` bench | schematic |
| Detector dead zone, mean and sigma of 30 samples | 15 ps or less at 3 sigma | 1.4, 0.6 | 1.9, 0.8 | 1.0, 0.5 | `pd` bench | schematic |
| Offset plus dead zone, 3 sigma, worst corner | 15 ps or less | | 11.1 | | `pd` bench | schematic |
| Lock after reset release, behavioural loop | | 97 | | | `python3 benches/loop.py --model` | model |
| Loop bench CPU time | | 1,213 s | 1,114 s | 1,239 s | `loop` bench | schematic |
| Steps bench CPU time, three runs side by side | | 1,482 s | 1,345 s | 1,629 s | `steps` bench | schematic |

The transistor figures come from one CI run of `signoff run signoff/cosal.toml` on commit bc84985, and `signoff sim signoff/cosal.toml BENCH --corner C` gives the same numbers. The loop figures are from the power-up cold start at every corner. At ss the loop locks at coarse code 0, where the selected mux switch loads `clk` itself and delays it by about 40 ps. `clk_smp` is then aligned with `clkb`, as intended, but lies 47 ps after `clk` plus half a period, which is how the static phase error is defined, so the row is unmet there and stands in `signoff/pending`. A code load between coarse codes 0 and 1 there moves the edge over two reference cycles, partly because `clk` itself moves with that load, and at 650 MHz a load at ss leaves up to 3.6 ps of its move on the following edge.

The shortest pulse at `clk_smp` is a high pulse of the steady clock, not a runt of a code load (in every waveform of the CI run's `steps` bench, the shortest high pulse equals a steady value that repeats through the run). The coarse line, fine stage and output stage shorten the high time to 0.36 to 0.41 of the period (`doc/failures/clock-duty.md`), and the loop bench sees the same in lock (485 ps at tt and ss, 800 MHz). At ff a carry down moves the edge 3.7 to 4.2 ps later instead of earlier, because seven fine LSBs there exceed the coarse step. CPU times are ngspice's, measured while the CI run's other simulations shared the machine's eight cores.

The detector figures are from the same CI run. The behavioural loop uses first-cut typical parameters that are not fitted yet, so its figure only shows that the controller and the stand-ins close the loop. `doc/block-swaps.md` records that loop with one block at a time on transistors.

Every figure names the run that made it. "Schematic" means the hand-written transistor netlists with junction areas and estimated wire loads, simulated in ngspice 45 with the SKY130 models. No block has been drawn yet, so no figure comes from an extracted layout. Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

You need the tools of this machine: ngspice 45 with its XSPICE code models and `ivlng` (the Icarus Verilog link of `d_cosim`), Icarus Verilog 13, Verilator 5, Yosys with `read_slang`, the SKY130 PDK under `$PDK_ROOT`, Python 3.11, and the sign-off command `signoff`. The project needs `signoff` as a tool: it judges every figure against the specification's limits, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the typical-corner closed loop on transistors (it prints `lock_cycles` and `phase_error_ps`):

```
make loop
```

Run the tests (build from source, unit tests, lint, controller smoke bench, then `signoff run` on every configuration in `signoff/`, then the pending list):

```
make test
```

Both commands first make a Python environment in `build/venv` with numpy, scipy, matplotlib and pytest.

Two more targets run outside CI. `make steps` runs the code step and carry bench at the typical corner, and `make swaps` repeats the loop's bring-up on the stand-ins with one block at a time on transistors (`doc/block-swaps.md`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file for the nine analog blocks, and the composite `cosal_analog` |
| `rtl/` | the controller, one module a file |
| `model/` | behavioural stand-ins of the analog blocks, their parameters, and the controller's `d_cosim` wrapper |
| `benches/` | ngspice decks and the loop and steps bench commands |
| `cosal/` | measurement code and the shared parts of the command benches |
| `tb/` | the controller's smoke testbench |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | design review, failure notes, the record of the loop's block-by-block bring-up |
| `tests/` | unit tests, cases, fixtures and fault patches |

## Loop bench

`benches/loop.py` is a command bench. Under `signoff` it builds its deck from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `spice/cosal_analog.sp`, compiles the controller from `rtl/` with Icarus for `d_cosim`, and starts cold at 800 MHz: every node begins at 0 V, the supply ramps up in 1 ns with no operating point, the controller is held in reset and released at 10 ns, and the code register is opened by the controller's `code_init` until the first TDC sample. The input clock comes from a 50 ohm kit resistor per side with 60 ps edges into 100 fF pads, and `clk_smp` drives 200 fF of kit MIM capacitors. The run stops 34 reference cycles after lock. It prints `lock_cycles` (reference cycles from reset release to lock), `phase_error_ps` (the mean over the last 32 locked cycles of the time from the rise of `clk` plus half a period to the rise of `clk_smp`, as a magnitude), `phase_error_peak_ps`, `power_mw` (analog supply power over the same window) and `cpu_s` (ngspice's CPU time). `python3 benches/loop.py --model` runs the same loop on the behavioural stand-ins.

## Steps bench

`benches/steps.py` is a command bench that checks how the code register lands a code change on `clk_smp`. It places the receiver, coarse line, multiplexer, code register, fine stage and output stage as `cosal_analog` does, with the detector and copies of the divider's and TDC's input gates as their loads, and drives `cg`, `ft`, `ld` and `code_init` from sources through 1 kohm kit resistors with 100 ps edges. At 500, 650 and 800 MHz it first lets the TDC sample the line with the codes held at (1, 8), and takes the lock code as the coarse code whose delay at fine code 8 lies nearest half a period (the tap times plus the path from tap 1). The offset error is the TDC reading less the lock code, against the offset register's reset value in `rtl/cosal_ctrl.sv`.

It then runs, around the lock code c, a carry up from (c, 15) to (c + 1, 8), a coarse step down and up between (c + 1, 8) and (c, 8), and a carry down from (c + 1, 0) to (c, 7), each with `ld` at four phases a quarter period apart. The codes change 0.35 of a period after an input edge, `ld` rises one period plus the phase later and lasts one period, and the next change follows four periods later. For each case it counts the rising edges at `clk_smp` against those of `clk` (one in each period-wide window around the old delay), takes the shortest high and low pulse, and prints the delay's move at every edge. It prints `offset_error_taps` (worst of the three frequencies), `tdc_reach_taps` (taps past the first unreached one at 500 MHz), `edge_count_errors`, `shortest_pulse_ratio` (shortest pulse over the period), `intermediate_delay_ps` (how far any edge between the old and new delay lies from both), `wrong_way_moves`, `carry_move_min_ps` and `cpu_s`. The three frequencies run side by side, one ngspice process each.
