# Controller timing at the slow library

The controller of commit eada118 routed without a violation in the stock flow, but it missed setup by 3.43 ns at ss_100C_1v60 with the 5% derate. Its clk_ctl paths needed 13.4 ns against the 10 ns period, and 112 endpoints still failed after the flow's repair. The figures below come from `flow/run.sh build/flow` followed by OpenSTA on the routed netlist with the OpenRCX parasitics, one library per session, as the `flow` bench does. Run 1 used the RTL of eada118, runs 2 and 3 earlier forms of the changes below, and runs 4 and 5 the RTL of commit 1113ca0. The flow files were those of this change in the state that each row describes, before they were committed.

## Cause

The slow library at 1.60 V is about 2.5 times slower than the typical one. A full adder cell of the kit takes 0.7 to 0.9 ns a carry there, and a register's clock-to-output 0.8 ns. The worst path ran from the load request's synchroniser through the offset subtraction, the clamp, the ten-bit distance of the release check and the sequencer into `ft`, which took 12.8 ns. The detector's decision arrives 2.5 ns before clk_ctl (design review DR11), but the sequencer decoded it at the head of its logic, so the path from `early` to `ft` missed by 1.38 ns. The code outputs must settle 2.05 ns after clk_ctl at the earliest `ld`. In run 2 the clock tree took 1.13 ns of that at ss and the set register behind `code_init` another 1.18 ns, so the code outputs missed by 0.21 to 0.58 ns.

## Fix

The RTL keeps its function and is restructured.

- `cosal_step` holds the sequencer with the decision fixed, and the core places three of them (hold, step up, step down). The decision only selects among their next states. The module keeps its hierarchy, because synthesis otherwise shares their adders and moves the decision back to the head of the logic.
- The load phase's next state is built in the core from the estimate and the release check alone.
- The release check compares the estimate with two bounds made from the held codes. This is the same test as a distance above 32 or below -32 eighths of a tap, which was checked over all 32 estimates, 32 coarse codes and 16 fine codes.
- The offset is subtracted from the registered TDC reading for both the applied and the loaded offset, and the load toggle picks one.
- `code_init` comes from a register that resets to 0 through an inverter. The relock wrapper presets that register.

The flow leaves the subtractions to ABC instead of the kit's adder cells. It places the core at 60% utilisation with the clk_ctl pin in the middle of the analog edge and takes the port buffers off the code outputs. The clock tree has a clkbuf_16 root and clkbuf_8 leaves.

After the change the logic bench (`make logic`) reports 0 failures, and `make unit` passes. Outside the project, 3,000,000 cycles of random inputs through the old and the new core side by side in Icarus gave no output that differed. They included 60,715 release loads and 20,391 loads that arrived during the load phase.

## Attempts

| Run | Change | Setup, ss_100C_1v60 | Hold, ff_n40C_1v95 | Worst endpoint |
|---|---|---|---|---|
| 1 | RTL of eada118, 40% utilisation, kit adder cells | -3.43 ns | not timed | `ft[6]` from the load request |
| 2 | Sequencer per decision, load phase built in the core, estimate held from the capture, release check by bounds, adders by ABC, pins by side | -0.58 ns | 0.05 ns | `code_init`, then the code outputs |
| 3 | `code_init` through an inverter, 60% utilisation, clk_ctl pin in the middle, no port buffers | -0.09 ns | -0.05 ns | the held estimate from `tdc_q`, APB outputs on hold |
| 4 | Estimate from the registered reading, reset bounds into the other domain, port buffers on all but the code outputs (the hook removed every buffer) | -0.02 ns | -0.06 ns | `code_init`, APB outputs on hold |
| 5 | Hook fixed to remove the 22 code port buffers only, clkbuf_8 leaves | 0.04 ns | 0.05 ns | `code_init` |

In run 4 the hook passed its list of cells to `remove_buffers` as one argument. The command found no cell and removed every buffer in the design, so the hook now passes names and stops unless it finds exactly 22.

`signoff sim signoff/cosal.toml flow --out build/flowsim` on commit 750e573 gave the figures of run 5. It reported 0 routing violations, 0.0395 ns of setup slack at ss_100C_1v60 and 0.0548 ns of hold slack at ff_n40C_1v95. The flow took 485 s of wall time on 3 threads.
