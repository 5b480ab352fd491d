# Divider self-start and capture setup

A Johnson counter has an unused loop of eight states, and no single extra gate input pulled it out. The counter now loads its third stage from the second stage and (the first or the fourth), which folds the unused loop into the count. It recovers within 16 reference cycles from every state of that loop and from a supply ramp from 0 V, at tt, ss and ff (`benches/div8_block.sp`, schematic).

At ss and -40 °C the decision capture flip-flop needed 72 to 93 ps of setup, close to the 100 ps window that the interface table gives the detector. Its input stage was widened, which brought the need down to 52 to 72 ps. At ss and 1 GHz the captured outputs took about 400 ps to rise through their 20 fF route, so the output stage was doubled to 1.68 um.

The `clk_ctl` delay after the rise of `clk` first spread over 304 to 396 ps and then 207 to 343 ps. It was re-centred with the `clk_ctl` inverter and the first counter stage's falling-edge side, and now lies between 231 and 383 ps over tt, ss, ff and the two crossings.

These figures come from runs of the divider's block bench (schematic) on the netlists before and at commit 226160d, which were not recorded, and the two crossings are the ones run at that time. In the crossing record committed with commit 84ff932, on the netlists of commit 59b83c6, the divider's rows `div8_sequence` and `div8_window` are met at all four crossings.
