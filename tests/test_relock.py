"""Relock run measurements."""

import numpy as np
import pytest

from cosal import relock
from cosal.measure import MeasureError


def test_position_carries_are_single_steps():
    assert relock.position(3, 15) + 1 == relock.position(4, 8)
    assert relock.position(4, 0) - 1 == relock.position(3, 7)
    assert relock.position(2, 5, carry=6) + 1 == relock.position(2, 6, carry=6)
    assert relock.position(2, 15, carry=6) + 1 == relock.position(3, 6, carry=6)


def test_code_at_round_trips_and_stays_near():
    assert relock.code_at(relock.position(5, 3), 5) == (5, 3)
    assert relock.code_at(relock.position(5, 3) - 8, 5) == (4, 3)
    assert relock.code_at(relock.position(5, 12) + 6, 5) == (6, 10)
    with pytest.raises(MeasureError):
        relock.code_at(-20, 0)


def test_start_code_both_directions():
    assert relock.start_code(4, 12) == (4, 4)
    assert relock.start_code(4, 3) == (4, 11)
    assert relock.start_code(0, 8) == (0, 0)


def test_decode_gray_and_thermometer():
    vdd = 1.8
    gray = [(9 ^ (9 >> 1)) >> i & 1 for i in range(5)]
    cg = [vdd * bit for bit in gray]
    ft = [vdd] * 6 + [0.0] * 9
    assert relock.decode((cg, ft), vdd / 2) == (9, 6)
    assert relock.decode(([0.0] * 5, [0.0] * 15), vdd / 2) == (0, 0)


def test_decode_rejects_garbled():
    with pytest.raises(MeasureError):
        relock.decode(([0.0] * 5, [0.0] * 3 + [1.8] + [0.0] * 11), 0.9)
    with pytest.raises(MeasureError):
        relock.decode(([0.0] * 4, [0.0] * 15), 0.9)


def square(time, period, delay, low=0.0, high=1.8):
    phase = ((time - delay) % period) / period
    return np.where((time >= delay) & (phase < 0.5), high, low)


def test_release_edge_takes_the_clock_edge_before_the_fall():
    time = np.linspace(0, 100e-9, 100001)
    clock = square(time, 10e-9, 0.0)
    override = np.where(time < 43.1e-9, 1.8, 0.0)
    assert relock.release_edge(time, clock, override, 0.9, 5e-9) == pytest.approx(40e-9, abs=2e-12)


def test_relock_counts_reference_edges_after_the_release():
    time = np.linspace(0, 100e-9, 100001)
    reference = np.arange(0.0, 100e-9, 1.25e-9)
    lock = np.where(time > 60.3e-9, 1.8, 0.0)
    cycles, rise = relock.relock(time, lock, reference, 0.9, 40e-9)
    # rises at 41.25 ... 60.0 ns
    assert cycles == 16
    assert rise == pytest.approx(60.3e-9, abs=2e-12)


def test_relock_fails_when_lock_high_at_release_or_never_rises():
    time = np.linspace(0, 100e-9, 1001)
    reference = np.arange(0.0, 100e-9, 1.25e-9)
    with pytest.raises(MeasureError):
        relock.relock(time, np.full(time.size, 1.8), reference, 0.9, 40e-9)
    with pytest.raises(MeasureError):
        relock.relock(time, np.zeros(time.size), reference, 0.9, 40e-9)


def test_path_counts_searches_and_steps():
    states = [7, 1, 1, 2, 5, 5, 5, 5, 5]
    codes = [(4, 4)] * 5 + [(4, 5), (4, 6), (4, 6), (4, 5)]
    assert relock.path(states, codes)[:2] == (0, 3)
    states = [1, 1, 2, 3, 3, 3, 3, 4, 3, 3, 3, 3, 5, 5]
    codes = [(4, 4)] * 12 + [(4, 4), (4, 5)]
    assert relock.path(states, codes)[:2] == (2, 1)
    with pytest.raises(MeasureError):
        relock.path([5], [])


def test_error_pct_both_orders():
    assert relock.error_pct(110, 100) == pytest.approx(10.0)
    assert relock.error_pct(100, 110) == pytest.approx(100 * 10 / 110)
    with pytest.raises(MeasureError):
        relock.error_pct(10, 0)


def test_phase_trace_sign_and_pairing():
    period = 1.25e-9
    clock = np.arange(0.0, 40e-9, period)
    offsets = np.linspace(80e-12, -10e-12, clock.size)
    sampler = clock + period / 2 + offsets
    cycles, error = relock.phase_trace(clock, sampler, period, 10e-9)
    assert error[0] > 0 and error[-1] < 0
    kept = sampler > 10e-9
    assert np.allclose(error, offsets[kept], atol=1e-15)
    assert np.all(np.diff(cycles) == 1)
    with pytest.raises(MeasureError):
        relock.phase_trace(clock, clock + 0.2 * period, period, 10e-9)


def test_mid_cycle_reads_the_cycle_that_holds_the_moment():
    period = 1.25e-9
    edges = [10e-9, 20e-9, 30e-9]
    assert relock.mid_cycle(edges, 20.0001e-9, period) == pytest.approx(25e-9)
    assert relock.mid_cycle(edges, 29.99e-9, period) == pytest.approx(25e-9)
    assert relock.mid_cycle(edges, 30e-9, period) == pytest.approx(35e-9)


def test_mid_cycle_fails_before_the_first_edge():
    with pytest.raises(MeasureError):
        relock.mid_cycle([10e-9, 20e-9], 5e-9, 1.25e-9)
    with pytest.raises(MeasureError):
        relock.mid_cycle([], 5e-9, 1.25e-9)
