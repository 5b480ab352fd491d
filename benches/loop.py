#!/usr/bin/env python3
"""Closed-loop bench, cold start, and the model bench's fit."""

import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
from time import monotonic

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosal import bench, blocks, fit, harness, measure, noise, relock  # noqa: E402
from cosal.bench import bus, wrap  # noqa: E402

BLOCKS = ["rx", "coarse", "tdc", "codereg", "mux", "fine", "outbuf", "pd", "div8"]

RELEASE = 10e-9
CHUNK = 10e-9
LOCKED_CYCLES = 32

# Largest time step of the transistor runs, as steps a reference cycle
TRANSISTOR_STEPS_PER_CYCLE = 200

WAVES = ["v(clk)", "v(clkb)", "v(clk_smp)", "v(lock)", "v(vdd)", "i(vsupply)"]
CODES = ["v(clk_ctl)", "v(tdc_en)", "v(early_q)", "v(late_q)"] + \
    [f"v(cg{i})" for i in range(5)] + [f"v(ft{i})" for i in range(15)]
STATES = ["v(override)", "v(state2)", "v(state1)", "v(state0)"]

# Relock run: the start lies this many fine LSB from the model's lock code, and
# the register port runs on its own clock, asynchronous to the reference.
RELOCK_OFFSET = 8
RELOCK_CYCLES = 160
PCLK_PERIOD = 5e-9

# Model bench: the fitted loop's frequencies, and the block benches' periods and steps.
# The coarse table is measured at 500 MHz, because at ss and 800 MHz the high pulse
# of a tap past about 20 stages is too short to pass the multiplexer whole. The fine
# table is measured again at each fitted loop's own frequency, because at ss and
# 800 MHz the fine stage's output still settles from the pulse before, which moves
# its delay against the one at 500 MHz.
MODEL_FREQUENCIES = [500e6, 800e6]
LINE_FREQUENCY = 500e6
LINE_PERIOD = 1 / LINE_FREQUENCY
BLOCK_PERIOD = 1 / 800e6
LINE_STEP = 5e-12
TDC_STEP = 4e-12
DIV8_STEP = 5e-12
SIDE_BY_SIDE = 2

# The model bench's fitted loops step at 2 ps. A bridge sees a crossing up to one
# step late, so the loop bench's model runs, whose replay is held to the transistor
# relock step by step, take 0.25 ps. The detector's dead zone is about 1 ps at ss,
# and at 1 ps the stand-in edges scattered across it by up to 1 ps.
FIT_LOOP_STEP = 2e-12
REPLAY_STEP = 0.25e-12

# Noise budget: the edge at clk_smp at 800 MHz, its jitter from 10 kHz to 400 MHz.
# The kick decks take 250 steps a cycle (5 ps), where unkicked cycles with
# other step points move the edge by about 0.02 ps, against 0.03 to 0.09 ps at 6.25 ps.
NOISE_FREQUENCY = 800e6
NOISE_BAND = (10e3, 400e6)
NOISE_STEP = 5e-12


def transistor_step(frequency):
    return 1 / (TRANSISTOR_STEPS_PER_CYCLE * frequency)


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


def stop_time(run):
    """End of a run that never locks: the allowed cycles, 32 locked cycles and a margin."""
    return RELEASE + (run.max_cycles + LOCKED_CYCLES + 4) / run.frequency


def circuit_lines(run, vdd, work):
    """Models, cells or stand-ins, and the top. Returns (lines, top name)."""
    lines, from_signoff = bench.models(run.corner, vdd)
    lines = list(lines)
    lines.append(".options method=trap" + ("" if run.model else " klu"))
    if run.model:
        lines.append(f".include {pathlib.Path(run.params).resolve()}")
        for block in BLOCKS:
            if block in run.transistor:
                lines.append(f".include {ROOT / 'spice' / f'cosal_{block}.sp'}")
            else:
                lines.append(f".include {ROOT / 'model' / f'cosal_{block}_model.sp'}")
        lines.append(f".include {mixed_top(run.transistor, work)}")
        return lines, "cosal_analog_model"
    if not from_signoff:
        lines += bench.cells(BLOCKS)
    lines.append(f".include {ROOT / 'spice' / 'cosal_analog.sp'}")
    return lines, "cosal_analog"


def supply_lines(run):
    # Supply, ramped from zero in a power-up run
    if run.power_up:
        return ["", "Vsupply vdd 0 PWL(0 0 1n {vdd})"]
    return ["", "Vsupply vdd 0 {vdd}"]


def clock_lines(run):
    """Differential clock through 50 ohm per side into 100 fF pads."""
    period = 1 / run.frequency
    edge = run.edge / 0.6
    high = period / 2 - edge
    return [
        "",
        "* forwarded clock, 400 mV p-p a side around 0.9 V",
        f"Vclk_p clock_p 0 PULSE(0.7 1.1 {run.start:g} {edge:g} {edge:g} {high:g} {period:g})",
        f"Vclk_n clock_n 0 PULSE(1.1 0.7 {run.start:g} {edge:g} {edge:g} {high:g} {period:g})",
        "* hold both inputs at 0.9 V for the operating point, so the receiver's",
        "* coupling capacitors start charged to the mean, then step to the first level",
        "Vstart_p source_p clock_p PULSE(0.2 0 0 1p 1p 1 2)",
        "Vstart_n source_n clock_n PULSE(-0.2 0 0 1p 1p 1 2)",
        "XRsource_p source_p in_p sky130_fd_pr__res_generic_po w=2 l=2.02",
        "XRsource_n source_n in_n sky130_fd_pr__res_generic_po w=2 l=2.02",
        "XCpad_p in_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
        "XCpad_n in_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
    ]


def dut_lines(top):
    """The DLL and the 200 fF sampler load."""
    return [
        "",
        wrap(f"Xdut in_p in_n clk_smp clk clkb clk_ctl early_q late_q tdc_en code_init "
             f"{bus('q', 32)} {bus('cg', 5)} {bus('ft', 15)} vdd 0 {top}"),
        "XCload clk_smp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
    ]


def controller_lines(vvp, relock_run=False):
    """Controller in Icarus, released from reset at a fixed time.

    The relock form's wrapper also takes the register port's clock and gives
    the applied override flag and the state, for the record of its path.
    """
    inputs = f"ctl_clk ctl_rst ctl_early ctl_late {bus('ctl_q', 32, True)}"
    outputs = f"ctl_init ctl_tdc_en ctl_lock {bus('ctl_cg', 5, True)} {bus('ctl_ft', 15, True)}"
    nodes = f"code_init tdc_en lock {bus('cg', 5, True)} {bus('ft', 15, True)}"
    sensed = f"clk_ctl rst_n early_q late_q {bus('q', 32, True)}"
    lines = ["", "* controller"]
    if relock_run:
        inputs = inputs.replace("ctl_late ", "ctl_late ctl_pclk ", 1)
        sensed = sensed.replace("late_q ", "late_q pclk ", 1)
        outputs += " ctl_override ctl_state2 ctl_state1 ctl_state0"
        nodes += " override state2 state1 state0"
        high = PCLK_PERIOD / 2 - 100e-12
        lines.append(f"Vpclk pclk 0 PULSE(0 {{vdd}} 0.5n 100p 100p {high:g} {PCLK_PERIOD:g})")
    return lines + [
        f"Vrst rst_n 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.55n 0 {RELEASE:g} 0 {RELEASE + 50e-12:g} {{vdd}})",
        wrap(f"Actl_in [{sensed}] [{inputs}] ctl_in"),
        ".model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        wrap(f"Actl [{inputs}] [{outputs}] ctl"),
        f'.model ctl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        wrap(f"Actl_out [{outputs}] [{nodes}] ctl_out"),
        ".model ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
    ]


def control_lines(run, vdd):
    """Run in chunks until lock, then 32 more reference cycles and a margin.

    The transient reaches past the give-up time, so a late lock still gets
    its tail. With run.hold_lock, a lock that drops again sends the run on to
    the end of the allowed cycles, so a lock that does not hold is never cut
    short.
    """
    period = 1 / run.frequency
    tstop = stop_time(run)
    tail = (LOCKED_CYCLES + 2) * period
    limit = tstop + tail
    codes = CODES + (STATES if getattr(run, "relock", None) else [])
    dropped = [
        "  else",
        f"    if lk < {vdd / 2:g}",
        "      let locked = 0",
        f"      let t_end = {tstop:g}",
        "    end",
    ] if run.hold_lock else []
    return [
        "",
        ".control",
        wrap("save " + " ".join(WAVES + codes)),
        f"let t_end = {tstop:g}",
        "let locked = 0",
        f"let t_next = {CHUNK:g}",
        "stop when time > $&t_next",
        f"tran {run.step:g} {limit:g} 0 {run.step:g}" + (" uic" if run.power_up else ""),
        "let t_now = time[length(time) - 1]",
        "while t_now < t_end - 1e-12",
        f"  let t_next = t_now + {CHUNK:g}",
        "  if t_next > t_end",
        "    let t_next = t_end",
        "  end",
        "  delete all",
        "  stop when time > $&t_next",
        "  resume",
        "  let t_now = time[length(time) - 1]",
        "  let lk = v(lock)[length(time) - 1]",
        "  if locked = 0",
        f"    if lk > {vdd / 2:g}",
        "      let locked = 1",
        f"      let t_end = t_now + {tail:g}",
        # Keep the end inside the transient, or a resume past it would run nothing
        f"      if t_end > {limit:g}",
        f"        let t_end = {limit:g}",
        "      end",
        "    end",
        *dropped,
        "  end",
        "  let t_ns = t_now * 1e9",
        "  echo progress $&t_ns ns lock $&lk",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        wrap("wrdata loop.txt " + " ".join(WAVES)),
        wrap("wrdata codes.txt " + " ".join(codes)) if run.codes else "",
        "rusage everything",
        ".endc",
        ".end",
    ]


def deck(run, vdd, vvp, work):
    """The loop deck for one run: its corner, frequency, form and start."""
    relock_run = getattr(run, "relock", None) is not None
    lines = ["Cosal loop, " + ("relock from override" if relock_run else "cold start"), ""]
    circuit, top = circuit_lines(run, vdd, work)
    lines += circuit
    lines += supply_lines(run)
    lines += clock_lines(run)
    lines += dut_lines(top)
    lines += controller_lines(vvp, relock_run)
    lines += control_lines(run, vdd)
    return "\n".join(lines) + "\n"


def compile_controller(work, start=None):
    """Build the controller from source for d_cosim; None if it does not compile.

    With start, a (coarse, fine) code, build the relock wrapper that presets
    the controller in override there.
    """
    wrapper, options = "cosal_ctrl_cosim", []
    if start is not None:
        wrapper = "cosal_ctrl_relock"
        options = [f"-P{wrapper}.START_COARSE={start[0]}", f"-P{wrapper}.START_FINE={start[1]}"]
    vvp = work / f"{wrapper}.vvp"
    log(f"compiling the controller ({wrapper})")
    sources = [str(ROOT / "model" / f"{wrapper}.sv")] + \
        sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + options + sources,
                            capture_output=True, text=True)
    if result.returncode:
        sys.stderr.write(result.stdout + result.stderr)
        log("controller does not compile")
        return None
    return vvp


def lock_figures(folder, vdd, frequency, hold):
    """Lock and phase figures of a finished run in folder, as a dict.

    With hold, a lock that is not held at the end of the run gives held
    False and, in simulated, the reference cycles after release, a lower
    bound of the lock time.
    """
    period = 1 / frequency
    time, (clk, clkb, smp, lock, supply, current) = measure.read_wrdata(
        folder / "loop.txt", vectors=len(WAVES))
    half = vdd / 2
    clock_rises = measure.edge_times(time, clk, half, "rise")
    log(f"{folder.name}: simulated to {time[-1] * 1e9:.1f} ns")
    figures = {"held": True, "simulated": int((clock_rises >= RELEASE).sum())}
    if hold and lock[-1] < half:
        figures["held"] = False
        return figures
    figures["cycles"] = measure.lock_cycles(time, lock, half, RELEASE, clock_rises,
                                            once=not hold)
    locked_at = measure.lock_time(time, lock, half, RELEASE, once=not hold)
    log(f"{folder.name}: lock at {locked_at * 1e9:.2f} ns")
    sampler_rises = measure.edge_times(time, smp, half, "rise", locked_at)
    figures["error"], figures["peak"] = measure.phase_error(
        clock_rises, sampler_rises, period, locked_at, LOCKED_CYCLES)

    # Duty at the sampler, and the receiver's halves in the loop
    sampler_falls = measure.edge_times(time, smp, half, "fall", locked_at)
    if sampler_falls.size == 0:
        raise measure.MeasureError("clk_smp never falls after lock")
    whole = sampler_rises[sampler_rises < sampler_falls[-1]]
    figures["fall_error"] = measure.fall_error(whole[-LOCKED_CYCLES:], sampler_falls, period)
    inverse_rises = measure.edge_times(time, clkb, half, "rise", locked_at)
    figures["half_period"], _ = measure.phase_error(clock_rises, inverse_rises, period,
                                                    locked_at, LOCKED_CYCLES)
    figures.update(time=time, clk=clk, smp=smp, supply=supply, current=current,
                   locked_at=locked_at, sampler_rises=sampler_rises)
    return figures


def single_run(args):
    """One loop run, on transistors or stand-ins, as the loop bench and make swaps use it."""
    form = "-".join(["model"] + args.transistor) if args.model else "schematic"
    corner, vdd, work = bench.setting(args.corner, args.dir,
                                      lambda corner: ROOT / "build" / "loop" / f"{corner}-{form}")
    args.corner = corner
    args.hold_lock = False

    # Bridges see a crossing up to one step late, so the stand-ins take a finer step.
    if args.step is None:
        args.step = 1e-12 if args.model else transistor_step(args.frequency)
    period = 1 / args.frequency
    tstop = stop_time(args)

    vvp = compile_controller(work)
    if vvp is None:
        return 1

    # Simulate
    (work / ".spiceinit").write_text(bench.SPICEINIT)
    (work / "loop.cir").write_text(deck(args, vdd, vvp, work))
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
        figures = lock_figures(work, vdd, args.frequency, hold=False)
        cycles, error, peak = figures["cycles"], figures["error"], figures["peak"]
        time, smp, clk = figures["time"], figures["smp"], figures["clk"]
        sampler_rises, locked_at = figures["sampler_rises"], figures["locked_at"]
        half = vdd / 2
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
            power = measure.average_power(time, figures["supply"], figures["current"],
                                          *window)
        except measure.MeasureError as problem:
            log(f"measurement failed: {problem}")
            return 1
        print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


# Model bench: block benches, fit and the fitted behavioural loop

def fine_name(frequency):
    return f"fine{frequency / 1e6:g}"


def fine_form(frequency):
    """Cycles each fine code runs before the measured one, and the tracking form.

    The sweeps above 500 MHz are where the loop bench's relock runs, so they
    are measured as the loop tracks. At ss and 800 MHz the first edge after a
    fine code change still carries the pulse before, at the old code (1.2 ps
    at fine code 14), so they measure each code's second cycle, and they place
    the real TDC, gated off, and the real code register, in place of the
    copies of their inputs. With the copies the path at ss read 2.5 ps longer
    and clkb 1.5 ps later than in the loop. At 500 MHz the two cycles differ
    by 0.07 ps or less.
    """
    if frequency == LINE_FREQUENCY:
        return 0, False
    return 1, True


def block_decks(corner, vdd, frequencies):
    """The block benches of the fit, longest first, each as (name, deck text, waves).

    The line runs every coarse code at 500 MHz and every fine code at each
    of the given frequencies. The fine sweeps at the higher frequencies hold
    the real TDC and code register, so they take longest and start first.
    """
    models, from_signoff = bench.models(corner, vdd)
    cells = [] if from_signoff else bench.cells(BLOCKS)
    solver = [".options klu"]
    fines = [(fine_name(frequency), *blocks.line_deck(
        f"Cosal model fit, line, every fine code, {frequency / 1e6:g} MHz",
        solver + models + cells, vdd, 1 / frequency, blocks.fine_settings(), LINE_STEP,
        *fine_form(frequency))) for frequency in sorted(frequencies, reverse=True)]
    coarse = ("coarse", *blocks.line_deck("Cosal model fit, line, every coarse code",
                                          solver + models + cells, vdd, LINE_PERIOD,
                                          blocks.coarse_settings(), LINE_STEP))
    decks = fines[:-1] + [coarse, fines[-1]]
    return decks + [
        ("div8", *blocks.div8_deck("Cosal model fit, divider timing", models + cells, vdd,
                                   BLOCK_PERIOD, DIV8_STEP)),
        ("tdc", *blocks.tdc_deck("Cosal model fit, TDC sampling instant",
                                 solver + models + cells, vdd, BLOCK_PERIOD, TDC_STEP)),
        ("pd", blocks.pd_deck("Cosal model fit, detector offset and dead zone",
                              models + cells), None),
    ]


def run_side_by_side(work, jobs):
    """Run decks two at a time; returns {name: (folder, log text, CPU seconds)} and the total.

    jobs is a list of (name, deck text), longest first. A new run starts as
    soon as either finishes. Raises MeasureError when a run fails, after
    stopping the ones still running.
    """
    pending = list(jobs)
    running, done = {}, {}
    cpu = 0.0
    try:
        while pending or running:
            while pending and len(running) < SIDE_BY_SIDE:
                name, text = pending.pop(0)
                log(f"starting {name}")
                folder, process, handle = bench.start_ngspice(work, name, text)
                running[process.pid] = (name, folder, process, handle)

            # Take whichever run ends first, with its own CPU time
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            name, folder, process, handle = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            handle.close()
            text = (folder / "ngspice.log").read_text(errors="replace")
            errors = [line for line in text.splitlines() if bench.FAILURE.search(line)]
            if process.returncode or errors:
                shown = "\n".join(errors[:10])
                raise measure.MeasureError(
                    f"ngspice failed in {folder} (exit {process.returncode})\n{shown}")
            seconds = usage.ru_utime + usage.ru_stime
            cpu += seconds
            log(f"{name} done, {seconds:.1f} s of CPU")
            done[name] = (folder, text, seconds)
    except measure.MeasureError:
        for _, _, process, handle in running.values():
            process.kill()
            process.wait()
            handle.close()
        raise
    return done, cpu


# Where each fitted figure comes from
SOURCES = {
    "fit_tap_step_mean_ps": "line block bench, every coarse code",
    "fit_tap_step_min_ps": "line block bench, every coarse code",
    "fit_tap_step_max_ps": "line block bench, every coarse code",
    "fit_fine_lsb_ps": "line block bench, every fine code, 500 MHz",
    "fit_fine_range_ps": "line block bench, every fine code, 500 MHz",
    "fit_fine_lsb_800_ps": "line block bench, every fine code, 800 MHz",
    "fit_fine_range_800_ps": "line block bench, every fine code, 800 MHz",
    "fit_mux_delay_ps": "line block bench, every coarse code",
    "fit_outbuf_delay_ps": "line block bench, every fine code, 500 MHz",
    "fit_outbuf_delay_800_ps": "line block bench, every fine code, 800 MHz",
    "fit_rx_skew_800_ps": "line block bench, every fine code, 800 MHz",
    "fit_outbuf_edge_ps": "line block bench, every fine code, 500 MHz",
    "fit_rx_delay_ps": "line block bench",
    "fit_rx_skew_ps": "line block bench",
    "fit_tdc_delay_ps": "TDC block bench",
    "fit_pd_offset_ps": "detector block bench",
    "fit_pd_deadzone_ps": "detector block bench",
    "fit_div8_capture_ps": "divider block bench",
    "fit_div8_clock_ps": "divider block bench",
    "fit_div8_ld_ps": "divider block bench",
}


def fit_blocks(corner, vdd, work, bench_name, frequencies):
    """Run the block benches two at a time and fit the stand-ins at each frequency.

    The stand-ins of every frequency share the tap, multiplexer, TDC,
    detector and divider figures, and each takes the fine and output stage
    tables measured at its own frequency. Returns the fitted parameter files
    and parameters, each a dict by frequency, and the CPU seconds; raises
    MeasureError when a bench fails or a figure is missing.
    """
    measured = [LINE_FREQUENCY] + [f for f in frequencies if f != LINE_FREQUENCY]
    decks = block_decks(corner, vdd, measured)
    log(f"block benches at {corner}: {', '.join(name for name, *_ in decks)}")
    done, cpu = run_side_by_side(work, [(name, text) for name, text, _ in decks])
    waves = {name: wave for name, _, wave in decks}

    # Read the figures and fit
    coarse = blocks.read_line(done["coarse"][0] / "line.txt", waves["coarse"], vdd,
                              LINE_PERIOD, blocks.coarse_settings())
    fines = {}
    for frequency in measured:
        name = fine_name(frequency)
        fines[frequency] = blocks.read_line(done[name][0] / "line.txt", waves[name], vdd,
                                            1 / frequency, blocks.fine_settings(),
                                            fine_form(frequency)[0])
    line = fit.line_tables(coarse, fines[LINE_FREQUENCY], LINE_PERIOD)
    instant, width, samples = blocks.read_tdc(done["tdc"][0] / "tdc.txt", waves["tdc"],
                                              vdd, BLOCK_PERIOD)
    log(f"TDC: sampling instant {instant * 1e12:.1f} ps after clkb, within "
        f"{abs(width) * 1e12:.1f} ps, {samples} samples")
    thresholds = blocks.read_pd(done["pd"][1])
    log(f"detector: early below {thresholds[0] * 1e12:.2f} ps, late above "
        f"{thresholds[1] * 1e12:.2f} ps, decided {thresholds[2] * 1e12:.0f} ps after ref")
    divider = blocks.read_div8(done["div8"][0] / "div8.txt", waves["div8"], vdd,
                               BLOCK_PERIOD)
    log(f"divider: capture {divider['capture'] * 1e12:.1f} ps after the clock edge, "
        f"within {abs(divider['capture_width']) * 1e12:.1f} ps, over "
        f"{divider['cycles']} controller cycles")
    log(f"tap table the median of {len(coarse) + len(fines[LINE_FREQUENCY])} settings at "
        f"{LINE_FREQUENCY / 1e6:g} MHz; stand-in path against each coarse code's own, at most "
        f"{line['residual'] * 1e12:.2f} ps apart")

    # Fit and write the parameters of each frequency
    paths, params = {}, {}
    for frequency in frequencies:
        mhz = f"{frequency / 1e6:g}"
        tables = dict(line)
        if frequency != LINE_FREQUENCY:
            tables.update(fit.fine_table(fines[frequency], line, 1 / frequency))
            tables["rx_skew"] = fit.rx_skew(fines[frequency], 1 / frequency)
        params[frequency] = fit.parameters(tables, instant, thresholds, divider)
        paths[frequency] = work / f"cosal_params_fitted_{mhz}.sp"
        fit.write_params(paths[frequency], params[frequency], corner,
                         f"the {bench_name} bench (benches/loop.py) from its block benches, "
                         f"with the fine table at {mhz} MHz")
        fine = [value * 1e12 for value in tables["fine_rise"]]
        log(f"fitted parameters for {mhz} MHz in {paths[frequency]}; fine table at coarse "
            f"code {tables['fine_coarse']}, rise {fine[0]:.2f} to {fine[-1]:.2f} ps, "
            f"receiver skew {tables['rx_skew'] * 1e12:.2f} ps")
    return paths, params, cpu


def fit_run(args):
    """Measure the blocks, fit the stand-ins, and run the fitted loop at 500 and 800 MHz."""
    corner, vdd, work = bench.setting(args.corner, args.dir,
                                      lambda corner: ROOT / "build" / "loop" / f"{corner}-fit")
    cpu = 0.0
    began = monotonic()
    vvp = compile_controller(work)
    if vvp is None:
        return 1

    try:
        params_paths, params, cpu = fit_blocks(corner, vdd, work, "model", MODEL_FREQUENCIES)
    except measure.MeasureError as problem:
        log(f"block benches failed: {problem}")
        return 1

    # Print the fit at 500 MHz, and the fine and output stage at 800 MHz
    figures = fit.figures(params[LINE_FREQUENCY])
    for frequency in MODEL_FREQUENCIES:
        if frequency == LINE_FREQUENCY:
            continue
        mhz = f"{frequency / 1e6:g}"
        other = fit.figures(params[frequency])
        for name in ("fit_fine_lsb_ps", "fit_fine_range_ps", "fit_outbuf_delay_ps",
                     "fit_rx_skew_ps"):
            figures[name.replace("_ps", f"_{mhz}_ps")] = other[name]
    for name, value in figures.items():
        log(f"{name} is from the {SOURCES[name]}, schematic, {corner}")
        print(f"{name} = {value:.2f}")

    # Run the fitted loop at both frequencies side by side
    jobs = []
    for frequency in MODEL_FREQUENCIES:
        run = argparse.Namespace(
            corner=corner, frequency=frequency, model=True, transistor=[],
            params=params_paths[frequency], power_up=False, edge=args.edge, start=args.start,
            step=FIT_LOOP_STEP, max_cycles=args.max_cycles,
            codes=args.codes or frequency == NOISE_FREQUENCY, hold_lock=True)
        name = f"model{frequency / 1e6:g}"
        jobs.append((name, deck(run, vdd, vvp, work / name)))
        (work / name).mkdir(exist_ok=True)
    log(f"fitted loop at {', '.join(f'{f / 1e6:g}' for f in MODEL_FREQUENCIES)} MHz, "
        f"from reset release, up to {args.max_cycles} reference cycles to lock")
    try:
        done, seconds = run_side_by_side(work, jobs)
        cpu += seconds
        results = {frequency: lock_figures(done[f"model{frequency / 1e6:g}"][0], vdd,
                                           frequency, hold=True)
                   for frequency in MODEL_FREQUENCIES}
    except measure.MeasureError as problem:
        log(f"fitted loop failed: {problem}")
        return 1

    for frequency, figures in results.items():
        mhz = f"{frequency / 1e6:g}"
        if not figures["held"]:
            log(f"lock_cycles_{mhz}: no lock held at the end of {figures['simulated']} "
                "reference cycles after release, so the run length is printed as a lower "
                "bound (model)")
            print(f"lock_cycles_{mhz} = {figures['simulated']}")
            continue
        log(f"lock_cycles_{mhz} is from the fitted model, {corner}, {mhz} MHz; phase error "
            f"{figures['error'] * 1e12:.2f} ps, peak {figures['peak'] * 1e12:.2f} ps")
        print(f"lock_cycles_{mhz} = {figures['cycles']}")
        print(f"model_phase_error_{mhz}_ps = {figures['error'] * 1e12:.2f}")

    # Estimate the random jitter at the 800 MHz lock code. A budget that can't be
    # formed leaves its figures out, so its rows fail as not measured while the
    # fit's figures stand.
    try:
        code, _ = lock_code(done[f"model{NOISE_FREQUENCY / 1e6:g}"][0], vdd, NOISE_FREQUENCY)
        log(f"noise budget at {code}, the code at which the fitted {NOISE_FREQUENCY / 1e6:g} "
            "MHz loop declares lock")
        cpu += noise_run(corner, vdd, work, code)
    except measure.MeasureError as problem:
        log(f"noise budget not estimated: {problem}")
    log(f"ngspice CPU time {cpu:.1f} s, wall time {monotonic() - began:.0f} s")
    print(f"cpu_s = {cpu:.1f}")
    return 0


# Noise budget: impulse sensitivities from kicks, device noise from .noise

def noise_run(corner, vdd, work, code, scale=1.0, trim=True):
    """Estimate the random jitter at clk_smp at one code; returns the CPU seconds.

    Raises MeasureError when a run fails or a figure can't be formed.
    """
    period = 1 / NOISE_FREQUENCY
    models, _ = bench.models(corner, vdd)
    path = harness.Path(harness.netlist_text(os.environ.get("SIGNOFF_NETLIST")), *code, trim)
    path.estimate_capacitance(path.top_text(vdd, period))
    log(f"noise: {len(path.kicked)} nets kicked {harness.KICKS} times each, "
        f"{sum(device.stage is not None for device in path.devices)} devices, "
        f"coarse stages 1 to {path.coarse} in use")

    # Run the path unkicked for its windows and bias points
    waves = harness.reference_waves(path)
    reference = path.deck("Cosal noise, unkicked reference", models, vdd, period,
                          harness.reference_stop(period), NOISE_STEP, {}, waves,
                          "reference.txt")
    done, cpu = run_side_by_side(work, [("noise_reference", reference)])
    time, values = measure.read_wrdata(done["noise_reference"][0] / "reference.txt",
                                       vectors=waves)
    trace = dict(zip(waves, values))
    kick_plan = harness.plan(path, time, trace, vdd, period)
    rises = measure.crossings(time, trace["v(clk_smp)"], vdd / 2, "rise")
    floor = max(abs(harness.edge_at(rises, kick_plan, number))
                for number in range(harness.SETTLE, kick_plan.cycle + 1))
    for stage, (start, stop) in kick_plan.windows.items():
        log(f"noise: {stage} window {(start - kick_plan.edge) * 1e12:.0f} to "
            f"{(stop - kick_plan.edge) * 1e12:.0f} ps from the edge at clk_smp")

    # Kick the nets, and take the device noise at the kick instants
    decks = harness.kick_decks(path, kick_plan, SIDE_BY_SIDE, scale)
    points, placed = harness.noise_points(path, kick_plan, time, trace, vdd)
    jobs = [(f"noise_kick{number}", path.deck(
        f"Cosal noise, kicks {number}", models, vdd, period, deck.stop, NOISE_STEP,
        deck.kicks, ["v(clk_smp)"], "kick.txt")) for number, deck in enumerate(decks, 1)]
    chunks = [points[first:first + harness.NOISE_DECK_POINTS]
              for first in range(0, len(points), harness.NOISE_DECK_POINTS)]
    jobs += [(f"noise_devices{number}", harness.noise_deck(
        "Cosal noise, device noise at the bias points along the edge", models, chunk))
        for number, chunk in enumerate(chunks, 1)]
    log(f"noise: {len(decks)} kick decks of {max(len(deck.cycles) for deck in decks)} nets, "
        f"{len(points)} device bias points")
    done, seconds = run_side_by_side(work, jobs)
    cpu += seconds

    # Find the floor in every deck's unkicked cycles, then each net's sensitivity
    rises = {}
    for number, deck in enumerate(decks, 1):
        time, (smp,) = measure.read_wrdata(done[f"noise_kick{number}"][0] / "kick.txt",
                                           vectors=["v(clk_smp)"])
        rises[number] = measure.crossings(time, smp, vdd / 2, "rise")
        for cycle in deck.floor_cycles:
            floor = max(floor, abs(harness.edge_at(rises[number], kick_plan, cycle)))
    sensitivities, carry, largest = {}, 0.0, 0.0
    for number, deck in enumerate(decks, 1):
        for node in deck.nets:
            shifts = [harness.edge_at(rises[number], kick_plan, cycle)
                      for cycle in deck.cycles[node]]
            charges = [scale * kick_plan.charges[node]] * len(shifts)
            sensitivities[node] = noise.sensitivity(shifts, [0.0] * len(shifts), charges,
                                                    floor)
            peak = max(abs(value) for value in shifts)
            largest = max(largest, peak)
            left = abs(harness.edge_at(rises[number], kick_plan, deck.carry_cycles[node]))
            carry = max(carry, left)
            log(f"noise: {node} peak shift {peak * 1e12:.3f} ps for "
                f"{kick_plan.charges[node] * scale * 1e15:.3f} fC, at the window's ends "
                f"{abs(shifts[0]) * 1e12:.3f} and {abs(shifts[-1]) * 1e12:.3f} ps, "
                f"{left * 1e12:.4f} ps left in the next cycle"
                + (", within the floor" if peak <= floor else ""))

    # A floor near the largest shift would hide every net's sensitivity
    if not floor < largest / 10:
        raise measure.MeasureError(f"the numerical floor of {floor * 1e12:.3f} ps is not well "
                                   f"under the largest shift, {largest * 1e12:.3f} ps")

    # Combine with the device noise
    densities, frequency = {}, None
    for number, chunk in enumerate(chunks, 1):
        folder = done[f"noise_devices{number}"][0]
        found, part = harness.read_noise(folder / "noise.raw", folder / "op.raw",
                                         [tag for tag, *_ in chunk])
        if frequency is not None and not np.array_equal(found, frequency):
            raise measure.MeasureError("the noise decks swept different frequencies")
        frequency = found
        densities.update(part)
    devices, blocks_share, total = noise.budget(
        harness.sources(path, kick_plan, sensitivities, placed, densities), frequency,
        NOISE_FREQUENCY, *NOISE_BAND)
    top = noise.dominant({name: share.total for name, share in devices.items()})
    log("rj_ps is an estimate from simulated impulse sensitivities (charge kicks in "
        "transient) and device noise (.noise at the bias points along the edge), not a "
        "measurement; ngspice has no periodic noise analysis and its devices are silent in "
        "transient")
    log("no loop filtering is applied, because the loop's bang-bang tracking is far slower "
        "than 10 kHz at sub-ps amplitudes")
    log(f"dominant device {top} ({noise.rms_ps(devices[top].total):.3f} ps, white "
        f"{noise.rms_ps(devices[top].white):.3f}, flicker "
        f"{noise.rms_ps(devices[top].flicker):.3f})")
    print(f"noise_coarse_code = {code[0]}")
    print(f"noise_fine_code = {code[1]}")
    print(f"rj_ps = {noise.rms_ps(total.total):.3f}")
    print(f"rj_white_ps = {noise.rms_ps(total.white):.3f}")
    print(f"rj_flicker_ps = {noise.rms_ps(total.flicker):.3f}")
    for block, share in blocks_share.items():
        log(f"{block}: white {noise.rms_ps(share.white):.3f} ps, flicker "
            f"{noise.rms_ps(share.flicker):.3f} ps")
        print(f"rj_{block}_ps = {noise.rms_ps(share.total):.3f}")
    print(f"noise_floor_ps = {floor * 1e12:.4f}")
    print(f"noise_carry_ps = {carry * 1e12:.4f}")
    print(f"noise_cpu_s = {cpu:.1f}")
    write_noise(work / "noise.json", corner, code, frequency, blocks_share, total, devices,
                sensitivities, kick_plan)
    return cpu


def write_noise(path, corner, code, frequency, blocks_share, total, devices, sensitivities,
                kick_plan):
    """Phase noise by source at 800 MHz against offset, for make phase-noise."""
    offsets = np.logspace(np.log10(NOISE_BAND[0]), np.log10(NOISE_BAND[1]), 45)

    def curve(share):
        density = share.white_density + noise.density_at(frequency, share.flicker_density,
                                                          offsets)
        return [round(float(value), 2) if np.isfinite(value) else None
                for value in noise.phase_noise_dbc(density, NOISE_FREQUENCY)]
    record = {
        "about": "Phase noise at clk_smp, an estimate from simulated impulse sensitivities "
                 "and device noise, not a measurement",
        "corner": corner, "code": list(code), "carrier_hz": NOISE_FREQUENCY,
        "offset_hz": [float(value) for value in offsets],
        "total_dbc_hz": curve(total),
        "blocks_dbc_hz": {block: curve(share) for block, share in blocks_share.items()},
        "rj_ps": noise.rms_ps(total.total),
        "blocks_ps": {block: noise.rms_ps(share.total) for block, share in blocks_share.items()},
        "devices_ps": {name: {"white": noise.rms_ps(share.white),
                              "flicker": noise.rms_ps(share.flicker)}
                       for name, share in devices.items()},
        "sensitivity_s_per_c": {node: {"instants_ps": [round((t - kick_plan.edge) * 1e12, 2)
                                                       for t in kick_plan.instants[node]],
                                       "values": [float(v) for v in values]}
                                for node, values in sensitivities.items()},
    }
    path.write_text(json.dumps(record, indent=1) + "\n")


def noise_only(args):
    """The noise budget alone at a given code, outside signoff, for development."""
    corner, vdd, work = bench.setting(args.corner, args.dir,
                                      lambda corner: ROOT / "build" / "loop" / f"{corner}-noise")
    try:
        coarse, fine = (int(value) for value in args.code.split(","))
        noise_run(corner, vdd, work, (coarse, fine), args.kick_scale, not args.untrimmed)
    except (ValueError, measure.MeasureError) as problem:
        log(f"noise budget failed: {problem}")
        return 1
    return 0


# Loop bench: the fit, the model's lock code, then the cold start and the relock
# run on transistors side by side, and the model's replay of the relock

def codes_at(folder, vdd, instants, relock_run):
    """Controller clock, (coarse, fine) codes and states sampled at the given instants."""
    names = CODES + (STATES if relock_run else [])
    time, values = measure.read_wrdata(folder / "codes.txt", vectors=names)
    half = vdd / 2
    cg = [relock.sample(time, values[4 + i], instants) for i in range(5)]
    ft = [relock.sample(time, values[9 + i], instants) for i in range(15)]
    codes = [relock.decode(([bit[k] for bit in cg], [bit[k] for bit in ft]), half)
             for k in range(len(instants))]
    states = []
    if relock_run:
        bits = [relock.sample(time, values[len(CODES) + 1 + i], instants) for i in range(3)]
        states = [sum(int(bits[i][k] > half) << (2 - i) for i in range(3))
                  for k in range(len(instants))]
    return time, values, codes, states


def lock_code(folder, vdd, frequency):
    """The code at the rise of lock in a cold-start run with codes written."""
    figures = lock_figures(folder, vdd, frequency, hold=True)
    if not figures["held"]:
        raise measure.MeasureError(f"{folder.name}: no lock held, so no lock code")
    time, values = measure.read_wrdata(folder / "codes.txt", vectors=CODES)
    control = measure.edge_times(time, values[0], vdd / 2, "rise")
    instant = relock.mid_cycle(control, figures["locked_at"], 1 / frequency)
    _, _, codes, _ = codes_at(folder, vdd, [instant], False)
    return codes[0], figures


def relock_figures(folder, vdd, frequency):
    """Relock count, start and final codes, path and phase trace of a relock run."""
    period = 1 / frequency
    half = vdd / 2
    time, (clk, clkb, smp, lock, supply, current) = measure.read_wrdata(
        folder / "loop.txt", vectors=len(WAVES))
    code_time, values, _, _ = codes_at(folder, vdd, [RELEASE], True)
    released = relock.release_edge(code_time, values[0], values[len(CODES)], half, RELEASE)
    clock_rises = measure.edge_times(time, clk, half, "rise")
    cycles, locked_at = relock.relock(time, lock, clock_rises, half, released)

    # Sample the codes and states once a controller cycle, mid-cycle
    control = measure.edge_times(code_time, values[0], half, "rise")
    instants = control[(control >= released) & (control <= locked_at)] + 4 * period
    instants = instants[instants <= code_time[-1]]
    _, _, codes, states = codes_at(folder, vdd, [released - period] + list(instants), True)
    start, codes, states = codes[0], codes[1:], states[1:]
    _, _, final, _ = codes_at(folder, vdd, [relock.mid_cycle(control, locked_at, period)], True)
    searches, steps, text = relock.path(states, codes)
    sampler_rises = measure.edge_times(time, smp, half, "rise")
    trace = relock.phase_trace(clock_rises, sampler_rises, period, released)
    return {"cycles": cycles, "start": start, "final": final[0], "searches": searches,
            "steps": steps, "path": text, "trace": trace, "released": released,
            "locked_at": locked_at}


def write_trace(path, trace):
    cycles, error = trace
    with open(path, "w") as handle:
        handle.write("cycle,phase_ps\n")
        for cycle, value in zip(cycles, error):
            handle.write(f"{cycle},{value * 1e12:.3f}\n")


def loop_run(args):
    """The loop bench: fit, model lock code, cold start and relock on transistors, replay."""
    corner, vdd, work = bench.setting(args.corner, args.dir,
                                      lambda corner: ROOT / "build" / "loop" / f"{corner}-loop")
    began = monotonic()
    frequency = args.frequency
    period = 1 / frequency
    half = vdd / 2

    # Fit the stand-ins, then find the model's lock code at this frequency
    cold_vvp = compile_controller(work)
    if cold_vvp is None:
        return 1
    try:
        params_paths, _, fit_cpu = fit_blocks(corner, vdd, work, "loop", [frequency])
        model = argparse.Namespace(
            corner=corner, frequency=frequency, model=True, transistor=[],
            params=params_paths[frequency],
            power_up=False, edge=args.edge, start=args.start, step=REPLAY_STEP,
            max_cycles=args.max_cycles, codes=True, hold_lock=True)
        (work / "model").mkdir(exist_ok=True)
        done, seconds = run_side_by_side(work, [("model", deck(model, vdd, cold_vvp,
                                                                 work / "model"))])
        fit_cpu += seconds
        model_lock, model_figures = lock_code(done["model"][0], vdd, frequency)
    except measure.MeasureError as problem:
        log(f"fit or model run failed: {problem}")
        return 1
    start = relock.start_code(*model_lock, RELOCK_OFFSET)
    log(f"model lock code {model_lock} after {model_figures['cycles']} cycles (model); "
        f"relock starts in override at {start}, {RELOCK_OFFSET} fine LSB away")

    # Run the cold start and the relock on transistors side by side
    (work / "relock_build").mkdir(exist_ok=True)
    relock_vvp = compile_controller(work / "relock_build", start)
    if relock_vvp is None:
        return 1
    cold = argparse.Namespace(
        corner=corner, frequency=frequency, model=False, transistor=[], params=None,
        power_up=True, edge=args.edge, start=args.start,
        step=args.step or transistor_step(frequency),
        max_cycles=args.max_cycles, codes=False, hold_lock=False)
    again = argparse.Namespace(**{**vars(cold), "codes": True, "relock": start,
                                  "max_cycles": RELOCK_CYCLES})
    for name in ("cold", "relock"):
        (work / name).mkdir(exist_ok=True)
    log(f"cold start and relock on transistors side by side, {corner}, "
        f"{frequency / 1e6:g} MHz")
    try:
        done, _ = run_side_by_side(work, [("cold", deck(cold, vdd, cold_vvp, work / "cold")),
                                          ("relock", deck(again, vdd, relock_vvp,
                                                          work / "relock"))])
    except measure.MeasureError as problem:
        log(f"transistor run failed: {problem}")
        return 1
    cpu = {name: done[name][2] for name in done}

    # Measure the cold start
    try:
        figures = lock_figures(done["cold"][0], vdd, frequency, hold=False)
        window = (figures["sampler_rises"][-1] - LOCKED_CYCLES * period,
                  figures["sampler_rises"][-1])
        power = measure.average_power(figures["time"], figures["supply"], figures["current"],
                                      *window)
        high, low = measure.shortest_pulses(figures["time"], figures["smp"], half,
                                            figures["locked_at"], figures["time"][-1])
    except measure.MeasureError as problem:
        log(f"measurement failed: {problem}")
        return 1
    log(f"cold start: clk_smp in lock, shortest high {high * 1e12:.0f} ps, "
        f"shortest low {low * 1e12:.0f} ps")
    log(f"lock_cycles, phase_error_ps and power_mw are from the cold start on transistors, "
        f"{corner}")
    print(f"lock_cycles = {figures['cycles']}")
    print(f"phase_error_ps = {figures['error'] * 1e12:.2f}")
    print(f"phase_error_peak_ps = {figures['peak'] * 1e12:.2f}")
    print(f"fall_error_ps = {figures['fall_error'] * 1e12:.2f}")
    print(f"half_period_error_ps = {figures['half_period'] * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {cpu['cold']:.1f}")
    print(f"relock_cpu_s = {cpu['relock']:.1f}")

    # A relock run that can't be measured leaves its figures out, so its rows fail
    # as not measured while the cold start's figures stand.
    try:
        fit_cpu += relock_replay(work, vdd, frequency, model, model_lock, start,
                                 done["relock"][0])
    except measure.MeasureError as problem:
        log(f"relock figures not measured: {problem}")
    print(f"model_cpu_s = {fit_cpu:.1f}")
    log(f"wall time {monotonic() - began:.0f} s")
    return 0


def relock_replay(work, vdd, frequency, model, model_lock, start, folder):
    """Measure the transistor relock, replay its distance on the model, print the figures.

    Returns the model replay's CPU seconds; raises MeasureError when either
    run can't be measured.
    """
    moved = relock_figures(folder, vdd, frequency)
    distance = relock.position(*moved["final"]) - relock.position(*moved["start"])
    log(f"relock on transistors: from {moved['start']} to {moved['final']}, {distance:+d} LSB, "
        f"{moved['cycles']} reference cycles, path {moved['path']}")
    if moved["start"] != start:
        raise measure.MeasureError(f"the relock run held {moved['start']} at the release, "
                                   f"not the preset {start}")

    # Replay exactly that distance on the model
    replay = relock.code_at(relock.position(*model_lock) - distance, model_lock[0])
    log(f"model replay starts at {replay}, {-distance:+d} LSB from the model's lock code")
    (work / "replay_build").mkdir(exist_ok=True)
    replay_vvp = compile_controller(work / "replay_build", replay)
    if replay_vvp is None:
        raise measure.MeasureError("the replay's controller does not compile")
    model_again = argparse.Namespace(**{**vars(model), "hold_lock": False, "relock": replay})
    (work / "replay").mkdir(exist_ok=True)
    done, seconds = run_side_by_side(
        work, [("replay", deck(model_again, vdd, replay_vvp, work / "replay"))])
    replayed = relock_figures(done["replay"][0], vdd, frequency)
    error_pct = relock.error_pct(replayed["cycles"], moved["cycles"])
    model_distance = relock.position(*replayed["final"]) - relock.position(*replayed["start"])
    log(f"relock on the model: from {replayed['start']} to {replayed['final']}, "
        f"{model_distance:+d} LSB, {replayed['cycles']} reference cycles, "
        f"path {replayed['path']}")
    write_trace(work / "relock_transistors.csv", moved["trace"])
    write_trace(work / "relock_model.csv", replayed["trace"])

    log("relock_cycles is from transistors, relock_cycles_model from the fitted model")
    print(f"relock_cycles = {moved['cycles']}")
    print(f"relock_cycles_model = {replayed['cycles']}")
    print(f"relock_error_pct = {error_pct:.2f}")
    print(f"relock_distance_lsb = {abs(distance)}")
    print(f"relock_searches = {moved['searches'] + replayed['searches']}")
    print(f"relock_steps = {moved['steps']}")
    print(f"relock_steps_model = {replayed['steps']}")
    print(f"relock_step_difference = {abs(moved['steps'] - replayed['steps'])}")
    return seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true", help="use the behavioural stand-ins")
    parser.add_argument("--fit-only", action="store_true",
                        help="measure the blocks, fit the stand-ins and run the fitted loop at "
                        "500 and 800 MHz, with no transistor loop (the model bench)")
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
                        help="largest time step (default 5 ps on transistors, "
                        "1 ps with --model)")
    parser.add_argument("--edge", type=float, default=60e-12, help="20-80%% input edge")
    parser.add_argument("--start", type=float, default=0.2e-9, help="first input edge")
    parser.add_argument("--dir", help="work folder outside signoff")
    parser.add_argument("--power-up", action="store_true",
                        help="start from every node at 0 V and ramp the supply, with no operating point")
    parser.add_argument("--cold-only", action="store_true",
                        help="run the transistor cold start alone, with no fit and no relock")
    parser.add_argument("--noise-only", action="store_true",
                        help="run the noise budget alone at --code, with no fit")
    parser.add_argument("--code", default="1,8", help="coarse,fine code for --noise-only")
    parser.add_argument("--kick-scale", type=float, default=1.0,
                        help="scale of every kick's charge, for --noise-only")
    parser.add_argument("--untrimmed", action="store_true",
                        help="with --noise-only, place the whole coarse line and multiplexer "
                        "and kick every net of the multiplexer")
    parser.add_argument("--codes", action="store_true",
                        help="also write the controller signals to codes.txt")
    args = parser.parse_args()
    if args.transistor and not args.model:
        parser.error("--transistor swaps blocks into the stand-in loop, so it needs --model")
    if args.fit_only and (args.model or args.power_up or args.transistor):
        parser.error("--fit-only runs its own fitted stand-ins, from the operating point")
    if args.noise_only:
        return noise_only(args)
    if args.fit_only:
        return fit_run(args)
    if args.model or args.cold_only:
        return single_run(args)
    return loop_run(args)


if __name__ == "__main__":
    sys.exit(main())
