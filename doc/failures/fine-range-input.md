# Fine range at coarse code 0 with the smallest input

## What was seen

At ss and 800 MHz with 200 mV a side, the fine range at coarse code 0 was 121.85 ps, 1.171 of the largest coarse step (104.03 ps from coarse code 0 to 1), against at least 1.2. At coarse code 1 it was 127.31 ps, and with 400 mV a side 1.243 steps. The common mode moved none of these figures (`signoff sim signoff/cosal.toml line --corner ss --at swing=0.2,0.4` on commit 3bb9a09). The line bench had taken the range at coarse code 1 alone and at 400 mV a side, so it read 1.28.

## Cause

At coarse code 0 the fine stage is driven from `mux0` through both levels of the multiplexer's transmission gates, and at ss and 800 MHz `mux_out` swings with edges of about 400 ps. With 200 mV a side its high time is longer than its low time (657 against 593 ps), so the fine stage's output rises late in a short low phase. At fine code 15 the output and its loads reached only 1.56 V of 1.71 V before the next rise of `mux_out`, so the loads held less charge and added less delay. Larger load capacitors (0.85 um square in place of 0.8 um) added only 2.5 ps of range, which showed that the recharge, not the load, set the range.

## Fix

The PMOS of each load's transmission gate is 1.5 um in place of 1 um, so the loads follow the output up within the short low phase. At ss and 800 MHz with 200 mV a side the range at coarse code 0 reads 129.40 ps and at coarse code 1 136.24 ps, 1.244 steps. The delay at minimum code grows by 7.4 ps and the high time of `clk_smp` at fine code 8 shortens by 2 to 3 ps.

## Attempts

Each attempt was simulated by ngspice on a copy of the line bench's netlist at ss, 200 mV a side, with the fine stage's devices edited, timed at the sixth cycle as the bench does, with the steps taken over the 104.03 ps coarse step of the bench's run. The high time is the fall of `clk_smp` less half a period after its rise at fine code 8, at coarse codes 0 and 1.

| Change to the fine stage | Range, coarse 0 | Range, coarse 1 | Steps | Delay at minimum code | High time at fine 8 |
|---|---|---|---|---|---|
| none | 121.85 ps | 127.31 ps | 1.171 | 482.5 ps | 6.9, -11.6 ps |
| load capacitors 0.85 um square | 124.31 ps | 130.80 ps | 1.195 | 482.5 ps | not run |
| inverter PMOS 10 um | 134.75 ps | 137.84 ps | 1.295 | 496.7 ps | -35.9, -53.4 ps |
| load PMOS 1.5 um (adopted) | 129.40 ps | 136.24 ps | 1.244 | 489.9 ps | 4.8, -14.2 ps |
| load PMOS 2 um | 133.28 ps | 141.83 ps | 1.281 | 497.2 ps | 3.1, -16.6 ps |
| load PMOS 1.5 um, inverter PMOS 9 um | 139.15 ps | 144.29 ps | 1.338 | 497.1 ps | -19.9, -38.1 ps |

A wider inverter PMOS gave the most range, but it shortened the high time at `clk_smp` by up to 43 ps, which the cold duty row (`smp_duty_cold`, already unmet for a short high time) cannot take. The 2 um load PMOS doubled the delay added at minimum code for 3 ps more range than 1.5 um.
