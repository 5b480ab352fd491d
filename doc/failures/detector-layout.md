# Detector offset after extraction

## What was seen

The first drawn detector matched its schematic in LVS, but its extraction (capacitance only) moved the nominal offset at ss from -2.26 ps to -8.72 ps and the dead zone from 0.60 to 1.39 ps (`pd` bench, `signoff sim signoff/cosal_pd.toml pd --samples 0`). At tt the offset went from 0.01 to -1.45 ps and at ff from 0.46 to 0.15 ps. The detector's power at tt rose from 282 to 452 uW. The cell held 75 fF of wiring.

## Cause

Removing every wiring capacitor from the extracted netlist gives the schematic's figures back exactly, so the devices were drawn as the schematic has them. Removing groups of capacitors at ss showed where the offset comes from (the `pd` bench's nominal run at ss, run by ngspice on copies of the first cell's extracted netlist with the capacitors edited):

| Capacitors removed | Offset at ss | Dead zone at ss |
|---|---|---|
| none | -8.72 ps | 1.39 ps |
| all | -2.27 ps | 0.60 ps |
| on the four latch nodes | -2.87 ps | 0.80 ps |
| on the input chain (`ref` to `ref_d`, `fb` to `fb_d`) | -4.20 ps | 2.41 ps |
| on `window` | -6.32 ps | 0.36 ps |

The schematic with 5 fF on each latch node and no other wiring read -5.30 ps, so the effect is the circuit's, not an asymmetry of the layout. The detector, fed with its ports swapped, read nearly the same offset, so most of it comes from the two input edges (the slow `clk_smp` against the fast `clkb`) rather than from a difference between the drawn halves.

The mechanism was found by probing the latch nodes just before the decisive edge. At 800 MHz at ss the node that had won the previous cycle was still recharging when the next edge came: `a_fb` stood at 1.58 V and `b_fb` at 1.47 V, against 1.72 V on the `ref` side. The reset PMOS of 0.6 and 0.7 um could not charge about 10 fF of gate and wire in the 600 ps low phase, so each decision started from the last one, and the drawn wire made that worse.

## Fix

- The latch's reset PMOS (gated by `ref_d` or `fb_d`) is 1.2 um on both sides. With them the nodes are back at 1.70 V before the next edge. The cross-coupled PMOS keep 0.7 and 0.6 um, which set the dead zone. Doubling all four PMOS instead took the offset at ss to -4.44 ps, but the dead zone's spread over 30 samples grew to 10.3 ps at 3 sigma, because the skew then sat in devices that fight the decision at twice the current.
- The four cross-coupling tracks lie in the order `a_ref`, `b_ref`, `a_fb`, `b_fb`, so each node and its mirror image have the same neighbours, and the two nodes of one latch are not neighbours (they coupled by 0.62 fF in the order `a_ref`, `a_fb`, `b_ref`, `b_fb`).
- The track that carries Y from the latch to the output stage runs in the PMOS row, away from the `d` track, which took the coupling between `fb_d` and `a_fb` from 0.57 to 0.26 fF.
- The `window` and `d` tracks run in the gap between the rows, so the gate lanes of the latch inputs are short, and every wire is drawn at minimum width except at contacts.
- The early path's two series PMOS take `b_fb` on top and `a_fb` below, the mirror image of the late path, so both halves of the cell are one drawing mirrored.

## Attempts

Each attempt was run with `signoff sim signoff/cosal.toml pd --corner ss` (30 samples at ss and at ss with -40 C) on a copy of the tree with the extracted detector; the adopted design's figures are those of the CI run of commit 33c4a98. The input PMOS attempt was made on the design before the last reordering of the tracks.

| Attempt | Offset, nominal ss | `pd_offset` / `pd_deadzone` at ss, 3 sigma | `pd_window_cold` |
|---|---|---|---|
| First layout | -8.72 ps | not run | not run |
| Cross-coupling tracks reordered, `window` and `d` in the gap, minimum-width wires | -8.90 ps | not run | not run |
| All four latch PMOS doubled | -4.44 ps | -10.74 / 10.31 ps | 19.74 ps |
| Reset PMOS 1.4 and 1.2 um, cross-coupled PMOS 0.7 and 0.6 um | -4.35 ps | -11.09 / 9.26 ps | 19.71 ps |
| Reset PMOS 1.2 um on both sides, Y track moved | -4.48 ps | -11.30 / 3.64 ps | 16.57 ps |
| Input PMOS 2.0 um in the detector and every copy | -3.97 ps | -10.85 / 3.57 ps | 16.04 ps |
| Cross-coupling tracks reordered as above (adopted) | -4.52 ps | -11.32 / 3.12 ps | 16.24 ps |

The input PMOS of 2.0 um was not adopted: it took the supply jitter at ss to 29.97 ps of 30 for half a picosecond on the cold window.

The cold window (`pd_window_cold`, 15 ps) stays unmet and pending. With the wiring removed from the extraction its nominal offset at ss with -40 C reads -3.83 ps against -6.40 ps, so most of what is left is the drawn wire on the latch, `window` and input-chain nets, which the next floorplan should shorten (the window devices sit between the axis and the latches and lengthen every cross-coupling track by 2.4 um).
