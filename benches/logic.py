#!/usr/bin/env python3
"""Controller logic bench and reset test."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

PCLK_MHZ = (25, 100, 200)

# Cases run once at each pclk frequency, named with it
PCLK_CASES = (
    [f"cold_lock_{corner}_{mhz}mhz" for corner in ("tt", "ss", "ff") for mhz in (500, 650, 800)]
    + ["presetn_first_ff_580mhz", "presetn_first_tt_800mhz"]
    + [f"clock_late_{corner}_800mhz" for corner in ("tt", "ss", "ff")]
    + [
        "clock_late_ff_580mhz",
        "written_offset_rst_n_reset_tt_800mhz",
        "override_lock_masked_tt_500mhz",
        "override_on_off_lock_masked_tt_500mhz",
    ]
    + [f"release_{eighths}_eighths_{corner}_500mhz" for corner in ("tt", "ss", "ff") for eighths in (32, 33)]
    + [
        "override_release_tt_800mhz",
        "harmonic_release_ss_800mhz",
        "cal_fail_below_reach_ss_1100mhz",
        "cal_fail_beyond_reach_ff_240mhz",
        "offset_above_reading_ss_800mhz",
        "lost_lock_same_sign_tt_800_to_500mhz",
        "lost_lock_carry_past_0_ss_800_to_1050mhz",
        "lost_lock_carry_past_31_ff_265_to_240mhz",
        "clock_stop_800_to_500mhz",
        "clock_stop_override_written",
    ]
    + [f"{reset}_reset_{parity}_writes_{mode}"
       for reset in ("rst_n", "presetn")
       for parity in ("even", "odd")
       for mode in ("tracking", "override")]
    + [
        "two_writes_clock_stopped",
        "status_clock_absent",
        "reset_mid_sar",
        "tdc_all_ones",
        "lock_by_alternation_and_holds",
        "lock_at_fifth_decision",
        "no_lock_same_sign",
        "register_access",
    ]
)

# A reference below 400 MHz reads as stopped at pclk 200 MHz (32 pclk cycles
# are shorter than one level of the activity bit), so these skip that pass.
SLOW_REFERENCE_CASES = ("cal_fail_beyond_reach_ff_240mhz", "lost_lock_carry_past_31_ff_265_to_240mhz")

# Cases that set their own pclk, run once
OWN_PCLK_CASES = (
    "pclk_25mhz_same_source",
    "pclk_50mhz_same_source",
    "two_writes_10ns_apart",
    "restarts_pclk_4x_faster",
    "restarts_pclk_4x_slower",
)

CASES = tuple(
    [f"{name}_pclk{mhz}mhz" for mhz in PCLK_MHZ for name in PCLK_CASES
     if not (mhz > 100 and name in SLOW_REFERENCE_CASES)]
    + list(OWN_PCLK_CASES)
)

# Controller smoke bench: its number of checks, and the checks known to fail
# with the reason for each. A listed check that passes must leave the list.
SMOKE_CHECKS = 31
SMOKE_MISSES = {}

CASE_LINE = re.compile(r"CASE (\w+) (PASS|FAIL)(: \S.*)?")
FAILURES_LINE = re.compile(r"failures = (\d+)")
UNKNOWN_LINE = re.compile(r"unknown_outputs = (\d+)")
RUNTIME_ERROR = re.compile(r"^(VVP ERROR|ERROR|FATAL)|^\S+:\d+: (error|sorry)", re.M)
SMOKE_LINE = re.compile(r"(PASS|FAIL) (\w+): .*")
SMOKE_TOTAL = re.compile(r"(\d+) passed, (\d+) failed")

LOGIC_SOURCES = ["tb/cosal_logic_tb.sv", "tb/cosal_plant.sv"]
RESET_SOURCES = ["tb/cosal_reset_tb.sv"]


class BenchError(Exception):
    pass


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def parse_cases(text, expected=CASES):
    """Case lines in order of appearance, and the count of failed cases.

    Every expected case must appear exactly once, and the bench's own count
    of failures must agree with the FAIL lines."""
    lines, seen, failed, total = [], set(), 0, None
    for line in text.splitlines():
        if line.startswith("CASE"):
            match = CASE_LINE.fullmatch(line.rstrip())
            if not match:
                raise BenchError(f"garbled case line: {line!r}")
            name, verdict = match.group(1), match.group(2)
            if name not in expected:
                raise BenchError(f"unknown case {name}")
            if name in seen:
                raise BenchError(f"case {name} reported twice")
            seen.add(name)
            failed += verdict == "FAIL"
            lines.append(line.rstrip())
        elif line.startswith("failures"):
            match = FAILURES_LINE.fullmatch(line.rstrip())
            if not match or total is not None:
                raise BenchError(f"garbled or repeated failure count: {line!r}")
            total = int(match.group(1))
    missing = [name for name in expected if name not in seen]
    if missing:
        raise BenchError(f"cases missing: {', '.join(missing)}")
    if total is None:
        raise BenchError("no failure count")
    if total != failed:
        raise BenchError(f"bench counts {total} failures, case lines {failed}")
    return lines, failed


def parse_unknown(text):
    """Output bits unknown after reset, as the reset test prints them."""
    counts = []
    for line in text.splitlines():
        if line.startswith("unknown_outputs"):
            match = UNKNOWN_LINE.fullmatch(line.rstrip())
            if not match:
                raise BenchError(f"garbled unknown count: {line!r}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} unknown counts in the reset test")
    return counts[0]


def smoke_gate(text, checks=SMOKE_CHECKS, misses=None):
    """Judge the smoke bench's log, returning the listed misses that failed.

    Every check must appear once and the count must be the expected one. A
    failed check passes the gate only if it is listed, and a listed check
    that passes fails it, so the list stays true."""
    misses = SMOKE_MISSES if misses is None else misses
    verdicts, totals = {}, []
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith(("PASS", "FAIL")):
            match = SMOKE_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"garbled smoke line: {line!r}")
            name = match.group(2)
            if name in verdicts:
                raise BenchError(f"smoke check {name} reported twice")
            verdicts[name] = match.group(1)
        elif SMOKE_TOTAL.fullmatch(line):
            totals.append(tuple(int(value) for value in SMOKE_TOTAL.fullmatch(line).groups()))
    if not verdicts:
        raise BenchError("no smoke checks ran")
    if len(verdicts) != checks:
        raise BenchError(f"{len(verdicts)} smoke checks ran, {checks} expected")
    failed = [name for name, verdict in verdicts.items() if verdict == "FAIL"]
    if totals != [(len(verdicts) - len(failed), len(failed))]:
        raise BenchError(f"smoke totals {totals} disagree with the check lines")
    unlisted = [name for name in failed if name not in misses]
    if unlisted:
        raise BenchError(f"smoke checks failed: {', '.join(unlisted)}")
    fixed = [name for name in misses if verdicts.get(name) != "FAIL"]
    if fixed:
        raise BenchError(f"listed smoke misses did not fail, remove them: {', '.join(fixed)}")
    return failed


def check_run(result, what):
    """Fail on a simulator error, whatever the exit code says."""
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}:\n{text[-2000:]}")
    error = RUNTIME_ERROR.search(text)
    if error:
        line = text[error.start():].splitlines()[0]
        raise BenchError(f"{what} reported an error: {line}")
    return result.stdout


def simulate(name, sources, work):
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no RTL under rtl/")
    vvp = work / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "tb"),
                       "-o", str(vvp)] + [str(ROOT / source) for source in sources] + rtl
    log(f"compiling {name}")
    check_run(subprocess.run(compile_command, capture_output=True, text=True, cwd=work),
              f"iverilog of {name}")
    log(f"running {name}")
    output = check_run(subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                                      cwd=work), f"vvp of {name}")
    (work / f"{name}.log").write_text(output)
    return output


def run_smoke_gate(path):
    try:
        failed = smoke_gate(pathlib.Path(path).read_text())
    except (BenchError, OSError) as error:
        print(f"ctrl-smoke: failed: {error}", file=sys.stderr)
        return 1
    for name in failed:
        print(f"ctrl-smoke: listed miss {name}: {SMOKE_MISSES[name]}")
    print(f"ctrl-smoke: {SMOKE_CHECKS} checks, {len(failed)} listed misses")
    return 0


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--smoke":
        return run_smoke_gate(sys.argv[2])
    if len(sys.argv) != 1:
        print("usage: logic.py [--smoke LOG]", file=sys.stderr)
        return 2
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        logic = simulate("logic", LOGIC_SOURCES, work)
        lines, failures = parse_cases(logic)
        reset = simulate("reset", RESET_SOURCES, work)
        unknown = parse_unknown(reset)
    except (BenchError, OSError) as error:
        log(f"failed: {error}")
        return 1
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
