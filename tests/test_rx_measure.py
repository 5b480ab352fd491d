"""Tests of the receiver testbench's settle time measurement."""

import pathlib
import re

import pytest
from spice_case import run_case

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "rx_start.sp"
BENCH = ROOT / "benches" / "rx.sp"

PS = 1e-12
NS = 1e-9
PERIOD = 1.25 * NS
HOLD = 20 * NS
CYCLES = 16
SPAN = CYCLES * PERIOD
SUPPLY = 1.8
RAMP = 50 * PS

# The inputs cross at HOLD + 0.25 ns + k * PERIOD, as in the testbench.
CROSSING = HOLD + 0.25 * NS
DELAY = 200 * PS
SETTLED = 0.3 * PS

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def differential(stop):
    """in_p and in_n with 100 ps edges, 0.7 to 1.1 V, still until the first rise."""
    positive, negative = [(0.0, 0.7)], [(0.0, 1.1)]
    rise = CROSSING - 50 * PS
    while rise < stop:
        fall = rise + PERIOD / 2
        positive += [(rise, 0.7), (rise + 100 * PS, 1.1), (fall, 1.1), (fall + 100 * PS, 0.7)]
        negative += [(rise, 1.1), (rise + 100 * PS, 0.7), (fall, 0.7), (fall + 100 * PS, 1.1)]
        rise += PERIOD
    return positive, negative


def clock(offsets, missing=()):
    """A clock whose rise crosses half the supply offsets[k] after input edge k."""
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        if k in missing:
            continue
        rise = CROSSING + k * PERIOD + offset - RAMP / 2
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + RAMP, SUPPLY), (fall, SUPPLY), (fall + RAMP, 0.0)]
    return points


def pwl(points):
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:])), "PWL times must rise"
    return "\n+ ".join(f"{time:.6e} {value:g}" for time, value in points)


def errors(early, value=20 * PS):
    """Half-period errors: value in each cycle listed in early, SETTLED elsewhere."""
    return [value if k in early else SETTLED for k in range(CYCLES + 1)]


def simulate(folder, half_period_errors, missing_clk=(), missing_clkb=(), span=SPAN, edit=None):
    """Run the measurement script on ideal edges and return its figures and log."""
    stop = CROSSING + span + 2 * PERIOD
    positive, negative = differential(stop)
    clk = [DELAY] * len(half_period_errors)
    clkb = [DELAY + PERIOD / 2 + error for error in half_period_errors]
    fields = {
        "period": f"{PERIOD:g}", "hold": f"{HOLD:g}", "span": f"{span:g}", "stop": f"{stop:g}",
        "in_p": pwl(positive), "in_n": pwl(negative),
        "clk": pwl(clock(clk, missing_clk)), "clkb": pwl(clock(clkb, missing_clkb)),
    }
    stdout, log = run_case(folder, DECK, fields, edit)
    figures = {name: float(value) for name, value in FIGURE.findall(stdout)
               if name.endswith("_ns")}
    return figures, log


# Known settle times

def test_settled_from_the_start(tmp_path):
    figures, log = simulate(tmp_path, errors(set()))
    assert "no rx_start_ns figure" not in log, log
    assert figures["rx_start_ns"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("value", [20 * PS, -20 * PS, 1.5 * PS, -1.5 * PS],
                         ids=["late", "early", "just late", "just early"])
def test_cycles_off_the_settled_error_count(tmp_path, value):
    figures, log = simulate(tmp_path, errors({0, 1, 2, 3, 4}, value))
    assert figures["rx_start_ns"] == pytest.approx(5 * PERIOD / NS, abs=1e-3), log


def test_error_within_a_picosecond_counts_as_settled(tmp_path):
    figures, log = simulate(tmp_path, errors({0, 1, 2, 3, 4}, SETTLED + 0.8 * PS))
    assert figures["rx_start_ns"] == pytest.approx(0.0, abs=1e-3), log


@pytest.mark.parametrize("off", [{1: 20 * PS, 6: 2 * PS}, {1: 2 * PS, 6: 20 * PS},
                                 {2: -20 * PS, 3: 20 * PS, 6: -2 * PS}],
                         ids=["larger first", "larger last", "both signs"])
def test_the_last_cycle_off_sets_the_time(tmp_path, off):
    half_period_errors = errors(set())
    for cycle, value in off.items():
        half_period_errors[cycle] = value
    figures, log = simulate(tmp_path, half_period_errors)
    assert figures["rx_start_ns"] == pytest.approx(7 * PERIOD / NS, abs=1e-3), log


def test_twice_the_cycles_off_give_twice_the_time(tmp_path):
    times = []
    for count in (3, 6):
        folder = tmp_path / f"off_{count}"
        folder.mkdir()
        figures, log = simulate(folder, errors(set(range(count))))
        times.append(figures["rx_start_ns"])
    assert times[1] == pytest.approx(2 * times[0], abs=1e-3)


# Wrong or missing edges

@pytest.mark.parametrize("which", ["clk", "clkb"])
def test_a_missing_edge_counts_as_off(tmp_path, which):
    missing = {"missing_clk": {5}} if which == "clk" else {"missing_clkb": {5}}
    figures, log = simulate(tmp_path, errors(set()), **missing)
    assert figures["rx_start_ns"] == pytest.approx(6 * PERIOD / NS, abs=1e-3), log


def test_unsettled_end_voids_the_figure(tmp_path):
    figures, log = simulate(tmp_path, errors({CYCLES - 2}))
    assert not figures, figures
    assert "had not settled" in log


def test_clock_without_clkb_voids_the_figure(tmp_path):
    figures, log = simulate(tmp_path, errors(set()), edit=lambda text: text.replace(
        "Vclkb clkb", "Vclkb clkb_late"))
    assert not figures, figures
    assert "no rx_start_ns figure" in log


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Vinn in_n", "Vinn in_late"),
    lambda text: re.sub(r"(?s)Vinp in_p 0 pwl\(.*?\)", "Vinp in_p 0 0.6", text),
], ids=["no in_n", "in_p stuck low"])
def test_missing_input_voids_the_figure(tmp_path, edit):
    figures, log = simulate(tmp_path, errors(set()), edit=edit)
    assert not figures, figures
    assert "no rx_start_ns figure" in log


def test_short_span_voids_the_figure(tmp_path):
    figures, log = simulate(tmp_path, errors(set()), span=6 * PERIOD)
    assert not figures, figures
    assert "fewer than eight input edges" in log


def test_testbench_uses_the_script():
    text = BENCH.read_text()
    assert text.count("source $ROOT/benches/rx_start.ctl") == 2
    assert "set figure = rx_start_ns" in text and "set figure = rx_return_ns" in text
