# Unequal loads on clk and clkb

`clkb` carries the TDC clock gate, its latch clock and the detector's reference input, while `clk` carries the coarse line, one TDC input, one mux input and the divider. The unequal loads moved the rise of `clkb` 7.3 ps away from half a period after the rise of `clk` at tt, against a budget of 4 ps.

Fix: `cosal_analog` places a copy of the detector's input inverter and its 4 fF wire on `clk`. The half-period error is 1.6 ps at tt, 2.3 ps at ss and 0.9 ps at ff with the line at coarse code 1 (line bench, schematic).

At coarse code 0 the selected mux switch connects `clk` itself to the fine stage, which delays `clk` by about 40 ps. The detector compares with `clkb`, so the loop still aligns correctly there, but a phase error taken from `clk` reads about 40 ps high at code 0. The loop reaches code 0 only at the slow corner at 800 MHz.

The 7.3 ps comes from a run that was not recorded, on netlists from before the first commit (cfd24b2), which already carries the fix. The line bench run recorded with commit 3340010 and the CI run of commit bc84985 give the same 1.6, 2.3 and 0.9 ps. The 40 ps at code 0 comes from a loop run at ss that was not recorded. That case was mended in commit c70cf63, which gives the mux's tap 0 its own output stage in the receiver. In the CI run of commit daee80e `clk` moves by 0.09, 0.16 and 0.05 ps between codes 0 and 1 at tt, ss and ff (line bench, schematic).
