#!/usr/bin/env python3
"""Analog power by block."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosal import bench, blocks, measure  # noqa: E402
from cosal.bench import wrap  # noqa: E402

# Each cell of the line takes its own supply, and so do the detector and the
# divider, which the line deck otherwise holds only as input copies.
LINE_CELLS = ["rx", "coarse", "mux", "fine", "outbuf", "tdc", "codereg"]
ADDED_CELLS = {
    "pd": "Xpd clkb clk_smp early late vdd_pd 0 cosal_pd",
    "div8": "Xdiv8 clk early late clk_ctl early_q late_q ld_div8 vdd_div8 0 cosal_div8",
}
STEP = 5e-12
AVERAGED_CYCLES = 8


def logical_lines(text):
    """Deck lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_supplies(text):
    """Move each cell instance of the line deck onto its own supply net."""
    out, moved = [], set()
    for line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and tokens[-1].startswith("cosal_"):
            cell = tokens[-1].removeprefix("cosal_")
            if cell in LINE_CELLS:
                if tokens[-3] != "vdd":
                    raise measure.MeasureError(f"{tokens[0]} has no vdd pin where expected")
                tokens[-3] = f"vdd_{cell}"
                moved.add(cell)
                line = wrap(" ".join(tokens))
        out.append(line)
    missing = set(LINE_CELLS) - moved
    if missing:
        raise measure.MeasureError(f"line deck has no instance of {', '.join(sorted(missing))}")
    return out


def deck(corner, vdd, coarse, fine, period):
    models, _ = bench.models(corner, vdd)
    names = LINE_CELLS + list(ADDED_CELLS)
    text, waves = blocks.line_deck(f"Cosal power by block, code ({coarse}, {fine})",
                                   models + bench.cells(names), vdd, period,
                                   [(coarse, fine)], STEP, skip=4, tracking=True)
    lines = split_supplies(text.split("\n.control")[0])
    stop = blocks.change_time(1, period, 4) + blocks.LINE_TAIL
    lines += ["", "* detector on clkb and clk_smp, divider on clk, as cosal_analog places them"]
    lines += list(ADDED_CELLS.values())
    for name in ("early_q", "late_q"):
        lines += blocks.inverter(f"controller_{name}", name, 1, 0.65)
    lines += ["", "* one supply a block"]
    lines += [f"Vsupply_{cell} vdd_{cell} 0 {{vdd}}" for cell in names]
    currents = ["i(vsupply)"] + [f"i(vsupply_{cell})" for cell in names]
    lines += blocks.control(["v(vdd)"] + currents, stop, STEP, "power")
    return "\n".join(lines) + "\n", names, stop


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(bench.CORNERS), default="tt")
    parser.add_argument("--coarse", type=int, default=3)
    parser.add_argument("--fine", type=int, default=6)
    parser.add_argument("--frequency", type=float, default=800e6)
    parser.add_argument("--dir", default=str(ROOT / "build" / "power_blocks"))
    args = parser.parse_args()
    vdd = bench.CORNERS[args.corner][0]
    period = 1 / args.frequency
    work = pathlib.Path(args.dir).resolve()
    text, names, stop = deck(args.corner, vdd, args.coarse, args.fine, period)

    # Run one transient
    print(f"power_blocks: {args.corner}, {args.frequency / 1e6:g} MHz, code "
          f"({args.coarse}, {args.fine}), schematic, one supply a block", flush=True)
    folder, process, handle = bench.start_ngspice(work, args.corner, text)
    _, cpu = bench.finish_ngspice(folder, process, handle)
    data = np.loadtxt(folder / "power.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 3:
        raise measure.MeasureError(f"{folder / 'power.txt'} has not the columns expected")
    time, supply = data[:, 0], data[:, 1]
    start = stop - AVERAGED_CYCLES * period

    # Average each supply over the last cycles
    rows = [("copies of block inputs on clk, clkb and clk_smp", data[:, 2])]
    rows += [(f"cosal_{cell}", data[:, 3 + i]) for i, cell in enumerate(names)]
    total = 0.0
    for label, current in rows:
        power = measure.average_power(time, supply, current, start, stop)
        total += power
        print(f"{label}: {power * 1e3:.3f} mW")
    print(f"total: {total * 1e3:.3f} mW over the last {AVERAGED_CYCLES} cycles, "
          f"{cpu:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
