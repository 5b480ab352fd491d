# Bringing up the loop one block at a time

The closed loop was first run on behavioural stand-ins of every analog block (`model/`), with the controller in `d_cosim`, and then with one block at a time on its transistors and every other block a stand-in. The stand-ins use the first-cut typical parameters of `model/cosal_params.sp`, so each swap shows how far the real block lies from the first cut, not a fitted model. You can repeat every run with `make swaps`, which calls `python3 benches/loop.py --model --transistor BLOCK` for each block, four runs side by side.

Every run starts from the operating point at the typical corner and 800 MHz, with the input clock from 50 ohm and 100 fF pads and 200 fF of kit capacitors on `clk_smp`. The stand-ins' top carries none of the wire loads and balance devices of `cosal_analog`, and a transistor block that drives a stand-in sees only an `adc_bridge`, so a swapped block runs without its next stage's load. The phase error is the mean, over the last 32 locked reference cycles, of the time from the rise of `clk` plus half a period to the rise of `clk_smp`.

## Results

| Block on transistors | Lock cycles | Phase error (ps) | Peak (ps) | Shortest high / low at `clk_smp` (ps) | CPU time (s) |
|---|---|---|---|---|---|
| none (all stand-ins) | 97 | 0.21 | 0.22 | 625 / 625 | 60 |
| `cosal_rx` | 97 | 0.14 | 0.14 | 636 / 613 | 105 |
| `cosal_coarse` | 97 | 1.07 | 4.65 | 607 / 636 | 302 |
| `cosal_tdc` | 137 | 0.22 | 0.62 | 624 / 624 | 2,522 |
| `cosal_codereg` | 97 | 0.07 | 0.09 | 624 / 625 | 2,212 |
| `cosal_mux` | 97 | 0.88 | 3.90 | 623 / 620 | 757 |
| `cosal_fine` | no lock (`cal_fail`) | | | | 466 (wall) |
| `cosal_outbuf` | 97 | 2.05 | 5.42 | 612 / 631 | 73 |
| `cosal_fine` and `cosal_outbuf` | 137 | 1.55 | 4.64 | 588 / 655 | 282 |
| `cosal_pd` | 97 | 7.60 | 11.84 | 624 / 619 | 187 |
| `cosal_div8` | 98 | 1.82 | 5.70 | 624 / 619 | 292 |

The figures come from `python3 benches/loop.py --model --transistor BLOCK` at tt, run once each with fixed inputs (no random source is involved), before this record was committed with commit bc84985, so on netlists no later than that commit. They are from the model with one schematic block in it. The runs' logs were not recorded, so the table is their only record.

## What each swap showed

- The receiver, code register and multiplexer behave as their stand-ins. With the transistor divider, lock came one reference cycle later. Its cause was not examined.
- With the transistor TDC, lock took 40 reference cycles more, which is one SAR retry (five controller cycles). The stand-in's TDC clock delay was set for an offset of 8 taps, and a retry points to a transistor reading a tap or more from it. The codes were not recorded in this run. This is the offset error of the design review's DR4, which the `steps` bench now measures against the offset register's reset value at 500 to 800 MHz.
- The coarse line and the output stage shorten the high pulse of `clk_smp` (607 and 612 ps against 625 ps). This was the first sign of the duty loss that the `steps` bench later measured on the whole path (see the failure note on the duty cycle of the sampler clock).
- The fine stage alone did not lock. The SAR ended at fine code 15 at coarse codes 5 and 6, and at fine code 0 at coarse code 7 (run with `--codes`), so its whole range at coarse 6 fell short of the stand-in line's 60 ps step. After three retries the controller stopped in `cal_fail` with the codes at (6, 15). The fine stage is sized with the output stage's 40 fF of gate as its load, which the stand-in does not present, so the pair was swapped together next. The loop then locks, after one SAR retry.
- The detector gives the largest static error (7.6 ps). Its inputs come from the stand-ins' 1 ps edges rather than the edges it was balanced for, which is the likely cause, but this was not checked. The transistor loop, with real edges on both detector inputs, read 6.0 ps at tt in the CI run recorded with commit 5d174f0.

The whole transistor loop was closed after these runs. Its figures are in the README.
