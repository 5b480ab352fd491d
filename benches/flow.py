#!/usr/bin/env python3
"""Controller flow bench."""

import argparse
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosal import flow_reports  # noqa: E402

LIBRARIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
TIMING_LIBRARIES = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
POWER_LIBRARY = "tt_025C_1v80"
RESULTS = pathlib.Path("results/sky130hd/cosal_ctrl/base")
STA_MINUTES = 5


class BenchError(Exception):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error


def run_flow(orfs):
    """Run flow/run.sh into the ORFS work folder and return its wall time."""
    start = time.monotonic()
    process = subprocess.Popen([str(ROOT / "flow/run.sh"), str(orfs)], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        line = line.rstrip().removeprefix("flow: ")
        log(f"{time.monotonic() - start:4.0f} s  {line}")
    if process.wait() != 0:
        raise BenchError(f"flow/run.sh exited with {process.returncode}")
    return time.monotonic() - start


def run_sta(name, library, orfs, work, power=False):
    """Run one OpenSTA session with one library and return its output."""
    out = work / name
    out.mkdir(parents=True, exist_ok=True)
    liberty = LIBRARIES / f"sky130_fd_sc_hd__{library}.lib"
    results = orfs / RESULTS
    environment = dict(os.environ, FLOW_LIBERTY=str(liberty), FLOW_NETLIST=str(results / "6_final.v"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(ROOT / "flow/constraint.sdc"),
                       FLOW_OUT=str(out), FLOW_POWER="1" if power else "0")
    for path in (liberty, results / "6_final.v", results / "6_final.spef"):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    log(f"{name}: OpenSTA with {liberty.name} and the OpenRCX parasitics of 6_final.spef")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "benches/flow_sta.tcl")],
                                capture_output=True, text=True, env=environment,
                                timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: OpenSTA timed out after {STA_MINUTES} minutes") from error
    text = result.stdout + result.stderr
    (out / "sta.log").write_text(text)
    errors = flow_reports.tool_errors(text)
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: OpenSTA exited with {result.returncode}: {'; '.join(errors) or text[-500:]}")
    setup_check = read(out / "check_setup.txt")
    if setup_check.strip():
        raise BenchError(f"{name}: check_setup reports unconstrained timing:\n{setup_check}")
    return text


def measure(orfs, work):
    """Routing violations, worst slacks over both libraries and typical power."""
    results, logs = orfs / RESULTS, orfs / "logs/sky130hd/cosal_ctrl/base"
    reports = orfs / "reports/sky130hd/cosal_ctrl/base"
    drc = flow_reports.drc_violations(read(reports / "5_route_drc.rpt"))
    route_log = read(logs / "5_2_route.log")
    logged = flow_reports.route_log_violations(route_log)
    if logged != drc:
        raise BenchError(f"the DRC report lists {drc} violations, the router's log {logged}")
    antenna = flow_reports.antenna_violations(route_log)
    log(f"detailed route: {drc} DRC violations, {antenna} antenna violations")
    if not (results / "6_final.odb").is_file():
        raise BenchError("the flow wrote no 6_final.odb")

    setup, hold = {}, {}
    for corner, library in TIMING_LIBRARIES.items():
        slacks = flow_reports.worst_slacks(run_sta(corner, library, orfs, work))
        setup[library], hold[library] = slacks["setup"], slacks["hold"]
        log(f"{corner} {library}: setup {slacks['setup']:.4f} ns, hold {slacks['hold']:.4f} ns, "
            f"5% derate, paths in {work / corner}")
    setup_library, setup_slack = flow_reports.worst(setup)
    hold_library, hold_slack = flow_reports.worst(hold)
    log(f"worst setup at {setup_library}, worst hold at {hold_library}")

    power_text = run_sta("power", POWER_LIBRARY, orfs, work, power=True)
    for line in power_text.splitlines():
        if line.startswith("activity:"):
            log(line)
    power = flow_reports.total_power_mw(power_text)
    log(f"{POWER_LIBRARY}: total {power:.4f} mW, clk_ctl 100 MHz, pclk 200 MHz")
    return {"route_violations": drc + antenna, "setup_slack_ns": setup_slack,
            "hold_slack_ns": hold_slack, "power_mw": power}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder outside signoff (default build/flow)")
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        work = pathlib.Path(args.work) if args.work else ROOT / "build/flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"
    try:
        seconds = run_flow(orfs)
        log(f"flow run time {seconds:.0f} s")
        figures = measure(orfs, work)
    except (BenchError, flow_reports.ReportError) as error:
        log(f"failed: {error}")
        return 1
    figures["flow_seconds"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
