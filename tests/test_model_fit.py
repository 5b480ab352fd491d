"""Tests of the model fit's measurements and of the fit itself."""

import random

import numpy as np
import pytest

from cosal import blocks, fit, measure
from cosal.measure import MeasureError

PS = 1e-12
NS = 1e-9
PERIOD = 1.25 * NS


def square(delay, stop=10 * NS, step=1 * PS, edge=20 * PS, period=PERIOD, invert=False):
    """Trapezoidal clock whose rising 50% crossings lie at delay + n * period."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - period / 2) / edge, 0.0, 1.0)
    value = 1.8 * (rise - fall)
    return time, (1.8 - value) if invert else value


# Edge chains

def test_chain_follows_known_delays():
    time, first = square(1.00 * NS)
    _, second = square(1.07 * NS)
    _, third = square(1.20 * NS, invert=True)
    times = measure.chain_times(time, [first, second, third], ["rise", "rise", "fall"],
                                0.9, 0.5 * NS)
    assert times == pytest.approx([1.00 * NS, 1.07 * NS, 1.20 * NS], abs=0.05 * PS)


def test_chain_on_the_wrong_edge_lands_half_a_period_late():
    time, first = square(1.00 * NS)
    _, inverted = square(1.20 * NS, invert=True)
    right = measure.chain_times(time, [first, inverted], ["rise", "fall"], 0.9, 0.5 * NS)
    wrong = measure.chain_times(time, [first, inverted], ["rise", "rise"], 0.9, 0.5 * NS)
    assert wrong[1] - right[1] == pytest.approx(PERIOD / 2, abs=0.05 * PS)


def test_chain_without_a_later_edge_fails():
    time, first = square(1.00 * NS)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.chain_times(time, [first, flat], ["rise", "rise"], 0.9, 0.5 * NS)


@pytest.mark.parametrize("edges", [["rise"], ["rise", "up"]])
def test_chain_with_garbled_edges_fails(edges):
    time, first = square(1.00 * NS)
    with pytest.raises(MeasureError):
        measure.chain_times(time, [first, first], edges, 0.9, 0.5 * NS)


# Decision instants

def test_instant_between_latest_taken_and_earliest_missed():
    offsets = [-40 * PS, -20 * PS, 10 * PS, 14 * PS, 30 * PS]
    taken = [1, 1, 1, 0, 0]
    instant, width = measure.decision_instant(offsets, taken, 5 * PS)
    assert instant == pytest.approx(12 * PS)
    assert width == pytest.approx(4 * PS)


def test_instant_does_not_depend_on_order():
    offsets = [x * PS for x in (-40, -20, 10, 14, 30, 55, -5)]
    taken = [1, 1, 1, 0, 0, 0, 1]
    expected = measure.decision_instant(offsets, taken, 5 * PS)
    pairs = list(zip(offsets, taken))
    for seed in range(4):
        random.Random(seed).shuffle(pairs)
        got = measure.decision_instant([p[0] for p in pairs], [p[1] for p in pairs], 5 * PS)
        assert got == pytest.approx(expected)
    reversed_pairs = pairs[::-1]
    got = measure.decision_instant([p[0] for p in reversed_pairs],
                                   [p[1] for p in reversed_pairs], 5 * PS)
    assert got == pytest.approx(expected)


def test_instant_takes_an_aperture_overlap():
    instant, width = measure.decision_instant([0, 8 * PS, 4 * PS, 12 * PS], [1, 1, 0, 0],
                                              10 * PS)
    assert instant == pytest.approx(6 * PS)
    assert width == pytest.approx(-4 * PS)


def test_instant_with_too_wide_an_overlap_fails():
    with pytest.raises(MeasureError):
        measure.decision_instant([0, 50 * PS, 4 * PS, 60 * PS], [1, 1, 0, 0], 10 * PS)


@pytest.mark.parametrize("taken", [[1, 1, 1], [0, 0, 0]])
def test_instant_outside_the_edges_fails(taken):
    with pytest.raises(MeasureError):
        measure.decision_instant([0, 10 * PS, 20 * PS], taken, 5 * PS)


@pytest.mark.parametrize("offsets,taken", [
    ([], []),
    ([0, 10 * PS], [1]),
    ([0, float("nan")], [1, 0]),
    ([0, 10 * PS], [1, 2]),
])
def test_instant_from_garbled_input_fails(offsets, taken):
    with pytest.raises(MeasureError):
        measure.decision_instant(offsets, taken, 5 * PS)


# Figures printed in a log

def test_log_figures_takes_the_last_value():
    text = "early_ps = 1.5\nnoise\nlate_ps = -2\nearly_ps = 3.25e0\n"
    assert measure.log_figures(text, ["early_ps", "late_ps"]) == {"early_ps": 3.25,
                                                                  "late_ps": -2.0}


@pytest.mark.parametrize("text", ["early_ps = 1\n", "early_ps = 1\nlate_ps = oops\n",
                                  "early_ps = 1\nlate_ps = nan\n", ""])
def test_log_figures_missing_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        measure.log_figures(text, ["early_ps", "late_ps"])


def test_detector_thresholds_from_its_log():
    text = "decisions_ok = 1\nearly_ps = -3.0\nlate_ps = 1.0\nvalid_ps = 300\n"
    early, late, valid = blocks.read_pd(text)
    assert (early, late, valid) == pytest.approx((-3 * PS, 1 * PS, 300 * PS))


def test_detector_with_a_wrong_end_decision_fails():
    text = "decisions_ok = 0\nearly_ps = -3.0\nlate_ps = 1.0\nvalid_ps = 300\n"
    with pytest.raises(MeasureError):
        blocks.read_pd(text)


# Line tables

STAGE = [70 * PS + k * 0.5 * PS for k in range(31)]
FALL = [60 * PS + k * 0.25 * PS for k in range(31)]
FINE = [100 * PS + code * 9 * PS for code in range(16)]


def record(coarse, fine_code, fine_table=FINE, start=5 * NS, mux=110 * PS, outbuf=120 * PS,
           skew=2 * PS, period=PERIOD):
    """Edge times of a line whose figures are the tables above."""
    entry = {"coarse": coarse, "fine": fine_code}
    for sense, stages in (("rise", STAGE), ("fall", FALL)):
        clock = start + (0 if sense == "rise" else period / 2)
        taps = clock + np.concatenate(([0.0], np.cumsum(stages)))
        selected = taps[coarse]
        extra = 30 * PS if coarse else -10 * PS
        mux_time = selected + mux + extra
        fine_time = mux_time + fine_table[fine_code]
        entry[sense] = {"input": clock - 190 * PS, "taps": taps, "selected": selected,
                        "mux": mux_time, "fine": fine_time, "sampler": fine_time + outbuf,
                        "complement": clock + period / 2 + skew, "edge": 110 * PS}
    return entry


def test_line_tables_known_answer():
    coarse = [record(code, 0) for code in range(32)]
    fine = [record(1, code) for code in range(16)]
    tables = fit.line_tables(coarse, fine, PERIOD)
    assert tables["coarse_rise"] == pytest.approx(STAGE, abs=1e-16)
    assert tables["coarse_fall"] == pytest.approx(FALL, abs=1e-16)
    assert tables["mux_rise"][0] == pytest.approx(100 * PS)
    assert tables["mux_rise"][5] == pytest.approx(140 * PS)
    assert tables["fine_rise"] == pytest.approx(FINE, abs=1e-16)
    assert tables["outbuf_rise"] == pytest.approx(120 * PS)
    assert tables["rx_delay"] == pytest.approx(190 * PS)
    assert tables["rx_skew"] == pytest.approx(2 * PS)
    assert tables["residual"] == pytest.approx(0, abs=1e-15)
    assert tables["fine_coarse"] == 1


def test_line_tables_do_not_depend_on_order():
    coarse = [record(code, 0) for code in range(32)]
    fine = [record(1, code) for code in range(16)]
    expected = fit.line_tables(coarse, fine, PERIOD)
    random.Random(1).shuffle(coarse)
    fine.reverse()
    got = fit.line_tables(coarse, fine, PERIOD)
    for name in ("coarse_rise", "mux_rise", "fine_rise", "fine_fall"):
        assert got[name] == pytest.approx(expected[name])


def test_line_tables_keep_a_falling_fine_table():
    falling = FINE[::-1]
    tables = fit.line_tables([record(code, 0, falling) for code in range(32)],
                             [record(1, code, falling) for code in range(16)], PERIOD)
    assert tables["fine_rise"][15] < tables["fine_rise"][0]
    assert tables["fine_rise"] == pytest.approx(falling, abs=1e-16)


def test_line_tables_with_a_missing_code_fail():
    coarse = [record(code, 0) for code in range(31)]
    fine = [record(1, code) for code in range(16)]
    with pytest.raises(MeasureError):
        fit.line_tables(coarse, fine, PERIOD)


def test_line_tables_with_a_negative_delay_fail():
    coarse = [record(code, 0) for code in range(32)]
    fine = [record(1, code) for code in range(16)]
    coarse[3]["rise"]["mux"] = coarse[3]["rise"]["taps"][0]
    with pytest.raises(MeasureError):
        fit.line_tables(coarse, fine, PERIOD)


# Fine table at the fitted loop's own frequency

SLOW = 2 * NS
FINE_800 = [104 * PS + code * 9.6 * PS for code in range(16)]


def line_500():
    return fit.line_tables([record(code, 0, period=SLOW) for code in range(32)],
                           [record(1, code, period=SLOW) for code in range(16)], SLOW)


def sweep_800(table=FINE_800, **changes):
    return [record(1, code, table, outbuf=126 * PS, **changes) for code in range(16)]


def test_fine_table_at_800_known_answer():
    line = line_500()
    tables = fit.fine_table(sweep_800(), line, PERIOD)
    assert tables["fine_rise"] == pytest.approx(FINE_800, abs=1e-16)
    assert tables["fine_fall"] == pytest.approx(FINE_800, abs=1e-16)
    assert tables["outbuf_rise"] == pytest.approx(126 * PS)
    assert tables["outbuf_fall"] == pytest.approx(126 * PS)
    assert tables["fine_coarse"] == 1
    assert line["fine_rise"] == pytest.approx(FINE, abs=1e-16)
    assert line["outbuf_rise"] == pytest.approx(120 * PS)


def test_fine_table_at_800_carries_the_whole_path():
    slower = fit.fine_table(sweep_800(mux=113 * PS), line_500(), PERIOD)
    assert slower["fine_rise"] == pytest.approx([x + 3 * PS for x in FINE_800], abs=1e-16)
    assert slower["fine_fall"] == pytest.approx([x + 3 * PS for x in FINE_800], abs=1e-16)


def test_fine_table_follows_the_code_not_the_order():
    swapped = list(FINE_800)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    records = sweep_800(swapped)
    records.reverse()
    tables = fit.fine_table(records, line_500(), PERIOD)
    assert tables["fine_rise"][3] == pytest.approx(FINE_800[4])
    assert tables["fine_rise"][4] == pytest.approx(FINE_800[3])
    assert tables["fine_rise"][5:] == pytest.approx(FINE_800[5:], abs=1e-16)


def test_each_frequency_takes_its_own_fine_table():
    line = line_500()
    slow = fit.parameters(line, 185 * PS, (-3 * PS, 1 * PS, 300 * PS), DIVIDER)
    fast = fit.parameters({**line, **fit.fine_table(sweep_800(), line, PERIOD)}, 185 * PS,
                          (-3 * PS, 1 * PS, 300 * PS), DIVIDER)
    assert [slow[f"fine_rise{code}"] for code in range(16)] == pytest.approx(FINE, abs=1e-16)
    assert [fast[f"fine_rise{code}"] for code in range(16)] == pytest.approx(FINE_800,
                                                                             abs=1e-16)
    assert slow["outbuf_delay"] == pytest.approx(120 * PS)
    assert fast["outbuf_delay"] == pytest.approx(126 * PS)
    differ = {name for name in slow if slow[name] != pytest.approx(fast[name], abs=1e-16)}
    assert differ == {f"fine_rise{code}" for code in range(16)} | \
        {f"fine_fall{code}" for code in range(16)} | {"outbuf_delay", "outbuf_fall"}


@pytest.mark.parametrize("skew", [-1.5 * PS, 1.5 * PS], ids=["early", "late"])
def test_receiver_skew_of_a_sweep(skew):
    assert fit.rx_skew(sweep_800(skew=skew), PERIOD) == pytest.approx(skew, abs=1e-16)


def test_receiver_skew_of_no_sweep_fails():
    with pytest.raises(MeasureError):
        fit.rx_skew([], PERIOD)


@pytest.mark.parametrize("records", [
    [],
    sweep_800()[:15],
    sweep_800()[:8] + [record(2, code, FINE_800, outbuf=126 * PS) for code in range(8, 16)],
], ids=["no sweep", "a code missing", "two coarse codes"])
def test_fine_table_with_a_missing_input_fails(records):
    with pytest.raises(MeasureError):
        fit.fine_table(records, line_500(), PERIOD)


def test_fine_table_with_a_garbled_edge_fails():
    records = sweep_800()
    records[6]["fall"]["sampler"] = records[6]["fall"]["taps"][0]
    with pytest.raises(MeasureError):
        fit.fine_table(records, line_500(), PERIOD)


# Parameters and their file

DIVIDER = {"capture": 10 * PS, "clock": 290 * PS, "load_rise": 330 * PS,
           "load_fall": 390 * PS, "output": 280 * PS}


def line():
    return fit.line_tables([record(code, 0) for code in range(32)],
                           [record(1, code) for code in range(16)], PERIOD)


def test_detector_offset_and_dead_zone_signs():
    params = fit.parameters(line(), 185 * PS, (-3 * PS, 1 * PS, 300 * PS), DIVIDER)
    assert params["pd_offset"] == pytest.approx(-1 * PS)
    assert params["pd_deadzone"] == pytest.approx(4 * PS)
    assert params["pd_delay"] == pytest.approx(250 * PS)
    swapped = fit.parameters(line(), 185 * PS, (1 * PS, -3 * PS, 300 * PS), DIVIDER)
    assert swapped["pd_offset"] == pytest.approx(-1 * PS)
    assert swapped["pd_deadzone"] == pytest.approx(-4 * PS)


def test_parameters_that_leave_a_gate_no_delay_fail():
    with pytest.raises(MeasureError):
        fit.parameters(line(), 185 * PS, (-60 * PS, 60 * PS, 300 * PS), DIVIDER)
    with pytest.raises(MeasureError):
        fit.parameters(line(), 1 * PS, (-3 * PS, 1 * PS, 300 * PS), DIVIDER)


def test_figures_of_a_fit():
    params = fit.parameters(line(), 185 * PS, (-3 * PS, 1 * PS, 300 * PS), DIVIDER)
    figures = fit.figures(params)
    assert figures["fit_tap_step_mean_ps"] == pytest.approx(np.mean(STAGE) / PS)
    assert figures["fit_fine_lsb_ps"] == pytest.approx(9.0)
    assert figures["fit_tdc_delay_ps"] == pytest.approx(185.0)
    assert figures["fit_pd_deadzone_ps"] == pytest.approx(4.0)


def test_parameter_file_holds_every_value(tmp_path):
    params = fit.parameters(line(), 185 * PS, (-3 * PS, 1 * PS, 300 * PS), DIVIDER)
    path = tmp_path / "params.sp"
    fit.write_params(path, params, "tt", "a test")
    read = {}
    for text in path.read_text().splitlines():
        if text.startswith(".param"):
            for pair in text.split()[1:]:
                name, value = pair.split("=")
                assert value.endswith("p")
                read[name] = float(value[:-1]) * PS
    assert set(read) == set(params)
    for name, value in params.items():
        assert read[name] == pytest.approx(value, abs=0.001 * PS)


def test_parameter_file_without_a_group_fails(tmp_path):
    params = fit.parameters(line(), 185 * PS, (-3 * PS, 1 * PS, 300 * PS), DIVIDER)
    params["stray"] = 1 * PS
    with pytest.raises(ValueError):
        fit.write_params(tmp_path / "params.sp", params, "tt", "a test")


# TDC bench reading

def tdc_waves(path, instant, stuck=None):
    """Waves of an ideal TDC bench whose sampling instant is instant after clkb."""
    step = 2 * PS
    first = blocks.START + PERIOD / 2
    stop = blocks.START + (blocks.TDC_FIRST + blocks.TDC_SAMPLES + 1) * PERIOD
    time = np.arange(0.0, stop, step)
    edge = 30 * PS
    columns = [time]
    clkb_delay = 40 * PS
    columns.append(square(first + clkb_delay, stop, step, edge)[1])
    rises = []
    for tap in range(32):
        start = first + blocks.TDC_CENTRE + (tap - 16) * blocks.TDC_SPACING
        _, wave = square(start, stop, step, edge, period=PERIOD + blocks.TDC_SLIP)
        columns.append(wave)
        rises.append(measure.crossings(time, wave, 0.9, "rise"))
    for tap in range(32):
        word = np.zeros_like(time)
        for number in range(blocks.TDC_FIRST + blocks.TDC_SAMPLES + 1):
            sample = first + clkb_delay + number * PERIOD + instant
            risen = rises[tap][rises[tap] < sample]
            high = risen.size and sample - risen[-1] < PERIOD / 2
            word[time >= sample + 80 * PS] = 1.8 if high else 0.0
        if tap == stuck:
            word[:] = 0.9
        columns.append(word)
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.6e}" for x in row) + "\n")
    return ["v(clkb)"] + [f"v(tap{i})" for i in range(32)] + [f"v(q{i})" for i in range(32)]


def test_tdc_sampling_instant_known_answer(tmp_path):
    waves = tdc_waves(tmp_path / "tdc.txt", 183 * PS)
    instant, width, samples = blocks.read_tdc(tmp_path / "tdc.txt", waves, 1.8, PERIOD)
    assert samples == blocks.TDC_SAMPLES
    assert abs(instant - 183 * PS) <= abs(width) / 2 + 0.1 * PS
    assert abs(width) <= blocks.TDC_SLIP + 0.1 * PS


def test_tdc_with_an_output_between_the_rails_fails(tmp_path):
    waves = tdc_waves(tmp_path / "tdc.txt", 183 * PS, stuck=12)
    with pytest.raises(MeasureError):
        blocks.read_tdc(tmp_path / "tdc.txt", waves, 1.8, PERIOD)
