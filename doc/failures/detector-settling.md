# Detector window read before the decision settled

## What was seen

The `pd` bench read each decision on the second `clkb` edge after its operating point. Held at one phase, the detector's thresholds kept moving for about five cycles. Read in the sixth cycle, the nominal dead zone at ss was 1.85 ps where the second cycle gave 0.40 ps, and the offset -3.75 ps where it gave -4.52 ps. The offset plus dead zone over 120 mismatch samples at ss read 14.82 ps at 3 sigma against 15 ps, with the dead zone's mean at 2.41 ps and its sigma at 1.48 ps (`signoff sim signoff/cosal.toml pd --corner ss` on the detector of commit d6eeae6 with the settled bench). The loop holds each code for eight reference cycles, so the settled figure is the one that it sees.

## Cause

Two things add up. In the bench's first cycle the `fb` edge comes about 14 ps later against `ref` than in the cycles after it, so the detector decides late there. Then, wherever a latch has not resolved when the window closes, the output stage does not decide afresh. Its dynamic nodes hold the last cycle's level through the reset phase (`late_x` stood at 1.95 V after a late decision), so a decision near a threshold follows the one before it. The first cycle's late decision therefore pulled both thresholds towards `fb` leading in the second cycle, which hid most of the dead zone.

The dead zone itself came from the latches' slow regeneration, not from the skew of their cross-coupled PMOS. At ss a decision 1.8 ps past a threshold took about 300 ps after the inputs rose to resolve (a time constant near 90 ps), and one 0.1 ps from it left both latch nodes near 0.75 V until the window closed. With the cross-coupled PMOS made equal (0.65 um each) the dead zone at ss grew to 2.26 ps. Each latch node carries about 17 fF of gates, junctions and drawn wire, and the 2 um input and cross-coupled NMOS pulled it from a common level near 0.75 V, where their overdrive is small.

## Fix

The bench now holds the phase of every probe from the start of its run and reads the decision in the sixth cycle. One search narrows both thresholds at once (`benches/pd_search.ctl`), with 0.2 ps resolution over 25.6 ps either side. Reading in the eighth cycle moved the nominal figures by 0.06 ps or less at ss. Row `pd_window_120` holds the window at ss on 120 samples.

The latches' input and cross-coupled NMOS are 4 um in place of 2 um, which shortens their regeneration without loading the output stage. The `vss` rail of the layout moved down by 1 um to make room. With the latches settled, the nominal offset at ss (-3.39 ps) was most of what was left. While the slow `fb` edge rises, the input inverter's PMOS still conducts against its NMOS, so the `fb` input's PMOS is now 0.6 um against 1.26 um on `ref`. That moves the offset towards zero by about 2 to 3 ps at ss and adds nothing to the load of the receiver, since the copies of the `ref` input on `clk` and `mux0` are unchanged. The copies of the `fb` input on `clk_smp` in the line and supply benches follow it. DRC and LVS are clean.

The `phase` bench read its decisions in the fifth and sixth cycles of each code, and with the new detector 3 of its 60 runs found both outputs high in the fifth (a decision that flipped from the start-up's), so no static error was reported for them. Read in the seventh and eighth cycles, those three runs gave a clean decision that held, so its settle is now six cycles.

On the tree of commit 95cb97a (`signoff sim signoff/cosal.toml pd -j 5`, extracted detector), `pd_window_120` reads 9.10 ps at ss over 120 samples, `pd_window_corners` 8.03, 9.89 and 7.27 ps at tt, ss and ff, and `pd_window_cold` 11.77 ps. On 59 samples at ss with -40 °C the 4 um latches alone read 14.58 ps against 15.72 ps for the 2 um ones (the same bench, stopped after 59 samples each). The `phase` bench reads 21.97 ps at ss and 26.72 ps at ss with -40 °C, against 22.58 and 25.22 ps before; the detector's part of each sample narrowed from 3.36 and 3.40 ps sigma to 2.93 and 2.39 ps, and the receiver's part is unchanged.

With the offset centred, the planted detour on the `fb` input moves the nominal offset at ss from -0.06 to -4.11 ps, inside the 5 ps of `pd_offset_budget_drawn`, so that fault is no longer caught.

## Attempts

Each attempt was simulated by ngspice on a copy of the `pd` bench's deck at ss (nominal, settled bench), with the device widths edited in the extracted netlist of the detector of commit d6eeae6. The valid time is `valid_ps`, which must stay well inside the 625 ps from the `clkb` rise to the capture edge less the divider's setup.

| Change to the latches and output stage | Offset | Dead zone | Valid time |
|---|---|---|---|
| none | -3.75 ps | 1.85 ps | 531 ps |
| cross-coupled PMOS equal, 0.65 um | -3.75 ps | 2.26 ps | 531 ps |
| first output stage at half width | -3.90 ps | 0.72 ps | 590 ps |
| the same, with cross-coupled NMOS 3 um | -3.75 ps | 0.41 ps | 586 ps |
| cross-coupled NMOS 3 um | -3.54 ps | 1.44 ps | 526 ps |
| cross-coupled NMOS 4 um | -3.44 ps | 1.03 ps | 526 ps |
| input and cross-coupled NMOS 3 um | -3.39 ps | 1.14 ps | 523 ps |
| input NMOS 3 um, cross-coupled NMOS 4 um | -3.24 ps | 0.62 ps | 521 ps |
| input and cross-coupled NMOS 4 um (adopted) | -3.29 ps | 0.52 ps | 521 ps |
| input and cross-coupled NMOS 5 um | -3.90 ps | 0.52 ps | 523 ps |
| 4 um, with the first output stage at three quarters | -3.19 ps | 0.31 ps | 540 ps |

The first output stage at half or three quarters width narrowed the dead zone further but delayed the decision by 19 to 59 ps, which eats the capture margin of the divider. On 30 samples at ss the three-quarter stage read 10.99 ps against 11.17 ps for the adopted one.

The offset was also tried in the input chain, with the latches at 4 um: the second inverter's PMOS doubled read -4.88 ps, its NMOS doubled -3.65 ps, both halved -2.51 ps with a 564 ps valid time, the third inverter's NMOS doubled -4.16 ps and its PMOS doubled -3.13 ps with 549 ps. None was kept. The input inverter's PMOS at 3 um read -2.73 ps, but it loads `clkb` and `clk_smp`, and its copies on `clk` and `mux0` would load the receiver, which an earlier attempt showed in the supply jitter (`doc/failures/detector-layout.md`).

With the latches at 4 um, the `fb` input's PMOS was tried at several widths, each on a copy of the extracted netlist of the 4 um cell with that width edited (nominal, settled bench; the `ref` input keeps 1.26 um):

| `fb` input PMOS | Offset, tt | Offset, ss | Offset, ff | Offset, ss at -40 °C |
|---|---|---|---|---|
| 4 um | -6.76 ps | -12.18 ps | -4.33 ps | -9.27 ps |
| 2.5 um | -3.74 ps | -7.71 ps | -1.86 ps | -6.57 ps |
| 1.26 um, as `ref` | -0.81 ps | -3.39 ps | 0.38 ps | -4.11 ps |
| 0.84 um | 0.27 ps | -1.80 ps | 1.24 ps | -3.05 ps |
| 0.6 um (adopted) | 1.04 ps | -0.67 ps | 1.64 ps | -1.92 ps |
| 0.42 um | 1.94 ps | 1.79 ps | 2.07 ps | -0.44 ps |

0.6 um puts the offset nearest zero at ss and at ss with -40 °C, where the mismatch spread is largest, and keeps it under 2 ps at tt and ff.
