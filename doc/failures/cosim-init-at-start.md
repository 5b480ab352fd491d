# Code register init lost at the start of a co-simulation

In the relock run of the loop bench, `clk_smp` never rose after the supply ramp, although the same blocks outside the loop, with the same start code through `init`, ran at tt and ss. A 14 ns run of the relock deck at ss with the code register's inner nodes saved showed `code_init` at 0 for the whole reset. The bank never opened, no select came up, the mux output sat at mid-supply and the line was dead.

The Icarus link of `d_cosim` passes an output to the deck only when it changes after the simulation has started. Reset sets `code_init` at time 0, so the value never left the co-simulator. A wrapper output tied to a constant 1 stayed at 0 in the deck in the same way. The cold start did not show it, because its codes start at tap 0 and the controller raises `code_init` again for its first TDC measurement.

Fix: both controller wrappers hold `code_init` low until the first edge of `clk_ctl` during reset and raise it there, which the deck sees. With it, the 14 ns relock deck at ss opened the bank at 2.1 ns, selected tap 1 and passed `clk_smp` from 1.2 ns on. The controller itself is unchanged.

Both 14 ns runs of the relock deck were made on the netlists and wrappers just before and just after commit ed5fa46, and neither was recorded.
