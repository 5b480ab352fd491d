"""Steps bench measurements"""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from cosal.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("steps", ROOT / "benches" / "steps.py")
steps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(steps)

PS = 1e-12
NS = 1e-9
VDD = 1.8
PERIOD = 1.25 * NS


def clock(times, stop, high=600 * PS, edge=20 * PS, period=PERIOD, start=0.0):
    """Piecewise-linear clock that rises through mid-supply at each of times."""
    points = [(start, 0.0)]
    for rise in times:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (rise + high - edge / 2, VDD), (rise + high + edge / 2, 0.0)]
    points.append((stop, 0.0))
    return points


def trace(points, time):
    when, level = zip(*sorted(points))
    return np.interp(time, when, level)


def step_trace(rises, falls, time, edge=20 * PS):
    """A level that rises through mid-supply at each rise and falls at each fall."""
    events = sorted([(when, VDD) for when in rises] + [(when, 0.0) for when in falls])
    points = [(time[0], 0.0)]
    level = 0.0
    for when, new in events:
        points += [(when - edge / 2, level), (when + edge / 2, new)]
        level = new
    points.append((time[-1], level))
    return np.interp(time, *zip(*points))


# Capture margin

def rclk_trace(stop=8 * NS):
    time = np.arange(0.0, stop, 1 * PS)
    rises = [0.5 * NS + n * PERIOD for n in range(6)]
    return time, trace(clock(rises, stop), time), rises


def test_margin_known_answer():
    time, rclk, rises = rclk_trace()
    capture = step_trace([rises[2] + 300 * PS], [rises[3] + 200 * PS], time)
    margin, settled = steps.capture_margin(time, rclk, capture, VDD / 2, rises[1])
    assert margin == pytest.approx(300 * PS, abs=0.5 * PS)
    assert settled == pytest.approx(rises[2] + 300 * PS, abs=0.5 * PS)


def test_margin_after_the_fall_is_negative():
    time, rclk, rises = rclk_trace()
    capture = step_trace([rises[2] + 750 * PS], [rises[3] + 200 * PS], time)
    margin, _ = steps.capture_margin(time, rclk, capture, VDD / 2, rises[1])
    assert margin == pytest.approx(-150 * PS, abs=0.5 * PS)


def test_margin_takes_the_rise_that_stays():
    time, rclk, rises = rclk_trace()
    capture = step_trace([rises[2] + 100 * PS, rises[2] + 450 * PS],
                         [rises[2] + 200 * PS, rises[3] + 200 * PS], time)
    margin, settled = steps.capture_margin(time, rclk, capture, VDD / 2, rises[1])
    assert settled == pytest.approx(rises[2] + 450 * PS, abs=0.5 * PS)
    assert margin == pytest.approx(150 * PS, abs=0.5 * PS)


def test_margin_none_without_capture():
    time, rclk, rises = rclk_trace()
    assert steps.capture_margin(time, rclk, np.zeros_like(time), VDD / 2, rises[1]) is None


def test_margin_rejects_garbled_input():
    time, rclk, rises = rclk_trace()
    capture = step_trace([rises[2] + 300 * PS], [], time)
    broken = capture.copy()
    broken[500] = math.nan
    with pytest.raises(MeasureError):
        steps.capture_margin(time, rclk, broken, VDD / 2, rises[1])
    with pytest.raises(MeasureError):
        steps.capture_margin(time, rclk, capture[:-1], VDD / 2, rises[1])
    with pytest.raises(MeasureError):
        steps.capture_margin(time, rclk, capture, VDD / 2, time[-1] + NS)


def test_margin_stops_at_the_next_load():
    time, rclk, rises = rclk_trace()
    capture = step_trace([rises[4] + 300 * PS], [rises[5] + 200 * PS], time)
    assert steps.capture_margin(time, rclk, capture, VDD / 2, rises[1], rises[3]) is None
    margin, settled = steps.capture_margin(time, rclk, capture, VDD / 2, rises[1], rises[5])
    assert settled == pytest.approx(rises[4] + 300 * PS, abs=0.5 * PS)
    assert margin == pytest.approx(300 * PS, abs=0.5 * PS)


def test_margin_rejects_a_stop_before_its_start():
    time, rclk, rises = rclk_trace()
    capture = step_trace([rises[2] + 300 * PS], [], time)
    with pytest.raises(MeasureError):
        steps.capture_margin(time, rclk, capture, VDD / 2, rises[2], rises[1])


def test_margin_fails_when_the_trace_ends_early():
    time, rclk, rises = rclk_trace()
    capture = step_trace([rises[5] + 300 * PS], [], time)
    cut = time < rises[5] + 400 * PS
    with pytest.raises(MeasureError):
        steps.capture_margin(time[cut], rclk[cut], capture[cut], VDD / 2, rises[4])


def test_waited_edges_counts_rclk_rises():
    time, rclk, rises = rclk_trace()
    assert steps.waited_edges(time, rclk, VDD / 2, rises[1] + 10 * PS,
                              rises[3] + 300 * PS) == 2
    assert steps.waited_edges(time, rclk, VDD / 2, rises[1] - 10 * PS,
                              rises[1] + 300 * PS) == 1


# Window search

def test_window_bounds_known_answer_both_orders():
    waits = {0.0: 2, 0.125: 1, 0.25: 1, 0.375: 1, 0.5: 1, 0.625: 2, 0.75: 2, 0.875: 2}
    assert steps.window_bounds(waits) == (0.5, 0.625)
    assert steps.window_bounds(dict(reversed(list(waits.items())))) == (0.5, 0.625)


def test_window_bounds_wraps_and_takes_a_missing_capture():
    assert steps.window_bounds({0.25: 2, 0.5: 2, 0.875: 1, 0.0: 2}) == (0.875, 1.0)
    assert steps.window_bounds({0.1: 2, 0.5: 2, 0.9: 1}) == (0.9, pytest.approx(1.1))
    assert steps.window_bounds({0.25: 1, 0.5: None, 0.75: 2}) == (0.25, 0.5)


def test_window_bounds_fails_without_a_window():
    with pytest.raises(MeasureError):
        steps.window_bounds({0.0: 1, 0.5: 1})
    with pytest.raises(MeasureError):
        steps.window_bounds({0.0: 1})


def test_refine_phases():
    assert steps.refine_phases(0.5, 0.625) == pytest.approx([0.53125, 0.5625, 0.59375])
    assert steps.refine_phases(0.9, 1.1) == pytest.approx([0.95, 0.0, 0.05])
    with pytest.raises(MeasureError):
        steps.refine_phases(0.5, 0.5)


def test_late_captures_both_orders():
    margins = {0.1: 150 * PS, 0.2: 80 * PS, 0.3: None, 0.4: 120 * PS}
    assert steps.late_captures(margins, 100 * PS) == (2, 80 * PS)
    reverse = dict(reversed(list(margins.items())))
    assert steps.late_captures(reverse, 100 * PS) == (2, 80 * PS)
    assert steps.late_captures({0.1: 101 * PS, 0.2: 99 * PS}, 100 * PS) == (1, 99 * PS)
    assert steps.late_captures({0.2: 99 * PS, 0.1: 101 * PS}, 100 * PS) == (1, 99 * PS)
    with pytest.raises(MeasureError):
        steps.late_captures({}, 100 * PS)


# Floor

def floor_traces(shift=0.0, skip=None):
    stop = 10 * NS
    time = np.arange(0.0, stop, 1 * PS)
    rises = [0.5 * NS + n * PERIOD for n in range(7)]
    delays = [500 * PS] * len(rises)
    delays[3] += shift
    sampled = [rise + delay for n, (rise, delay) in enumerate(zip(rises, delays)) if n != skip]
    return time, trace(clock(rises, stop), time), trace(clock(sampled, stop), time)


def test_spread_known_answer():
    time, clk, smp = floor_traces(shift=0.2 * PS)
    spread = steps.edge_spread(time, clk, smp, VDD / 2, PERIOD, 0.3 * NS, 7.0 * NS)
    assert spread == pytest.approx(0.2 * PS, abs=0.01 * PS)
    time, clk, smp = floor_traces(shift=-0.4 * PS)
    spread = steps.edge_spread(time, clk, smp, VDD / 2, PERIOD, 0.3 * NS, 7.0 * NS)
    assert spread == pytest.approx(0.4 * PS, abs=0.01 * PS)


def test_spread_fails_on_a_missing_edge():
    time, clk, smp = floor_traces(skip=3)
    with pytest.raises(MeasureError):
        steps.edge_spread(time, clk, smp, VDD / 2, PERIOD, 0.3 * NS, 7.0 * NS)


# TDC reading

TAP_STEP = 40 * PS
INSERTION = 500 * PS
FIRST_ZERO = 12


def tdc_file(folder, swap=None, drop=False):
    """wrdata text of a TDC run: clk, clk_smp, 31 taps and 32 outputs."""
    stop = steps.START + 6 * PERIOD
    time = np.arange(0.0, stop, 1 * PS)
    rises = [steps.START + n * PERIOD for n in range(6)]
    columns = [trace(clock(rises, stop), time)]
    taps = [trace(clock([rise + number * TAP_STEP for rise in rises], stop), time)
            for number in range(1, 32)]
    sampler = trace(clock([rise + TAP_STEP + INSERTION for rise in rises], stop), time)
    if swap:
        first, second = swap
        taps[first - 1], taps[second - 1] = taps[second - 1], taps[first - 1]
    columns += [sampler] + taps
    columns += [np.full_like(time, VDD if bit < FIRST_ZERO else 0.0) for bit in range(32)]
    names = ["v(clk)", "v(clk_smp)"] + [f"v(tap{i})" for i in range(1, 32)] + \
        [f"v(q{i})" for i in range(32)]
    if drop:
        columns, names = columns[:-1], names[:-1]
    rows = np.column_stack([time] + columns)
    with open(folder / "tdc.txt", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return folder


def test_read_tdc_known_answer(tmp_path):
    k, code, delay, word = steps.read_tdc(tdc_file(tmp_path), VDD, PERIOD, 65)
    assert k == FIRST_ZERO
    # Tap i lies i steps plus the insertion after clk, nearest half a period at tap 3
    assert code == 3
    assert delay == pytest.approx(3 * TAP_STEP + INSERTION, abs=0.5 * PS)
    assert word == "0" * (32 - FIRST_ZERO) + "1" * FIRST_ZERO


def test_read_tdc_fails_on_swapped_taps(tmp_path):
    with pytest.raises(MeasureError):
        steps.read_tdc(tdc_file(tmp_path, swap=(5, 6)), VDD, PERIOD, 65)


def test_read_tdc_fails_on_a_missing_column(tmp_path):
    with pytest.raises(MeasureError):
        steps.read_tdc(tdc_file(tmp_path, drop=True), VDD, PERIOD, 65)


def test_read_tdc_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        steps.read_tdc(tmp_path, VDD, PERIOD, 65)
