# Code register dead at power-up

The code register retimes the tap selects on the falling edge of the mux output, and the mux output depends on those selects. In the first closed loop on transistors, the operating point left every select high. All 32 taps were then shorted through the mux, the receiver could not drive `clk` above 0.55 V, the divider never ran, and the controller never left reset. A code register that starts with no select high deadlocks in the same way.

Fix: the controller drives a registered `code_init` that is high from reset until its first TDC enable has ended, and `cosal_codereg` opens its whole bank while `code_init` is high, whatever the mux output does. The selects then follow the reset code (tap 0), the line runs, and normal retiming takes over. `code_init` is an asynchronous-reset output, so it does not need `clk_ctl` to run. Runts on `clk_smp` are allowed while it is high, because lock is low.

The 0.55 V comes from the first closed loop on transistors, a run that was not recorded, on the netlists of the first commit (cfd24b2). `code_init` was added in commit f714961.
