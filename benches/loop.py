#!/usr/bin/env python3
"""Closed-loop bench, cold start."""

import argparse
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosal import bench, measure  # noqa: E402
from cosal.bench import bus, wrap  # noqa: E402

BLOCKS = ["rx", "coarse", "tdc", "codereg", "mux", "fine", "outbuf", "pd", "div8"]

RELEASE = 10e-9
CHUNK = 10e-9
LOCKED_CYCLES = 32

WAVES = ["v(clk)", "v(clkb)", "v(clk_smp)", "v(lock)", "v(vdd)", "i(vsupply)"]
CODES = ["v(clk_ctl)", "v(tdc_en)", "v(early_q)", "v(late_q)"] + \
    [f"v(cg{i})" for i in range(5)] + [f"v(ft{i})" for i in range(15)]


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def mixed_top(transistor, work):
    """The stand-in top, with the named blocks swapped for their transistors."""
    source = ROOT / "model" / "cosal_analog_model.sp"
    if not transistor:
        return source
    text = source.read_text()
    for block in transistor:
        text, found = re.subn(rf"\bcosal_{block}_model\b", f"cosal_{block}", text)
        if found != 1:
            raise ValueError(f"the stand-in top places cosal_{block}_model {found} times")
    path = work / "cosal_analog_mixed.sp"
    path.write_text(text)
    return path


def deck(args, vdd, vvp, tstop, work):
    period = 1 / args.frequency
    edge = args.edge / 0.6
    lines = ["Cosal loop, cold start", ""]

    # Models, supply and cells
    models, from_signoff = bench.models(args.corner, vdd)
    lines += models
    lines.append(".options method=trap" + ("" if args.model else " klu"))
    if args.model:
        lines.append(f".include {pathlib.Path(args.params).resolve()}")
        for block in BLOCKS:
            if block in args.transistor:
                lines.append(f".include {ROOT / 'spice' / f'cosal_{block}.sp'}")
            else:
                lines.append(f".include {ROOT / 'model' / f'cosal_{block}_model.sp'}")
        lines.append(f".include {mixed_top(args.transistor, work)}")
        top = "cosal_analog_model"
    else:
        if not from_signoff:
            lines += bench.cells(BLOCKS)
        lines.append(f".include {ROOT / 'spice' / 'cosal_analog.sp'}")
        top = "cosal_analog"

    # Supply
    # Supply, ramped from zero in a power-up run
    if args.power_up:
        lines += ["", "Vsupply vdd 0 PWL(0 0 1n {vdd})"]
    else:
        lines += ["", "Vsupply vdd 0 {vdd}"]

    # Differential clock through 50 ohm per side into 100 fF pads
    high = period / 2 - edge
    lines += [
        "",
        "* forwarded clock, 400 mV p-p a side around 0.9 V",
        f"Vclk_p source_p 0 PULSE(0.7 1.1 {args.start:g} {edge:g} {edge:g} {high:g} {period:g})",
        f"Vclk_n source_n 0 PULSE(1.1 0.7 {args.start:g} {edge:g} {edge:g} {high:g} {period:g})",
        "XRsource_p source_p in_p sky130_fd_pr__res_generic_po w=2 l=2.02",
        "XRsource_n source_n in_n sky130_fd_pr__res_generic_po w=2 l=2.02",
        "XCpad_p in_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
        "XCpad_n in_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
    ]

    # DLL and the 200 fF sampler load
    lines += [
        "",
        wrap(f"Xdut in_p in_n clk_smp clk clkb clk_ctl early_q late_q tdc_en code_init "
             f"{bus('q', 32)} {bus('cg', 5)} {bus('ft', 15)} vdd 0 {top}"),
        "XCload clk_smp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
    ]

    # Controller in Icarus, released from reset at a fixed time
    inputs = f"ctl_clk ctl_rst ctl_early ctl_late {bus('ctl_q', 32, True)}"
    outputs = f"ctl_init ctl_tdc_en ctl_lock {bus('ctl_cg', 5, True)} {bus('ctl_ft', 15, True)}"
    lines += [
        "",
        "* controller",
        f"Vrst rst_n 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.55n 0 {RELEASE:g} 0 {RELEASE + 50e-12:g} {{vdd}})",
        wrap(f"Actl_in [clk_ctl rst_n early_q late_q {bus('q', 32, True)}] [{inputs}] ctl_in"),
        ".model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        wrap(f"Actl [{inputs}] [{outputs}] ctl"),
        f'.model ctl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        wrap(f"Actl_out [{outputs}] [code_init tdc_en lock {bus('cg', 5, True)} {bus('ft', 15, True)}] ctl_out"),
        ".model ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
    ]

    # Run in chunks until lock, then 32 more reference cycles and a margin
    tail = (LOCKED_CYCLES + 2) * period
    lines += [
        "",
        ".control",
        wrap("save " + " ".join(WAVES + CODES)),
        f"let t_end = {tstop:g}",
        "let locked = 0",
        f"let t_next = {CHUNK:g}",
        "stop when time > $&t_next",
        f"tran {args.step:g} {tstop:g} 0 {args.step:g}" + (" uic" if args.power_up else ""),
        "let t_now = time[length(time) - 1]",
        "while t_now < t_end - 1e-12",
        "  let lk = v(lock)[length(time) - 1]",
        "  if locked = 0",
        f"    if lk > {vdd / 2:g}",
        "      let locked = 1",
        f"      let t_end = t_now + {tail:g}",
        "    end",
        "  end",
        "  let t_ns = t_now * 1e9",
        "  echo progress $&t_ns ns lock $&lk",
        f"  let t_next = t_now + {CHUNK:g}",
        "  if t_next > t_end",
        "    let t_next = t_end",
        "  end",
        "  delete all",
        "  stop when time > $&t_next",
        "  resume",
        "  let t_now = time[length(time) - 1]",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        wrap("wrdata loop.txt " + " ".join(WAVES)),
        wrap("wrdata codes.txt " + " ".join(CODES)) if args.codes else "",
        "rusage everything",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true", help="use the behavioural stand-ins")
    parser.add_argument("--transistor", action="append", default=[], choices=BLOCKS,
                        help="with --model, use this block's transistors (repeatable)")
    parser.add_argument("--params", default=str(ROOT / "model" / "cosal_params.sp"),
                        help="stand-in parameters, for --model")
    parser.add_argument("--corner", choices=sorted(bench.CORNERS), default=None,
                        help="kit corner when run outside signoff (default tt)")
    parser.add_argument("--frequency", type=float, default=800e6)
    parser.add_argument("--max-cycles", type=int, default=256,
                        help="reference cycles allowed from release to lock")
    parser.add_argument("--step", type=float, default=None,
                        help="largest time step (default 2 ps, 1 ps with --model)")
    parser.add_argument("--edge", type=float, default=60e-12, help="20-80%% input edge")
    parser.add_argument("--start", type=float, default=0.2e-9, help="first input edge")
    parser.add_argument("--dir", help="work folder outside signoff")
    parser.add_argument("--power-up", action="store_true",
                        help="start from every node at 0 V and ramp the supply, with no operating point")
    parser.add_argument("--codes", action="store_true",
                        help="also write the controller signals to codes.txt")
    args = parser.parse_args()
    if args.transistor and not args.model:
        parser.error("--transistor swaps blocks into the stand-in loop, so it needs --model")

    # Pick the corner and the work folder
    form = "-".join(["model"] + args.transistor) if args.model else "schematic"
    corner, vdd, work = bench.setting(args.corner, args.dir,
                                      lambda corner: ROOT / "build" / "loop" / f"{corner}-{form}")
    args.corner = corner

    # Bridges see a crossing up to one step late, so the stand-ins take a finer step.
    if args.step is None:
        args.step = 1e-12 if args.model else 5e-12
    period = 1 / args.frequency
    tstop = RELEASE + (args.max_cycles + LOCKED_CYCLES + 4) * period

    # Build the controller from source
    vvp = work / "cosal_ctrl_cosim.vvp"
    log("compiling the controller")
    sources = [str(ROOT / "model" / "cosal_ctrl_cosim.sv")] + \
        sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources,
                            capture_output=True, text=True)
    if result.returncode:
        sys.stderr.write(result.stdout + result.stderr)
        log("controller does not compile")
        return 1

    # Simulate
    (work / ".spiceinit").write_text(bench.SPICEINIT)
    (work / "loop.cir").write_text(deck(args, vdd, vvp, tstop, work))
    form = "transistors"
    if args.model:
        form = "stand-ins" + "".join(f", {block} on transistors" for block in args.transistor)
    log(f"running ngspice, {form}, {corner}, {args.frequency / 1e6:g} MHz, "
        f"up to {tstop * 1e9:.0f} ns")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "ngspice.log", "w") as handle:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "loop.cir"], cwd=work,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (work / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if bench.FAILURE.search(line)]
    if result.returncode or errors:
        sys.stderr.write("\n".join(errors[:20]) + "\n")
        log(f"ngspice failed (exit {result.returncode}), see {work / 'ngspice.log'}")
        return 1

    # Measure
    try:
        time, (clk, clkb, smp, lock, supply, current) = measure.read_wrdata(
            work / "loop.txt", vectors=len(WAVES))
        half = vdd / 2
        clock_rises = measure.edge_times(time, clk, half, "rise")
        log(f"simulated to {time[-1] * 1e9:.1f} ns")
        cycles = measure.lock_cycles(time, lock, half, RELEASE, clock_rises, once=True)
        locked_at = measure.lock_time(time, lock, half, RELEASE, once=True)
        log(f"lock at {locked_at * 1e9:.2f} ns")
        sampler_rises = measure.edge_times(time, smp, half, "rise", locked_at)
        error, peak = measure.phase_error(clock_rises, sampler_rises, period, locked_at,
                                          LOCKED_CYCLES)
        window = (sampler_rises[-1] - LOCKED_CYCLES * period, sampler_rises[-1])
        high, low = measure.shortest_pulses(time, smp, half, locked_at, time[-1])
        extra = measure.count_edges(time, smp, half, "rise", locked_at, time[-1]) - \
            measure.count_edges(time, clk, half, "rise", locked_at - period / 2,
                                time[-1] - period / 2)
        log(f"clk_smp in lock: shortest high {high * 1e12:.0f} ps, shortest low "
            f"{low * 1e12:.0f} ps, {extra} rising edges more than clk")
        log(f"ngspice analysis time {bench.analysis_seconds(text):.1f} s, CPU time {cpu:.1f} s")
    except measure.MeasureError as problem:
        log(f"measurement failed: {problem}")
        return 1

    print(f"lock_cycles = {cycles}")
    print(f"phase_error_ps = {error * 1e12:.2f}")
    print(f"phase_error_peak_ps = {peak * 1e12:.2f}")
    if args.model:
        log("the stand-ins draw no supply current, so power is not measured")
    else:
        try:
            power = measure.average_power(time, supply, current, *window)
        except measure.MeasureError as problem:
            log(f"measurement failed: {problem}")
            return 1
        print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
