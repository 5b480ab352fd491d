"""Tests of the supply testbench's jitter measurement."""

import math
import pathlib
import re

import pytest
from spice_case import run_case

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "supply_jitter.sp"
BENCH = ROOT / "benches" / "supply.sp"

PS = 1e-12
NS = 1e-9
PERIOD = 2 * NS
SETTLE = 4 * NS
SPAN = 20 * NS
EDGES = 10
SUPPLY = 1.8

# The inputs cross at 0.25 ns + k * PERIOD, as in the testbench, so edges 0 and
# 1 lie before SETTLE and edge 12 after the window.
CROSSING = 0.25 * NS
FIRST = 2
DELAY = 1300 * PS
RECEIVER = 200 * PS
DECOY = 1500 * PS
RAMP = 50 * PS

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def differential(stop, swap=False):
    """in_p and in_n with 100 ps edges, 0.7 to 1.1 V, like the testbench's pulses."""
    positive, negative = [(0.0, 0.7)], [(0.0, 1.1)]
    rise = CROSSING - 50 * PS
    while rise < stop:
        fall = rise + PERIOD / 2
        positive += [(rise, 0.7), (rise + 100 * PS, 1.1), (fall, 1.1), (fall + 100 * PS, 0.7)]
        negative += [(rise, 1.1), (rise + 100 * PS, 0.7), (fall, 0.7), (fall + 100 * PS, 1.1)]
        rise += PERIOD
    return (negative, positive) if swap else (positive, negative)


def clock(delays, missing=()):
    """A clock whose rise crosses half the supply delays[k] after input edge k."""
    points = [(0.0, 0.0)]
    for k, delay in enumerate(delays):
        if k in missing:
            continue
        rise = CROSSING + k * PERIOD + delay - RAMP / 2
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + RAMP, SUPPLY), (fall, SUPPLY), (fall + RAMP, 0.0)]
    return points


def pwl(points):
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:])), "PWL times must rise"
    return "\n+ ".join(f"{time:.6e} {value:g}" for time, value in points)


def with_decoys(window):
    """Delays of every edge, with the window's between decoys that must be left out."""
    assert len(window) == EDGES
    return [DECOY] * FIRST + list(window) + [DECOY]


def receivers():
    return [RECEIVER + 0.7 * PS * (k % 3 == 0) for k in range(FIRST + EDGES + 1)]


def simulate(folder, window, millivolts=20, span=SPAN, swap=False, missing=(), edit=None):
    """Run the measurement script on ideal edges and return its figures and log."""
    stop = SETTLE + span + PERIOD
    positive, negative = differential(stop, swap)
    fields = {
        "period": f"{PERIOD:g}", "settle": f"{SETTLE:g}", "span": f"{span:g}",
        "millivolts": str(millivolts), "stop": f"{stop:g}",
        "in_p": pwl(positive), "in_n": pwl(negative),
        "clk": pwl(clock(receivers())), "clk_smp": pwl(clock(with_decoys(window), missing)),
    }
    stdout, log = run_case(folder, DECK, fields, edit)
    figures = {name: float(value) for name, value in FIGURE.findall(stdout)
               if name.endswith("_ps")}
    return figures, log


def clean(log):
    return "failed" not in log and "Error" not in log and "no figure" not in log


# Known spreads

def test_constant_delay_spreads_nothing(tmp_path):
    figures, log = simulate(tmp_path, [DELAY] * EDGES, millivolts=0)
    assert clean(log), log
    assert figures["jitter_flat_pp_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["delay_flat_mean_ps"] == pytest.approx(1300.0, abs=0.05)
    assert figures["receiver_flat_pp_ps"] == pytest.approx(0.7, abs=0.05)
    assert "jitter_pp_ps" not in figures


def test_alternating_delay_spreads_its_step(tmp_path):
    window = [DELAY + 3 * PS * (m % 2) for m in range(EDGES)]
    figures, log = simulate(tmp_path, window)
    assert clean(log), log
    assert figures["jitter_pp_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["delay_mean_ps"] == pytest.approx(1301.5, abs=0.05)
    assert figures["receiver_pp_ps"] == pytest.approx(0.7, abs=0.05)
    assert "jitter_flat_pp_ps" not in figures


@pytest.mark.parametrize("position, step", [(0, 10), (EDGES - 1, 10), (0, -10), (EDGES - 1, -10)],
                         ids=["longest first", "longest last", "shortest first", "shortest last"])
def test_outlier_first_or_last(tmp_path, position, step):
    window = [DELAY] * EDGES
    window[position] += step * PS
    figures, log = simulate(tmp_path, window)
    assert clean(log), log
    assert figures["jitter_pp_ps"] == pytest.approx(10.0, abs=0.05)
    assert figures["delay_mean_ps"] == pytest.approx(1300.0 + step / EDGES, abs=0.05)


def test_spread_doubles_with_modulation(tmp_path):
    shape = [math.sin(2 * math.pi * 0.3 * m) for m in range(EDGES)]
    expected = (max(shape) - min(shape)) * 2.5
    spreads = []
    for depth in (2.5, 5.0):
        folder = tmp_path / f"depth_{depth:g}"
        folder.mkdir()
        figures, log = simulate(folder, [DELAY + depth * PS * value for value in shape])
        assert clean(log), log
        spreads.append(figures["jitter_pp_ps"])
    assert spreads[0] == pytest.approx(expected, abs=0.05)
    assert spreads[1] == pytest.approx(2 * expected, abs=0.05)


# Wrong edges

def test_swapped_input_times_the_falling_crossing(tmp_path):
    window = [DELAY + 3 * PS * (m % 2) for m in range(EDGES)]
    figures, log = simulate(tmp_path, window, swap=True)
    assert clean(log), log
    assert figures["delay_mean_ps"] == pytest.approx(301.5, abs=0.05)
    assert figures["receiver_pp_ps"] == pytest.approx(0.7, abs=0.05)
    assert figures["jitter_pp_ps"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("missing", [{FIRST + 4}, {FIRST + EDGES - 1, FIRST + EDGES}],
                         ids=["middle", "last, with no later rise"])
def test_missing_output_edge_voids_the_figure(tmp_path, missing):
    window = [DELAY + 3 * PS * (m % 2) for m in range(EDGES)]
    figures, log = simulate(tmp_path, window, missing=missing)
    assert not figures, figures
    assert "1 of 10 input edges" in log


# Missing or garbled inputs

@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Vsmp clk_smp", "Vsmp clk_late"),
    lambda text: text.replace("Vinn in_n", "Vinn in_late"),
    lambda text: re.sub(r"(?s)Vinp in_p 0 pwl\(.*?\)", "Vinp in_p 0 0.6", text),
], ids=["no clk_smp", "no in_n", "in_p stuck low"])
def test_missing_input_voids_the_figure(tmp_path, edit):
    figures, log = simulate(tmp_path, [DELAY] * EDGES, edit=edit)
    assert not figures, figures
    assert "no figure is reported" in log


def test_window_without_edges_voids_the_figure(tmp_path):
    figures, log = simulate(tmp_path, [DELAY] * EDGES, span=0.5 * NS)
    assert not figures, figures
    assert "no input edge" in log


def test_testbench_uses_the_script():
    text = BENCH.read_text()
    assert "source $ROOT/benches/supply_jitter.ctl" in text
    assert "meas tran delay" not in text
