#!/usr/bin/env python3
"""Code step and carry bench."""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosal import bench, blocks, measure  # noqa: E402

BLOCKS = ["rx", "coarse", "tdc", "codereg", "mux", "fine", "outbuf", "pd"]
FREQUENCIES = [500e6, 650e6, 800e6]
PHASES = [0.0, 0.25, 0.5, 0.75]
START = 0.2e-9
SETTLE = 4
SLOT = 4
CODE_EDGE = 100e-12
STEPS_PER_CYCLE = 200
MAX_STEP = 5e-12

# ld sweep of the code register's capture window, at the slow corner, where the
# window sits latest; the other corners judge the captures of the loads alone.
SWEEP_CORNERS = ["ss"]
SWEEP_FREQUENCY = 800e6
SWEEP_POINTS = 8
SWEEP_FINE = 5e-12
SWEEP_ROUNDS = 4
LATE_MARGIN = 100e-12

STEPS_WAVES = ["v(clk)", "v(clk_smp)", "v(mux_out)", "v(xcodereg.capture)"]

# Case kinds, with the sign of the move that each must give
MOVES = {"carry up": 1, "step down": -1, "step up": 1, "carry down": -1}


def controller_reset(name):
    """A reset value of the controller, read from its source."""
    text = (ROOT / "rtl" / "cosal_ctrl.sv").read_text()
    found = re.search(rf"\b{name}\s*=\s*\d+'d(\d+)", text)
    if not found:
        raise measure.MeasureError(f"rtl/cosal_ctrl.sv gives no {name}")
    return int(found.group(1))


def gray(code):
    return code ^ (code >> 1)


def code_levels(coarse, fine):
    """Levels of cg[4:0] and ft[14:0] for a pair of codes."""
    levels = {f"cg{i}": (gray(coarse) >> i) & 1 for i in range(5)}
    levels.update({f"ft{i}": int(i < fine) for i in range(15)})
    return levels


def pwl(vdd, first, changes, edge=CODE_EDGE):
    """PWL text for a logic level that starts at first and changes at the given times."""
    points = [(0.0, first)]
    level = first
    for when, new in changes:
        if new != level:
            points += [(when, level), (when + edge, new)]
            level = new
    return "PWL(" + " ".join(f"{t:.6g} {vdd * v:g}" for t, v in points) + ")"


def inverter(name, node, pmos, nmos):
    """An inverter whose gates load node, with junctions as the cells draw them."""
    def device(kind, width, rail):
        area = 0.29 * width
        return (f"XM{name}_{kind[0]} {name} {node} {rail} {rail} sky130_fd_pr__{kind}_01v8 "
                f"W={width:g} L=0.15 ad={area:.4g} as={area:.4g} pd={2 * width + 0.58:.4g} "
                f"ps={2 * width + 0.58:.4g}")
    return [device("pfet", pmos, "vdd"), device("nfet", nmos, "0")]


def netlist(corner, vdd, period, sources, tdc=True):
    """The line, its code register and its loads, with every control from a source.

    Without tdc, the TDC is replaced by copies of its input gates on every tap
    and on clkb, which load the line alike and cost a tenth of the devices.
    """
    lines, from_signoff = bench.models(corner, vdd)
    lines.insert(0, ".options method=trap klu")
    if not from_signoff:
        lines += bench.cells(BLOCKS)
    edge = 60e-12 / 0.6
    high = period / 2 - edge
    taps = "clk " + " ".join(f"tap{i}" for i in range(1, 32))
    mux_taps = taps.replace("clk ", "mux0 ", 1)
    lines += [
        "",
        "Vsupply vdd 0 {vdd}",
        "",
        "* forwarded clock, 400 mV p-p a side around 0.9 V, 50 ohm and 100 fF pads",
        f"Vclk_p clock_p 0 PULSE(0.7 1.1 {START:g} {edge:g} {edge:g} {high:g} {period:g})",
        f"Vclk_n clock_n 0 PULSE(1.1 0.7 {START:g} {edge:g} {edge:g} {high:g} {period:g})",
        "* hold both inputs at 0.9 V for the operating point, so the receiver's",
        "* coupling capacitors start charged to the mean, then step to the first level",
        "Vstart_p source_p clock_p PULSE(0.2 0 0 1p 1p 1 2)",
        "Vstart_n source_n clock_n PULSE(-0.2 0 0 1p 1p 1 2)",
        "XRsource_p source_p in_p sky130_fd_pr__res_generic_po w=2 l=2.02",
        "XRsource_n source_n in_n sky130_fd_pr__res_generic_po w=2 l=2.02",
        "XCpad_p in_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
        "XCpad_n in_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
        "",
        "* blocks as placed in cosal_analog, with ld from a source",
        "Xrx in_p in_n clk clkb mux0 vdd 0 cosal_rx",
        bench.wrap(f"Xcoarse {taps} vdd 0 cosal_coarse"),
        bench.wrap(f"Xmux {mux_taps} {bench.bus('sel', 32)} mux_out vdd 0 cosal_mux"),
        bench.wrap(f"Xcodereg {bench.bus('cg', 5)} {bench.bus('ft', 15)} mux_out ld code_init "
                   f"{bench.bus('sel', 32)} {bench.bus('ftq', 15)} vdd 0 cosal_codereg"),
        bench.wrap(f"Xfine mux_out {bench.bus('ftq', 15)} fine_out vdd 0 cosal_fine"),
        "Xoutbuf fine_out clk_smp vdd 0 cosal_outbuf",
        "Xpd clkb clk_smp early late vdd 0 cosal_pd",
        "",
        "* divider clock input and its balance dummy",
    ] + inverter("divider_input", "clk", 0.84, 0.42) + \
        inverter("divider_balance", "clkb", 0.84, 0.42) + [
        "",
        "* wires and balance load of cosal_analog, and 200 fF of samplers",
        "Cwclk clk 0 12f",
        "Cwclkb clkb 0 12f",
        "Cwmux0 mux0 0 6f",
        *blocks.detector_input("balance", "clk"),
        "XMbalance_tdc_p balance_tdc clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 "
        "ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "XMbalance_tdc_n balance_tdc clk 0 0 sky130_fd_pr__nfet_01v8 W=1.62 L=0.15 "
        "ad=0.4698 as=0.4698 pd=3.82 ps=3.82",
        "Cwbalance clk 0 4f",
        "Cwsmp clk_smp 0 20f",
        "Cwref clkb 0 4f",
        "Cwfb clk_smp 0 4f",
        "Cwearly early 0 5f",
        "Cwlate late 0 5f",
        "XCload clk_smp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "",
    ]
    if tdc:
        lines.append(bench.wrap(f"Xtdc {taps} clkb tdc_en {bench.bus('q', 32)} vdd 0 cosal_tdc"))
    else:
        lines.append("* TDC sense inputs, its clock gate and its latch clocks")
        for i, tap in enumerate(taps.split()):
            lines += inverter(f"tdc_input{i}", tap, 0.42, 0.42)
        lines += inverter("tdc_gate", "clkb", 3, 2.4) + inverter("tdc_clock", "clkb", 0.42, 0.42)
        lines += inverter("tdc_latch", "clkb", 0.84, 0.42)
    lines += ["", "* controller outputs through 1 kohm"]
    for name, text in sources.items():
        lines.append(f"V{name} {name}_source 0 {text}")
        lines.append(f"XR{name} {name}_source {name} sky130_fd_pr__res_generic_po w=1 l=20")
    return lines


def tdc_deck(corner, vdd, period, step):
    """Hold codes (1, 8) open through init, and let the TDC sample a few edges."""
    levels = code_levels(1, 8)
    sources = {name: pwl(vdd, level, []) for name, level in levels.items()}
    sources["code_init"] = pwl(vdd, 1, [])
    sources["ld"] = pwl(vdd, 0, [])
    sources["tdc_en"] = pwl(vdd, 1, [(START + 2.35 * period, 0)])
    stop = START + 6 * period
    waves = ["v(clk)", "v(clk_smp)"] + [f"v(tap{i})" for i in range(1, 32)] + \
        [f"v(q{i})" for i in range(32)]
    lines = [f"Cosal steps, TDC sample, {1e-6 / period:g} MHz"]
    lines += netlist(corner, vdd, period, sources)
    lines += blocks.control(waves, stop, step, "tdc")
    return "\n".join(lines) + "\n", len(waves)


def schedule(coarse):
    """The code loads after the start code (coarse, 15), each with its ld phase.

    Each phase runs carry up, step down, step up and carry down, with untested
    loads between them that set up the next case.
    """
    loads = []
    for index, phase in enumerate(PHASES):
        if index:
            loads.append(("setup", phase, coarse, 15))
        loads += [("carry up", phase, coarse + 1, 8),
                  ("step down", phase, coarse, 8),
                  ("step up", phase, coarse + 1, 8),
                  ("setup", phase, coarse + 1, 0),
                  ("carry down", phase, coarse, 7)]
    return loads


def steps_deck(corner, vdd, period, coarse, step):
    """Walk the loads of the schedule.

    The codes change 0.35 of a period after an input edge and ld rises one
    period plus the phase later, for one period. The next load follows four
    periods after the change, so the codes are held at least 1.25 periods
    after ld falls, while cosal_codereg may still be capturing. A last slot
    with no load gives the bench's own floor.
    """
    loads = schedule(coarse)
    start_levels = code_levels(coarse, 15)
    changes = {name: [] for name in start_levels}
    ld = []
    slots = []
    for number, (kind, phase, new_coarse, new_fine) in enumerate(loads):
        when = START + (SETTLE + SLOT * number + 0.35) * period
        for name, level in code_levels(new_coarse, new_fine).items():
            changes[name].append((when, level))
        rise = when + (1 + phase) * period
        ld += [(rise, 1), (rise + period, 0)]
        slots.append((when, kind, phase, new_coarse, new_fine, rise))
    when = START + (SETTLE + SLOT * len(loads) + 0.35) * period
    slots.append((when, "floor", None, *loads[-1][2:], None))
    sources = {name: pwl(vdd, start_levels[name], changes[name]) for name in start_levels}
    sources["ld"] = pwl(vdd, 0, ld)
    sources["code_init"] = pwl(vdd, 1, [(START + 2.35 * period, 0)])
    sources["tdc_en"] = pwl(vdd, 0, [])
    stop = START + (SETTLE + SLOT * (len(loads) + 1) + 1.5) * period
    lines = [f"Cosal steps, loads, {1e-6 / period:g} MHz"]
    lines += netlist(corner, vdd, period, sources, tdc=False)
    lines += blocks.control(STEPS_WAVES, stop, step, "steps")
    return "\n".join(lines) + "\n", slots


def sweep_deck(corner, vdd, period, coarse, phase, step):
    """One carry up from (coarse, 15) with ld at one phase, long enough for its capture.

    ld can miss the first rising edge of rclk after it and wait a period for
    the next, so the deck runs 2.25 periods past the rise of ld. The load comes
    two periods later than the first code change could, so that ld never meets
    the first rising edges of rclk, while the self-biased receiver's coupling
    still settles and the code register's sample of ld has no earlier edge to
    compare with.
    """
    when = START + 2.6 * period
    rise = when + (0.75 + phase) * period
    start_levels = code_levels(coarse, 15)
    new_levels = code_levels(coarse + 1, 8)
    sources = {name: pwl(vdd, level, [(when, new_levels[name])])
               for name, level in start_levels.items()}
    sources["ld"] = pwl(vdd, 0, [(rise, 1), (rise + period, 0)])
    sources["code_init"] = pwl(vdd, 1, [(START + 0.3 * period, 0)])
    sources["tdc_en"] = pwl(vdd, 0, [])
    stop = rise + 2.25 * period
    waves = ["v(mux_out)", "v(xcodereg.capture)"]
    lines = [f"Cosal steps, ld sweep, phase {phase:.4f}"]
    lines += netlist(corner, vdd, period, sources, tdc=False)
    lines += blocks.control(waves, stop, step, "sweep")
    return "\n".join(lines) + "\n", rise


def capture_margin(time, rclk, capture, threshold, start, stop=None):
    """How long before its fall of rclk the first capture after start settles.

    Capture has settled at the rise through threshold after which it stays
    high until the fall of rclk that follows the last rise of rclk before it.
    The margin is that fall less the settling time, negative when capture
    settles after the fall. Returns (margin, settling time), or None when
    capture never settles high before stop (the end of the trace without one).
    """
    time, rclk = measure._check_trace(time, rclk)
    _, capture = measure._check_trace(time, capture)
    if not (time[0] <= start < time[-1]):
        raise measure.MeasureError(f"sweep start {start:g} lies outside the trace")
    clock_rises = measure.crossings(time, rclk, threshold, "rise")
    if stop is not None and not stop > start:
        raise measure.MeasureError(f"capture stop {stop:g} is not after its start {start:g}")
    clock_falls = measure.crossings(time, rclk, threshold, "fall")
    rises = measure.crossings(time, capture, threshold, "rise")
    falls = measure.crossings(time, capture, threshold, "fall")
    if stop is not None:
        rises = rises[rises < stop]
    for settled in rises[rises >= start]:
        before = clock_rises[clock_rises <= settled]
        if before.size == 0:
            raise measure.MeasureError("capture rises before rclk has run")
        after = clock_falls[clock_falls > before[-1]]
        if after.size == 0:
            raise measure.MeasureError("the trace ends before the fall of rclk after a capture")
        fall = after[0]
        if np.any((falls > settled) & (falls < fall)):
            continue
        return float(fall - settled), float(settled)
    return None


def window_bounds(waits):
    """The two neighbouring ld phases between which ld starts to miss an edge.

    waits maps each phase (a fraction of the period) to the number of rising
    edges of rclk from the rise of ld to the capture, None when capture never
    settled. As ld comes later, that number rises by one where ld no longer
    leads the sampling edge, which is the capture window. Returns the phases
    on either side, the second one past 1 when the window wraps.
    """
    if len(waits) < 2:
        raise measure.MeasureError("a window needs two sweep points at least")
    phases = sorted(waits)
    for index, early in enumerate(phases):
        late = phases[(index + 1) % len(phases)]
        before, after = waits[early], waits[late]
        if before is not None and (after is None or after > before):
            return early, late if late > early else late + 1
    raise measure.MeasureError("no two sweep points bracket the capture window")


def refine_phases(early, late, count=3):
    """Evenly spaced phases inside a bracket, folded into one period."""
    if not late > early:
        raise measure.MeasureError(f"empty bracket {early:g} to {late:g}")
    return [(early + (late - early) * index / (count + 1)) % 1.0
            for index in range(1, count + 1)]


def waited_edges(time, rclk, threshold, rise, settled):
    """Rising edges of rclk after the rise of ld up to the capture."""
    clock_rises = measure.crossings(time, rclk, threshold, "rise")
    return int(np.count_nonzero((clock_rises > rise) & (clock_rises <= settled)))


def late_captures(margins, limit):
    """Count of captures settled later than limit before their fall, and the least margin."""
    if not margins:
        raise measure.MeasureError("no sweep points")
    late = sum(1 for margin in margins.values() if margin is None or margin < limit)
    known = [margin for margin in margins.values() if margin is not None]
    least = min(known) if known else -math.inf
    return late, least


def edge_spread(time, clock, sampler, threshold, period, start, stop):
    """Spread of the delay from clock to sampler over a window with no code load."""
    case = measure.load_case(time, clock, sampler, threshold, period, start, stop)
    if case["edges"] != case["expected"] or not np.all(np.isfinite(case["delays"])):
        raise measure.MeasureError(
            f"{case['edges']} sampler rises for {case['expected']} clock rises in the floor window")
    return float(np.max(case["delays"]) - np.min(case["delays"]))


def run_sweep(corner, vdd, work, coarse, parallel):
    """Sweep ld over one period at 800 MHz, then close in on the capture window.

    Returns the sweep points (phase to margin, None when capture never
    settled) and the CPU seconds.
    """
    period = 1 / SWEEP_FREQUENCY
    step = time_step(period)
    threshold = vdd / 2
    margins, waits, leads = {}, {}, {}
    cpu = 0.0

    def measure_points(phases):
        nonlocal cpu
        phases = [phase for phase in phases if phase not in margins]
        for first in range(0, len(phases), parallel):
            runs = []
            for phase in phases[first:first + parallel]:
                text, rise = sweep_deck(corner, vdd, period, coarse, phase, step)
                runs.append((phase, rise,
                             bench.start_ngspice(work, f"sweep{phase * 1e4:05.0f}", text)))
            try:
                for phase, rise, run in runs:
                    _, seconds = bench.finish_ngspice(*run)
                    cpu += seconds
                    time, (rclk, capture) = measure.read_wrdata(run[0] / "sweep.txt",
                                                                vectors=2)
                    found = capture_margin(time, rclk, capture, threshold, rise)
                    clock_rises = measure.crossings(time, rclk, threshold, "rise")
                    following = clock_rises[clock_rises > rise]
                    leads[phase] = following[0] - rise if following.size else math.nan
                    if found is None:
                        margins[phase], waits[phase] = None, None
                        log(f"sweep, ld phase {phase:.4f}, {leads[phase] * 1e12:.0f} ps ahead "
                            "of rclk: capture never settled")
                        continue
                    margins[phase] = found[0]
                    waits[phase] = waited_edges(time, rclk, threshold, rise, found[1])
                    log(f"sweep, ld phase {phase:.4f}, {leads[phase] * 1e12:.0f} ps ahead of "
                        f"rclk: capture settled {found[0] * 1e12:.1f} ps before the fall, "
                        f"{waits[phase]} rclk edges after ld")
            finally:
                for _, _, (_, process, _) in runs:
                    if process.returncode is None:
                        process.kill()

    # Sweep one period coarsely
    measure_points([index / SWEEP_POINTS for index in range(SWEEP_POINTS)])

    # Close in on the window until the steps are fine enough
    for _ in range(SWEEP_ROUNDS):
        early, late = window_bounds(waits)
        if (late - early) * period <= SWEEP_FINE:
            break
        measure_points(refine_phases(early, late, parallel))
    early, late = window_bounds(waits)
    if (late - early) * period > SWEEP_FINE:
        raise measure.MeasureError(f"the window is still {(late - early) * period * 1e12:.1f} ps "
                                   f"wide after {SWEEP_ROUNDS} rounds")
    log(f"sweep: capture window between ld phases {early:.4f} and {late % 1.0:.4f} "
        f"({(late - early) * period * 1e12:.1f} ps)")
    return margins, cpu


def time_step(period):
    """The largest time step: 200 steps a cycle or more, and never above 5 ps.

    At 500 MHz an 8 ps step stopped on a time step too small at tt and ss, so the
    slower frequencies keep the 5 ps of 800 MHz.
    """
    return min(period / STEPS_PER_CYCLE, MAX_STEP)


def log(message):
    print(f"steps: {message}", file=sys.stderr, flush=True)


def read_tdc(folder, vdd, period, count):
    """TDC reading and the coarse code whose delay at fine 8 is nearest half a period."""
    time, values = measure.read_wrdata(folder / "tdc.txt", vectors=count)
    clk, smp, taps, q = values[0], values[1], values[2:33], values[33:]
    half = vdd / 2
    sample = START + 5.5 * period
    bits = [int(np.interp(sample, time, bit) > half) for bit in q]
    k = measure.thermometer_code(bits)

    # Time the taps on the fourth edge and the path from tap 1 at code (1, 8)
    clock = measure.edge_times(time, clk, half, "rise", START + 3 * period)[0]
    tap_times = [clock]
    for number, tap in enumerate(taps, start=1):
        tap_times.append(measure.edge_times(time, tap, half, "rise", tap_times[-1])[0])
        gap = tap_times[-1] - tap_times[-2]
        if gap > period / 4:
            raise measure.MeasureError(
                f"tap {number} rises {gap * 1e12:.0f} ps after the one before")
    sampler = measure.edge_times(time, smp, half, "rise", tap_times[1])[0]
    insertion = sampler - tap_times[1]
    delays = [t - clock + insertion for t in tap_times]
    code = measure.nearest_code(delays, period / 2)
    return k, code, delays[code], "".join(str(bit) for bit in reversed(bits))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(bench.CORNERS), default=None,
                        help="kit corner when run outside signoff (default tt)")
    parser.add_argument("--dir", help="work folder outside signoff")
    parser.add_argument("--frequency", type=float, action="append",
                        help="clock frequency in Hz (repeatable, default 500, 650 and 800 MHz)")
    args = parser.parse_args()
    corner, vdd, work = bench.setting(args.corner, args.dir,
                                      lambda corner: ROOT / "build" / "steps" / corner)
    frequencies = args.frequency or FREQUENCIES

    sweep = corner in SWEEP_CORNERS
    if sweep and SWEEP_FREQUENCY not in frequencies:
        log(f"the ld sweep runs at {SWEEP_FREQUENCY / 1e6:g} MHz, which is not in the list")
        return 1
    offset_reset = controller_reset("OFFSET_RESET")
    carry_reset = controller_reset("CARRY_RESET")
    if carry_reset != 8:
        log(f"the schedule assumes a carry value of 8, the controller resets to {carry_reset}")
        return 1
    cpu = 0.0
    runs = []

    try:
        # Sample the TDC at every frequency side by side
        log(f"TDC sample at {', '.join(f'{f / 1e6:g}' for f in frequencies)} MHz, {corner}")
        for frequency in frequencies:
            period = 1 / frequency
            text, count = tdc_deck(corner, vdd, period, time_step(period))
            runs.append((frequency, count, bench.start_ngspice(work, f"tdc{frequency / 1e6:g}",
                                                               text)))
        readings = {}
        for frequency, count, run in runs:
            _, seconds = bench.finish_ngspice(*run)
            cpu += seconds
            readings[frequency] = read_tdc(run[0], vdd, 1 / frequency, count)

        # Report the offset error at each frequency
        offset_error = 0
        for frequency, (k, code, delay, word) in readings.items():
            error = abs(k - code - offset_reset)
            offset_error = max(offset_error, error)
            log(f"{frequency / 1e6:g} MHz: TDC word {word}, k = {k}, lock code {code} "
                f"(path {delay * 1e12:.1f} ps at fine 8), offset {k - code} taps, "
                f"error {error} against {offset_reset}")
        reach = 32 - readings[min(frequencies)][0]

        # Find the code register's capture window
        runs = []
        margins = {}
        if sweep:
            coarse = min(readings[SWEEP_FREQUENCY][1], 30)
            log(f"ld sweep at {SWEEP_FREQUENCY / 1e6:g} MHz, carry up from ({coarse}, 15), "
                f"{SWEEP_POINTS} phases, then steps of {SWEEP_FINE * 1e12:g} ps or less")
            found, seconds = run_sweep(corner, vdd, work, coarse, len(frequencies))
            cpu += seconds
            margins.update({("sweep", phase): margin for phase, margin in found.items()})
        else:
            log(f"no ld sweep at {corner}, which runs it at {', '.join(SWEEP_CORNERS)} only; "
                "the captures of the loads below are judged alone")

        # Run the loads around each lock code side by side
        log("loads: carry up, step down, step up and carry down at "
            f"{len(PHASES)} ld phases, then a window with no load")
        for frequency in frequencies:
            period = 1 / frequency
            coarse = min(readings[frequency][1], 30)
            text, slots = steps_deck(corner, vdd, period, coarse, time_step(period))
            runs.append((frequency, coarse, slots,
                         bench.start_ngspice(work, f"steps{frequency / 1e6:g}", text)))
        results = []
        floor = 0.0
        for frequency, coarse, slots, run in runs:
            _, seconds = bench.finish_ngspice(*run)
            cpu += seconds
            period = 1 / frequency
            time, (clk, smp, rclk, capture) = measure.read_wrdata(run[0] / "steps.txt",
                                                                  vectors=STEPS_WAVES)
            for number, (when, kind, phase, new_coarse, new_fine, rise) in enumerate(slots):
                start, stop = when - period, when + (SLOT + 0.5) * period
                if kind == "floor":
                    spread = edge_spread(time, clk, smp, vdd / 2, period, start, stop)
                    floor = max(floor, spread)
                    log(f"{frequency / 1e6:g} MHz, no load at ({new_coarse}, {new_fine}): "
                        f"spread {spread * 1e12:.3f} ps")
                    continue

                # Judge the capture of every load, up to the next load's ld
                found = capture_margin(time, rclk, capture, vdd / 2, rise,
                                       when + (SLOT + 1) * period)
                margins[(frequency, number)] = found[0] if found else None
                if found is None or found[0] < LATE_MARGIN:
                    settled = "never settled" if found is None else \
                        f"settled {found[0] * 1e12:.1f} ps before the fall of rclk"
                    log(f"{frequency / 1e6:g} MHz, ld phase {phase:g}, {kind} to "
                        f"({new_coarse}, {new_fine}): capture {settled}")
                if kind == "setup":
                    continue
                case = measure.load_case(time, clk, smp, vdd / 2, period, start, stop)
                case.update(frequency=frequency, kind=kind, phase=phase, coarse=coarse)
                results.append(case)
                moves = " ".join(f"{m * 1e12:+.1f}" for m in case["moves"]) or "none"
                log(f"{frequency / 1e6:g} MHz, ld phase {phase:g}, {kind} to "
                    f"({new_coarse}, {new_fine}): edges {case['edges']} of "
                    f"{case['expected']}, shortest high {case['high'] * 1e12:.0f} ps, low "
                    f"{case['low'] * 1e12:.0f} ps, moves {moves} ps, total "
                    f"{case['total'] * 1e12:+.1f} ps, intermediate "
                    f"{case['intermediate'] * 1e12:.2f} ps")
    except measure.MeasureError as problem:
        log(f"failed: {problem}")
        for *_, (_, process, _) in runs:
            if process.returncode is None:
                process.kill()
        return 1

    # Keep the worst of every case
    try:
        late, least = late_captures(margins, LATE_MARGIN)
        worst = measure.worst_of_loads(results, MOVES)
    except measure.MeasureError as problem:
        log(f"failed: {problem}")
        return 1
    swept = sum(1 for key in margins if key[0] == "sweep")
    log(f"{len(results)} cases, {len(margins) - swept} load captures and {swept} sweep points, "
        f"ngspice CPU time {cpu:.1f} s")
    print(f"offset_error_taps = {offset_error}")
    print(f"tdc_reach_taps = {reach}")
    print(f"edge_count_errors = {worst['edge_count_errors']}")
    print(f"shortest_pulse_ratio = {worst['shortest_pulse_ratio']:.3f}")
    print(f"intermediate_delay_ps = {worst['intermediate_delay'] * 1e12:.2f}")
    print(f"wrong_way_moves = {worst['wrong_way_moves']}")
    print(f"carry_move_min_ps = {worst['carry_move_min'] * 1e12:.2f}")
    print(f"step_move_min_ps = {worst['step_move_min'] * 1e12:.2f}")
    print(f"step_move_max_ps = {worst['step_move_max'] * 1e12:.2f}")
    print(f"step_floor_ps = {floor * 1e12:.3f}")
    print(f"late_captures = {late}")
    if math.isfinite(least):
        print(f"capture_margin_min_ps = {least * 1e12:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
