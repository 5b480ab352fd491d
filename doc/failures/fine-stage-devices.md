# Fine stage range against the coarse step

With low-threshold NMOS in the fine stage, the fine range moved less across corners than the coarse step (a ratio of 1.35 between ss and ff against 1.75 for the step). A PMOS of W = 5 um also could not recharge all 15 loads within half a period at ss (the output peaked at 1.42 V), so the range saturated.

Fix: the fine stage uses regular-threshold devices only, and its PMOS is W = 8 um. Low-threshold NMOS stays in the mux and the output stage, where the minimum delay needs it.

These figures come from runs that were not recorded, on netlists from before the first commit (cfd24b2), which already carries the fix.
