"""Tests of the phase testbench's edge and decision measurement."""

import pathlib
import re

import pytest
from spice_case import run_case

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "phase_edges.sp"
BENCH = ROOT / "benches" / "phase.sp"

PS = 1e-12
NS = 1e-9
PERIOD = 1.25 * NS
START = 0.2 * NS
SUPPLY = 1.8
RAMP = 50 * PS

# clk rises DELAY after every input edge. An asserted decision rises SETTLE
# after the later of clkb and clk_smp and falls SETTLE before the next one.
DELAY = 300 * PS
SETTLE = 150 * PS

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def clock(rise):
    """A 50% clock whose first rise crosses half the supply at rise."""
    return (f"pulse(0 {SUPPLY:g} {rise - RAMP / 2:.6e} {RAMP:.6e} {RAMP:.6e} "
            f"{PERIOD / 2 - RAMP:.6e} {PERIOD:.6e})")


def decision(later):
    return (f"pulse(0 {SUPPLY:g} {later + SETTLE - RAMP / 2:.6e} {RAMP:.6e} {RAMP:.6e} "
            f"{PERIOD - 2 * SETTLE - RAMP:.6e} {PERIOD:.6e})")


def simulate(folder, rx, error, early, late, edit=None):
    """Run the script on clkb rx and clk_smp error after clk plus half a period."""
    clk = START + DELAY
    later = clk + PERIOD / 2 + max(rx, error)
    fields = {
        "clk": clock(clk),
        "clkb": clock(clk + PERIOD / 2 + rx),
        "clk_smp": clock(clk + PERIOD / 2 + error),
        "early": decision(later) if early else "0",
        "late": decision(later) if late else "0",
    }
    stdout, log = run_case(folder, DECK, fields, edit, edit_must_change=True)
    figures = {name: float(value) for name, value in FIGURE.findall(stdout)}
    return figures, log


# Known edges and decisions

@pytest.mark.parametrize("rx, error, early, late, expected", [
    (3, 7, False, True, -1),
    (7, 3, True, False, 1),
    (-5, 2, False, True, -1),
    (4, -6, True, False, 1),
], ids=["clk_smp later, late", "clkb later, early", "clkb early, late", "clk_smp early, early"])
def test_known_edges(tmp_path, rx, error, early, late, expected):
    figures, log = simulate(tmp_path, rx * PS, error * PS, early, late)
    assert figures["valid"] == 1, log
    assert figures["error_ps"] == pytest.approx(error, abs=0.05)
    assert figures["rx_ps"] == pytest.approx(rx, abs=0.05)
    assert figures["pd_ps"] == pytest.approx(error - rx, abs=0.05)
    assert figures["decision"] == expected
    assert "decision changed" not in log


# Missing or garbled inputs

@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"(?m)^Vsmp clk_smp 0 .*$", "Vsmp clk_smp 0 0", text),
    lambda text: re.sub(r"(?m)^Vsmp clk_smp 0 .*$", f"Vsmp clk_smp 0 {clock(START + DELAY + 7 * PS)}", text),
    lambda text: re.sub(r"(?m)^Vearly early 0 .*$", f"Vearly early 0 {SUPPLY:g}", text),
    lambda text: text.replace("Vlate late 0", "Vlate late_gone 0"),
    lambda text: text.replace("period + 0.8e-9", "period + 0.3e-9"),
], ids=["clk_smp stuck low", "clk_smp inverted", "early stuck high", "no late",
        "run ends before the read"])
def test_bad_input_gives_no_figure(tmp_path, edit):
    figures, log = simulate(tmp_path, 3 * PS, 7 * PS, False, True, edit=edit)
    assert figures["valid"] == 0, log
    assert "error_ps" not in figures
    assert "decision" not in figures
    assert "missing or invalid" in log


def test_testbench_uses_the_script():
    text = BENCH.read_text()
    assert "source $ROOT/benches/phase_edges.ctl" in text
    assert "meas tran t_smp" not in text
