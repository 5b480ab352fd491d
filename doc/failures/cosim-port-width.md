# Controller inputs wider than 32 bits in d_cosim

The first `d_cosim` wrapper took all 36 controller inputs as one vector. The Icarus link keeps each port in one 32-bit word, so bits 32 to 35 wrapped onto bits 0 to 3 and the clock and reset landed on TDC bits.

Fix: the wrapper takes `din[3:0]` (clock, reset, early, late) and `tdc_q[31:0]` as two ports. The node list in the deck is unchanged.

Related facts found here: a missing `.vvp` only prints a warning and leaves every output at 0, so the loop bench fails on that warning; and an `adc_bridge` with `in_low` below `in_high` passes an unknown state that Verilog counts as two rising edges, so every bridge uses one threshold at half the supply.
