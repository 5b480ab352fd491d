"""Shared parts of the command benches: corner, work folder, deck text and ngspice."""

import os
import pathlib
import re
import subprocess

from cosal import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": (1.8, 25), "ss": (1.71, 125), "ff": (1.89, -40)}
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# ngspice reports a missing controller or a broken bridge only as a warning.
FAILURE = re.compile(r"^\s*error|unable to open|mismatched xspice|interrupted due to error"
                     r"|timestep too small", re.I)


def bus(name, count, reverse=False):
    order = range(count - 1, -1, -1) if reverse else range(count)
    return " ".join(f"{name}{i}" for i in order)


def wrap(text, width=78):
    """Fold a long SPICE line onto continuation lines."""
    lines, line = [], ""
    for token in text.split():
        if line and len(line) + 1 + len(token) > width:
            lines.append(line)
            line = "+ " + token
        else:
            line = f"{line} {token}" if line else token
    lines.append(line)
    return "\n".join(lines)


def setting(corner_arg, work_arg, default_work):
    """Corner name, supply and work folder, from signoff or the command line."""
    if os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        corner = corner_arg or "tt"
        vdd = CORNERS[corner][0]
        work = pathlib.Path(work_arg) if work_arg else default_work(corner)
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    return corner, vdd, work


def models(corner, vdd):
    """Deck lines that bring in the kit's models and the cells."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        lines = [f".include {header}"]
    else:
        lines = [f".lib {KIT_LIB} {corner}", f".param vdd={vdd}",
                 f".temp {CORNERS[corner][1]}"]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        lines.append(f".include {netlist}")
    return lines, bool(netlist)


def cells(names):
    """Include lines for the project's schematics, when signoff gives none."""
    return [f".include {ROOT / 'spice' / f'cosal_{name}.sp'}" for name in names]


def analysis_seconds(text):
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise measure.MeasureError("ngspice printed no analysis time")
    return float(found[-1])


def start_ngspice(work, name, text):
    """Write a deck and start ngspice on it in its own folder, single-threaded."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.cir").write_text(text)
    handle = open(folder / "ngspice.log", "w")
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", f"{name}.cir"], cwd=folder,
                               stdout=handle, stderr=subprocess.STDOUT)
    return folder, process, handle


def finish_ngspice(folder, process, handle):
    """Wait for a run, and return its log and CPU seconds; raise if it failed."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    handle.close()
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if FAILURE.search(line)]
    if process.returncode or errors:
        shown = "\n".join(errors[:10])
        raise measure.MeasureError(
            f"ngspice failed in {folder} (exit {process.returncode})\n{shown}")
    return text, cpu
