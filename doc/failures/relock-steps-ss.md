# Relock steps of the model at ss

The loop bench replays the transistor relock on the fitted model over the same distance, and row `relock_steps` holds the single steps to lock of the two runs within one of each other. At ss, 800 MHz, the loop locks at code (1, 4), where the transistor detector holds. The dead zone of the detector is about 1 ps wide at ss, against a fine LSB of 9 ps, so the step count depends on whether the model's lock code falls inside the dead zone too. When one run holds and the other dithers between two codes, the counts differ by three, because lock then takes three alternating steps in place of four holds.

On the netlists of commit 0889b58 the row read 3 steps against 1. The transistors went from (1, 11) to (1, 4) in 7 steps and held, while the model, whose own lock code was (1, 3), took 10 steps and dithered between (1, 3) and (1, 4).

Every figure below is schematic or model at ss, from the loop bench (`signoff sim signoff/cosal.toml loop --corner ss -j 2`) unless it says otherwise. The netlists are those of commit 3563c49, the same circuits as 0889b58. "Before `clkb`" is the rise of `clk_smp` less the rise of `clkb`, as the detector sees them, and the fitted detector holds between -3.36 and -2.28 ps.

## Cause

The model's path and receiver skew came from the line block benches, which load the line with copies of the TDC's and the code register's inputs. The TDC copy is clocked as during the search, while the loop tracks with the TDC gated off, and the copies of the code register leave out its drivers on the selects and fine code. Against the loop at (1, 4), the block bench put the path 2.5 ps long and `clkb` 1.5 ps late, and the stand-ins added 0.6 ps of their own at a 1 ps step.

| At (1, 4) | Path, `clk` to `clk_smp` | Rise of `clkb` less half a period | Before `clkb` |
|---|---|---|---|
| Transistor loop | 620.05 ps | -1.37 ps | -3.58 ps |
| 800 MHz fine sweep with the copies (fit of attempt 1) | 622.57 ps | 0.11 ps | |
| The same sweep with the real TDC gated off | 622.27 ps | -1.36 ps | |
| The same sweep with the real TDC gated off and the real code register | 619.98 ps | -1.36 ps | |
| Model of attempt 1 in its loop | 623.21 ps | -0.04 ps | -1.75 ps |

The sweeps with the real blocks were run by hand on the deck of the fit, with the sign-off header of the first run below. With both real blocks the sweep matches the loop within 0.07 ps at every code from (1, 4) to (1, 11).

## Attempts

1. Commit 51dac89. The fine table is measured at 800 MHz for the 800 MHz loops, on each code's second cycle, and tied to the path from `clk`. It read 4.1 ps shorter at (1, 4) than the 500 MHz table (model bench at ss on the same commit). The model still locked at (1, 3). The transistors went from (1, 11) to (1, 4) in 7 steps (104 reference cycles), and the model from (1, 10) to (1, 4) in 10 steps, dithering between (1, 3) and (1, 4) (104 cycles). `relock_step_difference` read 3, `relock_error_pct` 0.
2. Commit fbeb91a. The 800 MHz fine sweep places the real TDC, gated off, and the real code register, opened by `init`, and the 800 MHz stand-ins take the receiver skew from it. The model locked at (1, 4), so the relock started at (1, 12). The transistors went to (1, 4) in 8 steps (112 cycles). The model reached (1, 4) after 8 steps, its edges there 2.33 to 3.33 ps before `clkb` from the 1 ps step, stepped once to (1, 3) on a late decision and back, and locked after 10 steps (136 cycles). `relock_step_difference` read 2 and `relock_error_pct` 21.43, so row `relock_agreement` failed at this commit.
3. Commit acca868. The loop bench's model runs take a 0.25 ps step. This was not run as a loop bench, because the two loop bench runs at ss allowed for this work had been made. The model's lock run and replay of the loop bench were run instead by a script outside the repository that calls the functions of `benches/loop.py`, with the block runs and sign-off header of the second run. The model locked at (1, 4) and went from (1, 12) to (1, 4) in 8 steps (112 cycles), against 8 steps and 112 cycles on transistors in the second run. Step difference 0 and relock error 0%. At (1, 4) the model's path is 620.49 ps and its edges lie 3.05 to 3.17 ps before `clkb`.

## Open

The agreement of attempt 3 rests on the model's edges at (1, 4) lying 0.2 ps inside the fitted dead zone, while the transistor detector holds at 3.58 ps before `clkb`, 0.2 ps past the fitted early threshold. The detector block bench does not reproduce that. With the real TDC gated off on `clkb` it holds between -2.87 and -1.61 ps, with the fine stage at code 4 between -2.25 and -1.27 ps, and sampled at the divider's capture instant it does not move (hand runs of the detector deck of the fit at ss). The model's path still runs 0.45 ps long at a 0.25 ps step. A change of a fraction of a picosecond in either can turn a hold into a dither again. The loop bench at tt on commit 46b9154, which carries all three attempts, still meets the relock rows: 11 steps on transistors against 10 on the model, and 112 against 104 reference cycles (7.14%). The loop bench at ff was not run on these commits.

The loop bench at ss was then run on the merged netlists with the self-biased receiver and all three attempts (`signoff sim signoff/cosal.toml loop --corner ss -j 2` on commit c0ab119, schematic). The model's own lock code came out at (1, 3) again, so the relock started at (1, 11). The transistors went to (1, 4) in 7 steps and held, and the model took 10 steps to lock, dithering between (1, 3) and (1, 4). Both took 104 reference cycles. `relock_step_difference` read 3 and `relock_error_pct` 0, so row `relock_steps` is still missed at ss, and its best figure is the 2 steps of attempt 2. What is left is the sub-picosecond placement of the model's edges against its fitted dead zone described above. A fit of the detector's thresholds in the loop's own operating point (TDC gated off, fine stage at the lock code, the receiver that drives it) is the next step that has not been tried.

## Met on the final netlists

The CI run of commit 8a6ccfa (the duty fix, detector input PMOS 0.42 um) read 3 steps against 1 at tt, with the transistors going from (3, 14) to (3, 7) in 7 steps and holding while the model, from (3, 13), dithered between (3, 6) and (3, 7) for 10 steps, and 1 step at ss. The CI run of commit 7b6758f, with the detector's input PMOS at 1.26 um, reads 11 against 10 steps at tt and ss and 12 against 12 at ff, so the row is met at every corner there. Since a hold or a dither turns on sub-picosecond placement against a dead zone of about 1 ps, the row can flip with any change of the blocks that moves the lock point by a fraction of a picosecond; it is a fragile row rather than a mended one.
