"""Tests of the waveform measurements."""

import math

import numpy as np
import pytest

from cosal import measure
from cosal.measure import MeasureError

PS = 1e-12
NS = 1e-9


def square(period, high, delay, stop, step=1 * PS, edge=10 * PS, low=0.0, top=1.8):
    """Trapezoidal clock sampled every step, rising at delay + n * period."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - high) / edge, 0.0, 1.0)
    value = low + (top - low) * (rise - fall)
    value[time < delay] = low
    return time, value


def write(path, rows, header=None):
    with open(path, "w") as handle:
        if header:
            handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.8e}" for x in row) + "\n")
    return path


# wrdata reading

def test_read_pairs(tmp_path):
    time = np.linspace(0, 1 * NS, 5)
    rows = np.column_stack((time, time * 2, time, time * 3))
    read_time, values = measure.read_wrdata(write(tmp_path / "pairs.txt", rows), vectors=2)
    assert np.allclose(read_time, time)
    assert np.allclose(values[0], time * 2)
    assert np.allclose(values[1], time * 3)


def test_read_named_single_scale(tmp_path):
    time = np.linspace(0, 1 * NS, 5)
    rows = np.column_stack((time, time * 2, -time))
    path = write(tmp_path / "single.txt", rows, ["time", "v(a)", "v(b)"])
    _, values = measure.read_wrdata(path, vectors=2)
    assert np.allclose(values[1], -time)


def test_read_checks_names_in_header(tmp_path):
    time = np.linspace(0, 1 * NS, 5)
    rows = np.column_stack((time, time * 2, -time))
    path = write(tmp_path / "single.txt", rows, ["time", "V(a)", "v(b)"])
    _, values = measure.read_wrdata(path, vectors=["v(a)", "v(B)"])
    assert np.allclose(values[0], time * 2)
    assert np.allclose(values[1], -time)
    with pytest.raises(MeasureError, match="expected"):
        measure.read_wrdata(path, vectors=["v(b)", "v(a)"])
    with pytest.raises(MeasureError, match="expected"):
        measure.read_wrdata(path, vectors=["v(a)", "v(c)"])
    with pytest.raises(MeasureError, match="3 expected"):
        measure.read_wrdata(path, vectors=["v(a)", "v(b)", "v(c)"])


def test_read_checks_names_of_pairs(tmp_path):
    time = np.linspace(0, 1 * NS, 5)
    rows = np.column_stack((time, time + 1, time, time + 2))
    path = write(tmp_path / "named.txt", rows, ["time", "v(a)", "time", "v(b)"])
    _, values = measure.read_wrdata(path, vectors=["v(a)", "v(b)"])
    assert np.allclose(values[1], time + 2)
    with pytest.raises(MeasureError, match="expected"):
        measure.read_wrdata(path, vectors=["v(b)", "v(a)"])


def test_read_named_pairs(tmp_path):
    time = np.linspace(0, 1 * NS, 5)
    rows = np.column_stack((time, time + 1, time, time + 2))
    path = write(tmp_path / "named.txt", rows, ["time", "v(a)", "time", "v(b)"])
    _, values = measure.read_wrdata(path)
    assert len(values) == 2
    assert np.allclose(values[1], time + 2)


def test_read_empty_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 1 0 2\n1e-12 1 1e-12 nan\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrong_column_count_fails(tmp_path):
    time = np.linspace(0, 1 * NS, 5)
    rows = np.column_stack((time, time, time, time, time))
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "five.txt", rows), vectors=2)


def test_read_ragged_fails(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text("0 1 0 2\n1e-12 1 1e-12\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_garbled_text_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 0 2\n1e-12 abc 1e-12 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_mismatched_time_columns_fail(tmp_path):
    time = np.linspace(0, 1 * NS, 5)
    rows = np.column_stack((time, time, time * 2, time))
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "skew.txt", rows), vectors=2)


# Edges

def test_rising_and_falling_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx([1.5])
    assert measure.crossings(time, value, 0.45, "rise") == pytest.approx([1.25])
    assert measure.crossings(time, value, 0.45, "fall") == pytest.approx([3.75])


def test_edge_times_on_clock():
    time, value = square(1 * NS, 0.5 * NS, 0.2 * NS, 5 * NS)
    rises = measure.edge_times(time, value, 0.9, "rise")
    falls = measure.edge_times(time, value, 0.9, "fall")
    assert rises == pytest.approx(0.205 * NS + np.arange(5) * NS, abs=0.01 * PS)
    assert falls == pytest.approx(0.705 * NS + np.arange(5) * NS, abs=0.01 * PS)


def test_edge_times_without_edges_fail():
    time = np.linspace(0, 1 * NS, 100)
    with pytest.raises(MeasureError):
        measure.edge_times(time, np.full(100, 1.8), 0.9)


def test_edge_times_nan_fails():
    time = np.linspace(0, 1 * NS, 100)
    value = np.where(time > 0.5 * NS, 1.8, 0.0)
    value[50] = np.nan
    with pytest.raises(MeasureError):
        measure.edge_times(time, value, 0.9)


def test_edge_times_length_mismatch_fails():
    with pytest.raises(MeasureError):
        measure.edge_times(np.arange(10.0), np.arange(9.0), 3.0)


def test_count_edges_in_window():
    time, value = square(1 * NS, 0.5 * NS, 0.2 * NS, 10 * NS)
    assert measure.count_edges(time, value, 0.9, "rise", 2 * NS, 6 * NS) == 4
    assert measure.count_edges(time, value, 0.9, "both", 2 * NS, 6 * NS) == 8


def test_count_edges_dead_node_fails():
    time = np.linspace(0, 10 * NS, 1000)
    with pytest.raises(MeasureError):
        measure.count_edges(time, np.zeros(1000), 0.9, "rise", 2 * NS, 6 * NS)


def test_count_edges_window_outside_trace_fails():
    time, value = square(1 * NS, 0.5 * NS, 0.2 * NS, 10 * NS)
    with pytest.raises(MeasureError):
        measure.count_edges(time, value, 0.9, "rise", 2 * NS, 12 * NS)


# Lock

def lock_trace(rise, fall=None, stop=50 * NS):
    time = np.arange(0.0, stop, 10 * PS)
    lock = np.where(time >= rise, 1.8, 0.0)
    if fall is not None:
        lock[time >= fall] = 0.0
    return time, lock


def test_lock_cycles_counts_reference_edges():
    time, lock = lock_trace(15.2 * NS + 5 * PS)
    reference = 0.5 * NS + np.arange(50) * NS
    cycles = measure.lock_cycles(time, lock, 0.9, 10 * NS, reference)
    assert cycles == 5


def test_lock_cycles_after_relock():
    time, lock = lock_trace(12.0 * NS + 5 * PS)
    lock[(time > 20 * NS) & (time < 30.3 * NS)] = 0.0
    reference = 0.5 * NS + np.arange(50) * NS
    assert measure.lock_cycles(time, lock, 0.9, 10 * NS, reference) == 20


def test_lock_lost_and_regained_fails_when_once():
    time, lock = lock_trace(12.0 * NS + 5 * PS)
    lock[(time > 20 * NS) & (time < 30.3 * NS)] = 0.0
    reference = 0.5 * NS + np.arange(50) * NS
    with pytest.raises(MeasureError):
        measure.lock_cycles(time, lock, 0.9, 10 * NS, reference, once=True)


def test_lock_never_rises_fails():
    time = np.arange(0.0, 50 * NS, 10 * PS)
    with pytest.raises(MeasureError):
        measure.lock_cycles(time, np.zeros(time.size), 0.9, 10 * NS, np.arange(50) * NS)


def test_lock_dropping_at_the_end_fails():
    time, lock = lock_trace(15 * NS, fall=40 * NS)
    with pytest.raises(MeasureError):
        measure.lock_cycles(time, lock, 0.9, 10 * NS, np.arange(50) * NS)


def test_lock_high_at_release_fails():
    time, lock = lock_trace(5 * NS)
    with pytest.raises(MeasureError):
        measure.lock_cycles(time, lock, 0.9, 10 * NS, np.arange(50) * NS)


# Phase error

def test_phase_error_mean_and_peak():
    period = 1.25 * NS
    clock = 0.3 * NS + np.arange(100) * period
    error = np.full(100, 7 * PS)
    error[90] = -12 * PS
    sampler = clock + period / 2 + error
    mean, peak = measure.phase_error(clock, sampler, period, 0.0)
    assert mean == pytest.approx((31 * 7 - 12) / 32 * PS, abs=1e-3 * PS)
    assert peak == pytest.approx(12 * PS, abs=1e-3 * PS)


def test_phase_error_peak_either_order():
    period = 1.25 * NS
    clock = np.arange(40) * period
    for first, second in ((-9 * PS, 4 * PS), (4 * PS, -9 * PS)):
        error = np.zeros(40)
        error[-5], error[-3] = first, second
        sampler = clock + period / 2 + error
        _, peak = measure.phase_error(clock, sampler, period, 0.0)
        assert peak == pytest.approx(9 * PS, abs=1e-3 * PS)


def test_phase_error_magnitude_of_late_and_early():
    period = 1.25 * NS
    clock = np.arange(40) * period
    late = measure.phase_error(clock, clock + period / 2 + 5 * PS, period, 0.0)
    early = measure.phase_error(clock, clock + period / 2 - 5 * PS, period, 0.0)
    assert late[0] == pytest.approx(5 * PS, abs=1e-3 * PS)
    assert early[0] == pytest.approx(5 * PS, abs=1e-3 * PS)


def test_phase_error_uses_last_cycles_only():
    period = 1.25 * NS
    clock = np.arange(80) * period
    error = np.where(np.arange(80) < 48, 100 * PS, 2 * PS)
    mean, peak = measure.phase_error(clock, clock + period / 2 + error, period, 0.0)
    assert mean == pytest.approx(2 * PS, abs=1e-3 * PS)
    assert peak == pytest.approx(2 * PS, abs=1e-3 * PS)


def test_phase_error_missing_clock_edge_fails():
    period = 1.25 * NS
    clock = np.arange(40) * period
    sampler = clock + period / 2 - 3 * PS
    with pytest.raises(MeasureError):
        measure.phase_error(np.delete(clock, 30), sampler, period, 0.0)


def test_phase_error_on_wrong_edge_fails():
    period = 1.25 * NS
    clock = np.arange(40) * period
    with pytest.raises(MeasureError):
        measure.phase_error(clock, clock + 5 * PS, period, 0.0)


def test_phase_error_too_few_cycles_fails():
    period = 1.25 * NS
    clock = np.arange(40) * period
    with pytest.raises(MeasureError):
        measure.phase_error(clock, clock + period / 2, period, 30 * NS)


def test_phase_error_empty_fails():
    with pytest.raises(MeasureError):
        measure.phase_error(np.arange(40) * NS, [], 1 * NS, 0.0)


def test_phase_error_nan_fails():
    period = 1.25 * NS
    clock = np.arange(40) * period
    sampler = clock + period / 2
    sampler[-1] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_error(clock, sampler, period, 0.0)


# Power

def test_average_power_sign_and_scale():
    time = np.linspace(0, 10 * NS, 1001)
    voltage = np.full(time.size, 1.8)
    current = np.where(time < 5 * NS, -1e-3, -3e-3)
    assert measure.average_power(time, voltage, current) == pytest.approx(3.6e-3, rel=1e-3)
    assert measure.average_power(time, voltage, current, 6 * NS, 8 * NS) == pytest.approx(5.4e-3)
    assert measure.average_power(time, voltage, -current, 1 * NS, 3 * NS) == pytest.approx(-1.8e-3)


def test_average_power_window_outside_fails():
    time = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(101), np.ones(101), 5 * NS, 11 * NS)


def test_average_power_nan_fails():
    time = np.linspace(0, 10 * NS, 101)
    current = np.full(101, -1e-3)
    current[3] = np.nan
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(101), current)


# Pulse widths

def test_shortest_pulses_high_and_low():
    time, value = square(1 * NS, 0.3 * NS, 0.2 * NS, 6 * NS)
    high, low = measure.shortest_pulses(time, value, 0.9)
    assert high == pytest.approx(0.3 * NS, abs=0.01 * PS)
    assert low == pytest.approx(0.7 * NS, abs=0.01 * PS)


@pytest.mark.parametrize("order", [(0.15, 0.40), (0.40, 0.15)])
def test_shortest_pulses_worst_in_either_order(order):
    # Two high pulses of different widths, in both orders
    time = np.arange(0.0, 4 * NS, 1 * PS)
    value = np.zeros(time.size)
    value[(time >= 0.5 * NS) & (time < (0.5 + order[0]) * NS)] = 1.8
    value[(time >= 2.0 * NS) & (time < (2.0 + order[1]) * NS)] = 1.8
    high, low = measure.shortest_pulses(time, value, 0.9)
    assert high == pytest.approx(0.15 * NS, abs=1.1 * PS)
    assert low == pytest.approx((1.5 - order[0]) * NS, abs=1.1 * PS)


def test_shortest_pulses_find_runt():
    time, value = square(1 * NS, 0.5 * NS, 0.2 * NS, 6 * NS, edge=1 * PS)
    value[(time > 3.0 * NS) & (time < 3.08 * NS)] = 1.8
    high, low = measure.shortest_pulses(time, value, 0.9)
    assert high == pytest.approx(0.079 * NS, abs=0.01 * PS)
    assert low == pytest.approx(0.121 * NS, abs=0.01 * PS)


def test_shortest_pulses_without_pulse_fails():
    time = np.linspace(0, 1 * NS, 100)
    value = np.where(time > 0.5 * NS, 1.8, 0.0)
    with pytest.raises(MeasureError):
        measure.shortest_pulses(time, value, 0.9)


# TDC word and lock code

def word(ones):
    bits = [0] * 32
    for i in ones:
        bits[i] = 1
    return bits


def test_thermometer_first_falling_transition():
    assert measure.thermometer_code(word(range(1, 11))) == 11
    assert measure.thermometer_code(word(list(range(1, 11)) + list(range(20, 30)))) == 11


def test_thermometer_takes_lowest_transition_not_highest():
    assert measure.thermometer_code(word([0, 1, 5, 6, 7])) == 2


def test_thermometer_without_transition_reads_32():
    assert measure.thermometer_code([1] * 32) == 32
    assert measure.thermometer_code([0] * 32) == 32
    assert measure.thermometer_code(word(range(20, 32))) == 32


def test_thermometer_wrong_length_fails():
    with pytest.raises(MeasureError):
        measure.thermometer_code([1] * 31)


def test_thermometer_garbled_bit_fails():
    bits = word(range(1, 11))
    bits[4] = 0.5
    with pytest.raises(MeasureError):
        measure.thermometer_code(bits)


@pytest.mark.parametrize("delays, code", [
    ([400e-12, 500e-12, 600e-12, 700e-12], 2),
    ([700e-12, 600e-12, 500e-12, 400e-12], 1),
    ([300e-12, 610e-12, 660e-12], 1),
    ([300e-12, 660e-12, 610e-12], 2),
])
def test_nearest_code_either_order(delays, code):
    assert measure.nearest_code(delays, 625e-12) == code


def test_nearest_code_empty_or_nan_fails():
    with pytest.raises(MeasureError):
        measure.nearest_code([], 625e-12)
    with pytest.raises(MeasureError):
        measure.nearest_code([600e-12, np.nan], 625e-12)


# Code loads at the sampler

def delayed_clock(period, delays, stop, step=1 * PS, edge=20 * PS, start=1 * NS,
                  extra=None):
    """Clock rising at start + n * period, and a sampler rising delays[n] later.

    Each sampler pulse is half a period high. extra adds a runt (rise, width).
    """
    time = np.arange(0.0, stop, step)
    clock = np.zeros_like(time)
    sampler = np.zeros_like(time)
    pulses = []
    for n, delay in enumerate(delays):
        rise = start + n * period
        clock += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - period / 2) / edge, 0, 1)
        pulses.append((rise + delay, period / 2))
    if extra:
        pulses.append(extra)
    for rise, width in pulses:
        sampler += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - width) / edge, 0, 1)
    return time, 1.8 * clock, 1.8 * np.clip(sampler, 0, 1)


PERIOD = 1.25 * NS


def test_load_case_single_move():
    delays = [625 * PS] * 4 + [693 * PS] * 5
    time, clock, sampler = delayed_clock(PERIOD, delays, 14 * NS)
    case = measure.load_case(time, clock, sampler, 0.9, PERIOD, 3.5 * NS, 11.5 * NS)
    assert case["expected"] == 7 and case["edges"] == 7
    assert case["total"] == pytest.approx(68 * PS, abs=0.5 * PS)
    assert case["intermediate"] == pytest.approx(0, abs=0.5 * PS)
    assert np.count_nonzero(np.abs(case["moves"]) > 1 * PS) == 1
    assert case["high"] == pytest.approx(PERIOD / 2, abs=2 * PS)
    assert case["low"] == pytest.approx(PERIOD / 2, abs=2 * PS)


def test_load_case_sign_of_move():
    delays = [693 * PS] * 4 + [625 * PS] * 5
    time, clock, sampler = delayed_clock(PERIOD, delays, 14 * NS)
    case = measure.load_case(time, clock, sampler, 0.9, PERIOD, 3.5 * NS, 11.5 * NS)
    assert case["total"] == pytest.approx(-68 * PS, abs=0.5 * PS)
    assert case["high"] == pytest.approx(PERIOD / 2, abs=2 * PS)
    assert case["low"] == pytest.approx(PERIOD / 2 - 68 * PS, abs=2 * PS)


def test_load_case_split_move():
    delays = [625 * PS] * 4 + [693 * PS] + [634 * PS] * 4
    time, clock, sampler = delayed_clock(PERIOD, delays, 14 * NS)
    case = measure.load_case(time, clock, sampler, 0.9, PERIOD, 3.5 * NS, 11.5 * NS)
    assert case["total"] == pytest.approx(9 * PS, abs=0.5 * PS)
    assert case["intermediate"] == pytest.approx(59 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("width", [100 * PS, 300 * PS])
def test_load_case_extra_edge_and_runt(width):
    delays = [625 * PS] * 9
    time, clock, sampler = delayed_clock(PERIOD, delays, 14 * NS,
                                         extra=(6 * NS + 625 * PS + 0.8 * NS, width))
    case = measure.load_case(time, clock, sampler, 0.9, PERIOD, 3.5 * NS, 11.5 * NS)
    assert case["edges"] == case["expected"] + 1
    assert min(case["high"], case["low"]) < width + 5 * PS


def test_load_case_missing_edge():
    delays = [625 * PS] * 4 + [None] + [625 * PS] * 4
    time, clock, sampler = delayed_clock(PERIOD, [d or 0 for d in delays], 14 * NS)
    # Remove the fifth sampler pulse
    rise = 1 * NS + 4 * PERIOD + 625 * PS
    sampler[(time > rise - 30 * PS) & (time < rise + PERIOD / 2 + 30 * PS)] = 0
    case = measure.load_case(time, clock, sampler, 0.9, PERIOD, 3.5 * NS, 11.5 * NS)
    assert case["edges"] == case["expected"] - 1


def test_load_case_dead_sampler_fails():
    time, clock, _ = delayed_clock(PERIOD, [625 * PS] * 9, 14 * NS)
    with pytest.raises(MeasureError):
        measure.load_case(time, clock, np.zeros_like(time), 0.9, PERIOD, 3.5 * NS, 11.5 * NS)


def test_load_case_window_past_trace_fails():
    time, clock, sampler = delayed_clock(PERIOD, [625 * PS] * 9, 12 * NS)
    with pytest.raises(MeasureError):
        measure.load_case(time, clock, sampler, 0.9, PERIOD, 3.5 * NS, 11.9 * NS)


def test_load_case_extra_edge_in_last_window_leaves_moves_undefined():
    delays = [625 * PS] * 9
    time, clock, sampler = delayed_clock(PERIOD, delays, 14 * NS,
                                         extra=(1 * NS + 8 * PERIOD + 0.2 * NS, 100 * PS))
    case = measure.load_case(time, clock, sampler, 0.9, PERIOD, 3.5 * NS, 11.5 * NS)
    assert case["edges"] == case["expected"] + 1
    assert np.isnan(case["total"]) and np.isnan(case["intermediate"])



# Worst over load cases

SIGNS = {"carry up": 1, "step down": -1, "step up": 1, "carry down": -1}


def load(kind, total, edges=4, high=600 * PS, low=650 * PS, intermediate=0.0,
         frequency=800e6):
    return {"kind": kind, "total": total, "edges": edges, "expected": 4, "high": high,
            "low": low, "intermediate": intermediate, "frequency": frequency}


def cases_pair():
    return [load("carry up", 12 * PS, high=480 * PS, intermediate=0.2 * PS),
            load("carry down", -1 * PS, low=700 * PS, intermediate=9.0 * PS),
            load("step up", 68 * PS, edges=5),
            load("step down", -66 * PS, frequency=500e6, high=900 * PS, low=900 * PS)]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_loads_either_order(reverse):
    cases = cases_pair()
    if reverse:
        cases.reverse()
    worst = measure.worst_of_loads(cases, SIGNS)
    assert worst["edge_count_errors"] == 1
    assert worst["shortest_pulse_ratio"] == pytest.approx(480 * PS * 800e6)
    assert worst["intermediate_delay"] == pytest.approx(9.0 * PS)
    assert worst["wrong_way_moves"] == 0
    assert worst["carry_move_min"] == pytest.approx(1 * PS)
    assert worst["step_move_min"] == pytest.approx(66 * PS)
    assert worst["step_move_max"] == pytest.approx(68 * PS)


def test_worst_of_loads_counts_wrong_way_carry():
    cases = cases_pair()
    cases[1]["total"] = 1.5 * PS
    worst = measure.worst_of_loads(cases, SIGNS)
    assert worst["wrong_way_moves"] == 1
    assert worst["carry_move_min"] == pytest.approx(-1.5 * PS)


def test_worst_of_loads_pulse_in_periods():
    cases = cases_pair()
    cases[3]["high"] = 700 * PS
    cases[3]["low"] = 790 * PS
    cases[0]["high"] = 600 * PS
    worst = measure.worst_of_loads(cases, SIGNS)
    assert worst["shortest_pulse_ratio"] == pytest.approx(0.35)


def test_worst_of_loads_skips_undefined_moves():
    cases = cases_pair() + [load("step up", math.nan, edges=6, intermediate=math.nan)]
    worst = measure.worst_of_loads(cases, SIGNS)
    assert worst["edge_count_errors"] == 3
    assert worst["intermediate_delay"] == pytest.approx(9.0 * PS)


def test_worst_of_loads_empty_or_unknown_kind_fails():
    with pytest.raises(MeasureError):
        measure.worst_of_loads([], SIGNS)
    with pytest.raises(MeasureError):
        measure.worst_of_loads([load("hop", 1 * PS)], SIGNS)
    with pytest.raises(MeasureError):
        measure.worst_of_loads([load("carry up", 1 * PS)], SIGNS)


# Fall error

def test_fall_error_known_answer_from_a_trace():
    period = 1.25 * NS
    time, value = square(period, 0.55 * period, 0.2 * NS, 20 * NS)
    rises = measure.edge_times(time, value, 0.9, "rise")
    falls = measure.edge_times(time, value, 0.9, "fall")
    error = measure.fall_error(rises[-8:], falls, period)
    assert error == pytest.approx(0.05 * period, abs=0.5 * PS)


def test_fall_error_sign_of_short_and_long_high_times():
    period = 1.25 * NS
    rises = np.arange(10) * period
    assert measure.fall_error(rises, rises + 600 * PS, period) == \
        pytest.approx(-25 * PS, abs=1e-3 * PS)
    assert measure.fall_error(rises, rises + 650 * PS, period) == \
        pytest.approx(25 * PS, abs=1e-3 * PS)


def test_fall_error_takes_the_fall_after_each_rise():
    period = 1.25 * NS
    rises = np.arange(10) * period + period
    falls = rises - period + 700 * PS
    # Falls come 550 ps before each rise, so the pairs are the next falls
    error = measure.fall_error(rises[:-1], falls, period)
    assert error == pytest.approx(75 * PS, abs=1e-3 * PS)


def test_fall_error_rejects_missing_and_garbled_edges():
    period = 1.25 * NS
    rises = np.arange(10) * period
    with pytest.raises(MeasureError):
        measure.fall_error(rises, rises[:-1] + 600 * PS, period)
    with pytest.raises(MeasureError):
        measure.fall_error(rises, np.array([]), period)
    broken = rises + 600 * PS
    broken[3] = math.nan
    with pytest.raises(MeasureError):
        measure.fall_error(rises, broken, period)
    with pytest.raises(MeasureError):
        measure.fall_error(rises, rises[::-1] + 600 * PS, period)
    with pytest.raises(MeasureError):
        measure.fall_error(rises[::2], rises[1::2] + 1.3 * NS, period)
