# Receiver headroom

The first receiver was a complementary self-biased amplifier in each half, with a PMOS tail, the PMOS and NMOS input pairs and an NMOS tail stacked from supply to ground. It needs an NMOS and a PMOS gate-source voltage plus two tail drops. At ss, 1.71 V and -40 C the kit's devices carry 1 uA per micron of width only at about 0.74 V (NMOS) and 0.89 V (PMOS), so the stack has no room left and `clk` never switched. At 1.2 V common mode with 200 mV a side the PMOS pair has too little gate drive even at tt, the bias node falls and both tails turn off, so the receiver stopped there as well (line bench, schematic).

Fix: each half now has an NMOS and a PMOS pseudo-differential pair with their sources on the rails, each with its own mirror load, summed on one node. No path stacks more than two devices, so the NMOS pair carries the edge at the top of the input range, the PMOS pair at the bottom, and both in between. The mirror subtracts the common-mode current, so an idle pair adds no offset. A small buffer inverter follows in each half, so both amplifiers see the same load whatever `clk`, `clkb`, `mux0` and the dummy drive. Without it, the slow mirror edge at the ends of the range turned the small load difference between `clk` and `clkb` into up to 6 ps of half-period error. The PMOS mirror of the NMOS pair gives 1.3 times its pair's current, which balances the rise and fall of `clk` at 1.2 V common mode.

The `line` bench takes the input's common mode and swing as parameters (`cm`, `swing`), and times the receiver from the differential crossing. From 0.6 to 1.2 V common mode with 200 to 400 mV a side, at tt, ss and ff and at ss with -40 C, the half-period error stays within 1.8 ps at code 1 and 2.2 ps at code 0, and `clk` moves by 0.42 ps at most between codes 0 and 1 (schematic).

The new receiver costs power. It draws 1.02 mW at tt with the nominal input against 0.65 mW before, and up to 2.6 mW at ff with 1.2 V common mode, because the current of each pair follows the common mode. Its delay at ss is 204 ps with the nominal input, and up to 259 ps at the ends of the range with 200 mV a side.

## Runs

These figures come from runs on the netlists before and at commit 98fa26f that were not recorded, except that the CI runs of commits 94c99d5 and daee80e give the same 1.02 mW at tt and 204 ps at ss (line bench, schematic). In the CI run of commit daee80e, on later netlists, the worst half-period error over the input range is 1.75 ps, 1.62 ps at ss with -40 C, and `clk` moves by 0.42 ps at most between codes 0 and 1.

## DC-coupled self-biased amplifier

The self-biased complementary amplifier that replaced the pseudo-differential halves was first checked DC-coupled, with operating points at ss, 1.71 V and -40 C (NMOS pair 24/0.3 um, PMOS pair 30/0.3 um, tails 10 and 20 um, hand runs of the kit's continuous models on commit 3563c49, schematic). Its NMOS and PMOS pairs carry the same current in series, so both pairs must conduct at once:

| Input common mode | Current, regular PMOS | Current, low-threshold PMOS |
|---|---|---|
| 0.6 V | 1.6 uA | 3.0 uA |
| 0.9 V | 0.09 uA | 105 uA |
| 1.2 V | below 0.001 uA | 12 uA |

At 1.2 V the PMOS pair has no gate drive left and at 0.6 V the NMOS pair has none, so the amplifier stops at the ends of the range, and with low-threshold PMOS its current follows the common mode 35 to 1. A DC-coupled amplifier of this kind can't cover the range. The inputs are now AC coupled and biased from the amplifier's own output common mode, which makes the amplifier's operating point the same at every input common mode (`doc/failures/receiver-mismatch.md`).

With the gates at the amplifier's own bias, a stack with regular PMOS pairs still carries 12 times less current at ss and -40 C than at tt (49 and 4.1 uA for the same sizes), while low-threshold PMOS pairs keep 42% of it (335 and 141 uA). The amplifier and converters therefore use low-threshold PMOS for their pairs and PMOS tails.
