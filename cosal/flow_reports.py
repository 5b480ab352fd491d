"""Flow report parsing: routing violations, slack and power."""

import re


class ReportError(Exception):
    pass


DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_SOURCES = re.compile(r"\tsrcs:( \S+)*")
DRC_BOX = re.compile(r"\tbbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")
POWER_TOTAL = re.compile(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%")


def drc_violations(text):
    """Violations in the detailed router's DRC report, which is empty when clean.

    Each violation is a type line, a sources line and a box line, in that
    order. Any other line, or a violation left incomplete, raises."""
    count, expect = 0, "type"
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip("\n")
        if expect == "type" and DRC_TYPE.fullmatch(line):
            expect = "sources"
        elif expect == "sources" and DRC_SOURCES.fullmatch(line):
            expect = "box"
        elif expect == "box" and DRC_BOX.fullmatch(line):
            count += 1
            expect = "type"
        else:
            raise ReportError(f"DRC report line {number} unparsed: {line!r}")
    if expect != "type":
        raise ReportError("DRC report ends inside a violation")
    return count


def route_log_violations(text):
    """Violations after the router's last iteration, from its log."""
    if ROUTE_DONE not in text:
        raise ReportError("the detailed router did not complete")
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    return int(counts[-1])


def antenna_violations(text):
    """Nets breaking the antenna rule in the last check of the routing log."""
    counts = ANTENNA_NETS.findall(text)
    if not counts:
        raise ReportError("the routing log has no antenna check")
    return int(counts[-1])


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.fullmatch(line.strip())
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise ReportError(f"worst slack line unparsed: {line!r}")
        side = "setup" if match.group(1) == "max" else "hold"
        if side in slacks:
            raise ReportError(f"{side} slack reported twice")
        slacks[side] = float(match.group(2))
    for side in ("setup", "hold"):
        if side not in slacks:
            raise ReportError(f"no worst {side} slack in the report")
    return slacks


def total_power_mw(text):
    """Total power in mW from the Total row of report_power, given in watts."""
    rows = POWER_TOTAL.findall(text)
    if len(rows) != 1:
        raise ReportError(f"{len(rows)} Total rows in the power report, 1 expected")
    values = rows[0]
    if not all(NUMBER.fullmatch(value) for value in values):
        raise ReportError(f"power Total row unparsed: {values}")
    internal, switching, leakage, total = (float(value) for value in values)
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"power Total row does not add up: {values}")
    return total * 1e3


def worst(figures):
    """The name and value of the least figure, the worst of a slack."""
    if not figures:
        raise ReportError("no figures to take the worst of")
    name = min(figures, key=figures.get)
    return name, figures[name]


def tool_errors(text):
    """Lines in which OpenSTA reports an error."""
    return [line for line in text.splitlines() if line.startswith("Error")]
