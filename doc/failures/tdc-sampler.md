# TDC sampler and clock gate

A plain 13-transistor flip-flop with a keeper let its result depend on the previous `q` for tap edges 14 to 46 ps after the sampling clock (a band of 20 to 32 ps at tt). A late tap edge left the internal node floating mid-rail, and the keeper then held the old value. Cross-coupling the two internal nodes makes the decision regenerate, and the band is now 9 ps or less at tt, ss and ff (`benches/tdc_aperture.sp`, schematic). The cell grew to 15 transistors a bit.

The first clock gate, a NOR with four inverter levels, gave 285 ps of delay and 116 ps edges. A NAND in place of the first inverter of a line stage, and one line-stage driver for every eight bits, give 153 ps and 65 ps edges at tt, which is 2.5 taps of sampling delay at tt, ss and ff.

The gate latch alone had its setup window on the rise of `clkb`, where `en` can change at 800 MHz. At ss, `en` falling 190 ps before `clkb` gave a sampling edge 95 ps late. A static retiming latch, open while `clkb` is high, now takes `en` at the fall of `clkb`. Its first, dynamic version gave an edge 156 ps late from a metastable `en`.

These figures come from runs of the TDC's block benches (schematic) that were not recorded, made while the TDC was reworked up to commit 5d174f0.
