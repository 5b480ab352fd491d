"""Tests of the random jitter estimate and its kick harness."""

import math
import pathlib

import numpy as np
import pytest

from cosal import harness, noise
from cosal.measure import MeasureError

PS = 1e-12
FC = 1e-15
CASES = pathlib.Path(__file__).resolve().parent / "cases"
CARRIER = 800e6
BAND = (10e3, 400e6)
FREQUENCY = np.logspace(4, 9.3, 54)


def centres(start, stop, count):
    width = (stop - start) / count
    return start + width * (np.arange(count) + 0.5)


def flat_source(name, block, height, white, window=100 * PS, count=20, flicker=0.0):
    instants = centres(0.0, window, count)
    return noise.Source(name, block, np.full(count, height),
                        noise.cell_widths(instants, 0.0, window), np.full(count, white),
                        np.full((count, FREQUENCY.size), flicker) / FREQUENCY)


# White noise

def test_rectangular_sensitivity_in_white_noise():
    height, density, window = 2e3, 4e-23, 100 * PS
    instants = centres(0.0, window, 20)
    widths = noise.cell_widths(instants, 0.0, window)
    variance = noise.white_variance(np.full(20, height), np.full(20, density), widths)
    assert variance == pytest.approx(height ** 2 * density / 2 * window, rel=1e-9)


def test_white_jitter_is_flat_to_half_the_carrier():
    assert noise.white_band(1.0, CARRIER, 0.0, CARRIER / 2) == pytest.approx(1.0)
    assert noise.white_band(1.0, CARRIER, *BAND) == pytest.approx(1 - 2 * BAND[0] / CARRIER)
    with pytest.raises(MeasureError):
        noise.white_band(1.0, CARRIER, 10e3, CARRIER)


def test_widths_fill_the_window_unevenly():
    widths = noise.cell_widths(np.array([1.0, 2.0, 6.0]), 0.0, 10.0)
    assert widths == pytest.approx([1.5, 2.5, 6.0])
    with pytest.raises(MeasureError):
        noise.cell_widths(np.array([2.0, 1.0]), 0.0, 3.0)
    with pytest.raises(MeasureError):
        noise.cell_widths(np.array([1.0, 4.0]), 0.0, 3.0)


# Sensitivity of a device

def test_device_takes_drain_less_source():
    instants = centres(0.0, 100 * PS, 10)
    drain = (instants, np.full(10, 3e3), (0.0, 100 * PS))
    source = (instants, np.full(10, 1e3), (0.0, 100 * PS))
    delta = noise.device_sensitivity(instants, drain, source)
    assert delta == pytest.approx(np.full(10, 2e3))
    assert noise.device_sensitivity(instants, source, drain) == pytest.approx(-delta)
    assert noise.device_sensitivity(instants, drain, None) == pytest.approx(np.full(10, 3e3))


def test_sensitivity_is_held_inside_its_window_only():
    kicked = np.array([10.0, 20.0, 30.0])
    values = np.array([1.0, 2.0, 3.0])
    held = noise.hold(kicked, values, 5.0, 35.0, np.array([0.0, 12.0, 16.0, 34.0, 40.0]))
    assert held == pytest.approx([0.0, 1.0, 2.0, 3.0, 0.0])


def test_sensitivity_from_kicked_edges():
    h = noise.sensitivity([1.0 * PS, -0.5 * PS], [0.0, 0.0], [0.5 * FC, -0.25 * FC])
    assert h == pytest.approx([2e3, 2e3])
    with pytest.raises(MeasureError):
        noise.sensitivity([1.0 * PS], [0.0], [0.0])
    with pytest.raises(MeasureError):
        noise.sensitivity([], [], [])


def test_next_rise_is_the_nearest_one():
    period = 1.25e-9
    rises = np.array([0.3e-9, 1.55e-9, 2.8e-9])
    assert noise.next_rise(rises, 1.5e-9, period) == pytest.approx(1.55e-9)
    with pytest.raises(MeasureError):
        noise.next_rise(rises, 0.9e-9, period)
    with pytest.raises(MeasureError):
        noise.next_rise(np.array([]), 1.5e-9, period)


# Flicker noise

def test_one_over_f_band_is_a_logarithm():
    density = 3e-30 / FREQUENCY
    assert noise.band_power(FREQUENCY, density, *BAND) == pytest.approx(
        3e-30 * math.log(BAND[1] / BAND[0]), rel=1e-9)


def test_flat_band_is_its_width():
    assert noise.band_power(FREQUENCY, np.full(FREQUENCY.size, 2.0), *BAND) == pytest.approx(
        2.0 * (BAND[1] - BAND[0]), rel=1e-9)


def test_band_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        noise.band_power(FREQUENCY, 1 / FREQUENCY, 1e3, 1e6)


def test_flicker_of_a_rectangle_adds_up_coherently():
    height, coefficient, window = 2e3, 1e-15, 100 * PS
    source = flat_source("m1", "fine", height, 0.0, window, flicker=coefficient)
    share = noise.device_share(source, FREQUENCY, CARRIER, *BAND)
    expected = (height * window) ** 2 * coefficient * math.log(BAND[1] / BAND[0])
    assert share.flicker == pytest.approx(expected, rel=1e-9)
    assert share.white == 0.0


def test_flicker_cancels_across_a_sign_change():
    instants = centres(0.0, 100 * PS, 20)
    widths = noise.cell_widths(instants, 0.0, 100 * PS)
    delta = np.where(instants < 50 * PS, 1e3, -1e3)
    flicker = np.full((20, FREQUENCY.size), 1e-15) / FREQUENCY
    assert np.abs(noise.flicker_amplitude(delta, flicker, widths)).max() < 1e-30
    current = np.where(instants < 50 * PS, 1e-4, -1e-4)
    whole = noise.flicker_amplitude(delta, flicker, widths, current)
    assert whole[0] == pytest.approx(1e3 * 100 * PS * math.sqrt(1e-15 / FREQUENCY[0]))


def test_negative_or_missing_density_fails():
    instants = centres(0.0, 100 * PS, 4)
    widths = noise.cell_widths(instants, 0.0, 100 * PS)
    with pytest.raises(MeasureError):
        noise.white_variance(np.ones(4), np.array([1e-23, -1e-23, 1e-23, 1e-23]), widths)
    with pytest.raises(MeasureError):
        noise.white_variance(np.ones(4), np.array([]), widths)
    with pytest.raises(MeasureError):
        noise.white_variance(np.ones(4), np.array([1e-23, np.nan, 1e-23, 1e-23]), widths)
    with pytest.raises(MeasureError):
        noise.flicker_amplitude(np.ones(4), np.full((4, 3), -1.0), widths)


# Budget

def test_budget_sums_devices_in_power_by_block():
    sources = [flat_source("xrx.m1", "rx", 2e3, 4e-23), flat_source("xrx.m2", "rx", 1e3, 4e-23),
               flat_source("xfine.m1", "fine", 1e3, 1e-23)]
    devices, blocks, total = noise.budget(sources, FREQUENCY, CARRIER, *BAND)
    assert blocks["rx"].white == pytest.approx(devices["xrx.m1"].white + devices["xrx.m2"].white)
    assert devices["xrx.m1"].white == pytest.approx(4 * devices["xrx.m2"].white)
    assert total.white == pytest.approx(sum(share.white for share in devices.values()))
    assert blocks["mux"].total == 0.0


def test_budget_refuses_no_sources_and_unknown_blocks():
    with pytest.raises(MeasureError):
        noise.budget([], FREQUENCY, CARRIER, *BAND)
    with pytest.raises(MeasureError):
        noise.budget([flat_source("x.m1", "pd", 1e3, 1e-23)], FREQUENCY, CARRIER, *BAND)


@pytest.mark.parametrize("order", [1, -1])
def test_dominant_device_in_both_orders(order):
    sources = [flat_source("xmux.m1", "mux", 1e3, 1e-23),
               flat_source("xfine.m2", "fine", 3e3, 1e-23)][::order]
    devices, blocks, _ = noise.budget(sources, FREQUENCY, CARRIER, *BAND)
    assert noise.dominant({name: share.total for name, share in devices.items()}) == "xfine.m2"
    assert noise.dominant({name: share.total for name, share in blocks.items()}) == "fine"


def test_dominant_of_nothing_fails():
    with pytest.raises(MeasureError):
        noise.dominant({})
    with pytest.raises(MeasureError):
        noise.dominant({"a": float("nan")})


def test_phase_noise_of_one_picosecond_white():
    density = 2 * PS ** 2 / CARRIER
    expected = 10 * math.log10((2 * math.pi * CARRIER) ** 2 * density / 2)
    assert noise.phase_noise_dbc(np.array([density]), CARRIER)[0] == pytest.approx(expected)
    assert expected == pytest.approx(-135.0, abs=0.05)


# Kick harness and device noise reader

def test_kick_carries_its_charge():
    text = harness.pulse_text([(1e-9, 2 * FC), (2e-9, -1 * FC)])
    values = [float(value) for value in text[4:-1].split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)) == pytest.approx(1 * FC)
    assert np.trapezoid(np.clip(current, 0, None), time) == pytest.approx(2 * FC)


def test_overlapping_kicks_fail():
    with pytest.raises(MeasureError):
        harness.pulse_text([(1e-9, FC), (1e-9 + 5e-12, FC)])


def test_path_kicks_every_net_of_the_stages_in_use():
    path = harness.Path(harness.netlist_text(), 3, 8)
    assert {"clk", "tap1", "tap2", "tap3", "xcoarse.mid3", "mux_out", "fine_out",
            "clk_smp", "xrx.amp_a", "xmux.local0", "xmux.selb3"} <= set(path.kicked)
    assert "tap4" not in path.kicked and "xcoarse.mid4" not in path.kicked
    assert len(path.kicked) == len(set(path.kicked))
    assert path.nets["xfine.load7"].representative == "xfine.load0"
    assert "xfine.load8" in path.floating
    stages = {device.stage for device in path.devices}
    assert {"rx", "coarse1", "coarse3", "mux", "fine", "outbuf"} <= stages
    assert "coarse4" not in stages


def test_path_refuses_a_code_out_of_range():
    with pytest.raises(MeasureError):
        harness.Path(harness.netlist_text(), 32, 0)


def test_noise_reader_splits_white_and_flicker():
    frequency, found = harness.read_noise(CASES / "noise_spectra.txt", CASES / "noise_op.txt",
                                          ["p0", "p1"])
    white, flicker, current = found["p0"]
    assert white == pytest.approx(2.1e-23)
    assert flicker == pytest.approx(1e-15 / frequency)
    assert current == pytest.approx(1e-4)
    assert found["p1"][2] == pytest.approx(-2e-4)


def test_noise_reader_refuses_negative_and_missing_densities():
    with pytest.raises(MeasureError):
        harness.read_noise(CASES / "noise_spectra_negative.txt", CASES / "noise_op.txt",
                           ["p0", "p1"])
    with pytest.raises(MeasureError):
        harness.read_noise(CASES / "noise_spectra.txt", CASES / "noise_op.txt", ["p2"])
    with pytest.raises(MeasureError):
        harness.read_noise(CASES / "noise_op.txt", CASES / "noise_op.txt", ["p0"])


def test_truncated_raw_file_fails():
    with pytest.raises(MeasureError):
        harness.read_raw(CASES / "noise_truncated.txt")


def test_density_between_points_follows_a_power_law():
    at = np.array([2e4, 3.3e6, 4e8])
    assert noise.density_at(FREQUENCY, 1e-20 / FREQUENCY, at) == pytest.approx(1e-20 / at)
    with pytest.raises(MeasureError):
        noise.density_at(FREQUENCY, 1e-20 / FREQUENCY, np.array([1e3]))


def test_fine_loads_follow_their_switch_polarity():
    text = harness.netlist_text()
    path = harness.Path(text, 3, 8)
    connected = dict(path.fine_loads())
    assert [load for load, _ in connected[True]] == [f"load{k}" for k in range(8)]
    for k in range(15):
        text = text.replace(f"XMS{k} out ftq{k} ", f"XMS{k} out ftqb{k} ")
        text = text.replace(f"XMT{k} out ftqb{k} ", f"XMT{k} out ftq{k} ")
    swapped = dict(harness.Path(text, 3, 8).fine_loads())
    assert [load for load, _ in swapped[True]] == [f"load{k}" for k in range(8, 15)]


def test_shifts_within_the_floor_count_as_none():
    h = noise.sensitivity([0.03 * PS, -0.05 * PS, 0.5 * PS], [0.0] * 3, [0.01 * FC] * 3,
                          floor=0.04 * PS)
    assert h == pytest.approx([0.0, -5e3, 50e3])
    with pytest.raises(MeasureError):
        noise.sensitivity([0.1 * PS], [0.0], [FC], floor=float("nan"))
