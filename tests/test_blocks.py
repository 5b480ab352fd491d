"""Tests of the block bench readers on made-up waveforms."""

import numpy as np
import pytest

from cosal import blocks
from cosal.measure import MeasureError

PS = 1e-12
NS = 1e-9
VDD = 1.8
TOLERANCE = 0.01 * PS


def wave(edges, first=0, low=0.0, high=VDD, ramp=20 * PS):
    """Breakpoints of a trapezoid that crosses mid-level at each edge time.

    The level starts at first and toggles at every edge, so each ramp is
    centred on its edge time.
    """
    points = [(0.0, high if first else low)]
    level = first
    for when in sorted(edges):
        width = ramp[level] if isinstance(ramp, tuple) else ramp
        points += [(when - width / 2, high if level else low),
                   (when + width / 2, low if level else high)]
        level = 1 - level
    return points


def write_waves(path, names, waves, stop, header=True):
    """Write the waves as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    grid = sorted({0.0, stop} | {t for points in waves for t, _ in points if 0 < t < stop})
    columns = [np.array(grid)]
    for points in waves:
        times, values = zip(*points)
        columns.append(np.interp(grid, times, values))
    with open(path, "w") as handle:
        if header:
            handle.write(" ".join(["time"] + names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    return path


def level_at(edges, first, when):
    return (first + sum(1 for edge in edges if edge <= when)) % 2


# Line bench data, three code settings at 500 MHz.
# clk rises at 1 + 2k ns and falls at 2 + 2k ns. The taps rise 65 ps and
# fall 45 ps apart, so tap 31 rises more than a period after its clk edge,
# and mux0 follows clk by 30 ps rising and 25 ps falling. The differential
# input crosses 150 ps before each clk rise and 140 ps before each fall.
# clkb rises 3 ps after clk falls and falls 2 ps before clk rises. The
# multiplexer adds 100 ps rising and 90 ps falling. The fine stage inverts
# in 150 + 10 * fine ps to its fall and 130 + 5 * fine ps to its rise, and
# the output stage inverts in 120 ps to its rise and 80 ps to its fall, on
# ramps of 40 ps rising and 60 ps falling. Tap 20 rises 100 ps after the
# third setting's change, before the codes count as settled.

LINE_PERIOD = 2 * NS
LINE_STOP = 18 * NS
LINE_SETTINGS = [(31, 3), (0, 9), (20, 12)]
CLK_RISES = [(1 + 2 * k) * NS for k in range(13)]
CLK_FALLS = [(2 + 2 * k) * NS for k in range(13)]


def line_waves(swap_inputs=False, drop_sampler=None, skip=0, memory=0.0):
    """The line bench's waves, each setting held for skip more cycles.

    With memory, the fine stage's delay moves by that much for each fine
    code that the edge before it of the same sense was taken at above its own.
    """
    waves = {"v(clk)": (CLK_RISES, CLK_FALLS)}
    for i in range(1, 32):
        waves[f"v(tap{i})"] = ([t + 65 * i * PS for t in CLK_RISES],
                               [t + 45 * i * PS for t in CLK_FALLS])
    waves["v(mux0)"] = ([t + 30 * PS for t in CLK_RISES], [t + 25 * PS for t in CLK_FALLS])
    entries = ([t - 150 * PS for t in CLK_RISES], [t - 140 * PS for t in CLK_FALLS])
    clkb = ([t + 3 * PS for t in CLK_FALLS], [t - 2 * PS for t in CLK_RISES])

    # Follow the selected input through the multiplexer, setting by setting
    changes = [blocks.change_time(number, LINE_PERIOD, skip)
               for number in range(len(LINE_SETTINGS))]
    mux = []
    for number, (coarse, fine) in enumerate(LINE_SETTINGS):
        start = changes[number] if number else 0.0
        end = changes[number + 1] if number + 1 < len(changes) else line_stop(skip)
        rises, falls = waves["v(mux0)"] if coarse == 0 else waves[f"v(tap{coarse})"]
        level = level_at(rises + falls, 0, start)
        if mux and mux[-1][1] != level:
            mux.append((start, level, fine))
        mux += [(when, int(when in rises), fine) for when in sorted(rises + falls)
                if start < when < end]
    mux_rises = [when + 100 * PS for when, rising, _ in mux if rising]
    mux_falls = [when + 90 * PS for when, rising, _ in mux if not rising]
    before = {0: LINE_SETTINGS[0][1], 1: LINE_SETTINGS[0][1]}
    fine_falls, fine_rises = [], []
    for when, rising, fine in mux:
        held = memory * (before[rising] - fine)
        before[rising] = fine
        if rising:
            fine_falls.append(when + (250 + 10 * fine) * PS + held)
        else:
            fine_rises.append(when + (220 + 5 * fine) * PS + held)
    sampler_rises = [t + 120 * PS for t in fine_falls]
    sampler_falls = [t + 80 * PS for t in fine_rises]
    if drop_sampler:
        sampler_rises = [t for t in sampler_rises if not drop_sampler[0] < t < drop_sampler[1]]
        sampler_falls = [t for t in sampler_falls if not drop_sampler[0] < t < drop_sampler[1]]

    entry = wave(entries[0] + entries[1], low=0.7, high=1.1, ramp=60 * PS)
    complement = wave(entries[0] + entries[1], first=1, low=0.7, high=1.1, ramp=60 * PS)
    traces = {
        "v(in_p)": complement if swap_inputs else entry,
        "v(in_n)": entry if swap_inputs else complement,
        "v(clkb)": wave(clkb[0] + clkb[1], first=1),
        "v(mux_out)": wave(mux_rises + mux_falls),
        "v(fine_out)": wave(fine_rises + fine_falls, first=1),
        "v(clk_smp)": wave(sampler_rises + sampler_falls, ramp=(40 * PS, 60 * PS)),
    }
    for name, (rises, falls) in waves.items():
        traces[name] = wave(rises + falls)
    return traces


def line_stop(skip):
    return LINE_STOP + 8 * NS * skip


def line_names():
    return ["v(in_p)", "v(in_n)", "v(clkb)", "v(mux0)"] + \
        [f"v({tap})" for tap in blocks.TAPS] + ["v(mux_out)", "v(fine_out)", "v(clk_smp)"]


def write_line(path, traces, names=None, skip=0):
    names = names or line_names()
    return write_waves(path, names, [traces[name] for name in names], line_stop(skip))


def expected_line():
    """Edge times of the three settings, worked out by hand from the delays above."""
    def record(launch, taps, selected, mux, fine, sampler, entry, complement, edge):
        return {"input": entry, "taps": [launch + taps * i * PS for i in range(32)],
                "selected": selected, "mux": mux, "fine": fine, "sampler": sampler,
                "complement": complement, "edge": edge}
    return [
        {"coarse": 31, "fine": 3,
         "rise": record(5.0 * NS, 65, 7.015 * NS, 7.115 * NS, 7.295 * NS, 7.415 * NS,
                        4.85 * NS, 6.003 * NS, 24 * PS),
         "fall": record(6.0 * NS, 45, 7.395 * NS, 7.485 * NS, 7.63 * NS, 7.71 * NS,
                        5.86 * NS, 6.998 * NS, 36 * PS)},
        {"coarse": 0, "fine": 9,
         "rise": record(11.0 * NS, 65, 11.03 * NS, 11.13 * NS, 11.37 * NS, 11.49 * NS,
                        10.85 * NS, 12.003 * NS, 24 * PS),
         "fall": record(12.0 * NS, 45, 12.025 * NS, 12.115 * NS, 12.29 * NS, 12.37 * NS,
                        11.86 * NS, 12.998 * NS, 36 * PS)},
        {"coarse": 20, "fine": 12,
         "rise": record(15.0 * NS, 65, 16.3 * NS, 16.4 * NS, 16.67 * NS, 16.79 * NS,
                        14.85 * NS, 16.003 * NS, 24 * PS),
         "fall": record(16.0 * NS, 45, 16.9 * NS, 16.99 * NS, 17.18 * NS, 17.26 * NS,
                        15.86 * NS, 16.998 * NS, 36 * PS)},
    ]


def assert_records(found, expected):
    assert len(found) == len(expected)
    for got, want in zip(found, expected):
        assert (got["coarse"], got["fine"]) == (want["coarse"], want["fine"])
        for sense in ("rise", "fall"):
            for key, value in want[sense].items():
                assert got[sense][key] == pytest.approx(value, abs=TOLERANCE), (sense, key)


def test_line_reads_every_setting(tmp_path):
    path = write_line(tmp_path / "line.txt", line_waves())
    records = blocks.read_line(path, line_names(), VDD, LINE_PERIOD, LINE_SETTINGS)
    assert_records(records, expected_line())


def test_line_delays_differ_by_edge(tmp_path):
    path = write_line(tmp_path / "line.txt", line_waves())
    first, second, _ = blocks.read_line(path, line_names(), VDD, LINE_PERIOD, LINE_SETTINGS)

    # Check the path delays against the stage delays of the data
    assert first["rise"]["sampler"] - first["rise"]["selected"] == pytest.approx(400 * PS)
    assert first["fall"]["sampler"] - first["fall"]["selected"] == pytest.approx(315 * PS)
    assert second["rise"]["sampler"] - second["rise"]["input"] == pytest.approx(640 * PS)
    assert second["fall"]["sampler"] - second["fall"]["input"] == pytest.approx(510 * PS)


def test_line_skip_reads_the_edge_after_one_at_the_same_code(tmp_path):
    paths = {}
    for skip in (0, 1):
        path = write_line(tmp_path / f"line{skip}.txt", line_waves(skip=skip, memory=2 * PS),
                          skip=skip)
        records = blocks.read_line(path, line_names(), VDD, LINE_PERIOD, LINE_SETTINGS, skip)
        paths[skip] = [(record[sense]["sampler"] - record[sense]["selected"]) / PS
                       for record in records for sense in ("rise", "fall")]

    # The first cycle after a change carries the old code, the second does not
    assert paths[0] == pytest.approx([400, 315, 448, 333, 490, 360], abs=0.01)
    assert paths[1] == pytest.approx([400, 315, 460, 345, 490, 360], abs=0.01)


def test_line_swapped_inputs_move_the_input_edge_by_half_a_period(tmp_path):
    path = write_line(tmp_path / "line.txt", line_waves(swap_inputs=True))
    records = blocks.read_line(path, line_names(), VDD, LINE_PERIOD, LINE_SETTINGS)

    # Take the input edge of opposite sense that comes last before clk
    expected = [(3.86, 4.85), (9.86, 10.85), (13.86, 14.85)]
    for record, (rise, fall) in zip(records, expected):
        assert record["rise"]["input"] == pytest.approx(rise * NS, abs=TOLERANCE)
        assert record["fall"]["input"] == pytest.approx(fall * NS, abs=TOLERANCE)


def test_line_sampler_edge_after_the_next_change_fails(tmp_path):
    path = write_line(tmp_path / "line.txt", line_waves(drop_sampler=(7 * NS, 10.3 * NS)))
    with pytest.raises(MeasureError, match="after the next code change"):
        blocks.read_line(path, line_names(), VDD, LINE_PERIOD, LINE_SETTINGS)


def test_line_missing_column_fails(tmp_path):
    names = [name for name in line_names() if name != "v(fine_out)"]
    path = write_line(tmp_path / "line.txt", line_waves(), names)
    with pytest.raises(MeasureError, match="38 vectors, 39 expected"):
        blocks.read_line(path, line_names(), VDD, LINE_PERIOD, LINE_SETTINGS)


def test_line_missing_column_without_header_fails(tmp_path):
    traces = line_waves()
    names = [name for name in line_names() if name != "v(tap7)"]
    path = write_waves(tmp_path / "line.txt", names, [traces[name] for name in names],
                       LINE_STOP, header=False)
    with pytest.raises(MeasureError, match="38 vectors, 39 expected"):
        blocks.read_line(path, line_names(), VDD, LINE_PERIOD, LINE_SETTINGS)


@pytest.mark.parametrize("garble", ["word", "short row", "nan", "time backwards"])
def test_line_garbled_file_fails(tmp_path, garble):
    path = write_line(tmp_path / "line.txt", line_waves())
    lines = path.read_text().splitlines()
    row = lines[100].split()
    if garble == "word":
        row[5] = "1.2e-0x"
    elif garble == "short row":
        row = row[:-1]
    elif garble == "nan":
        row[5] = "nan"
    else:
        row[0] = lines[50].split()[0]
    lines[100] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        blocks.read_line(path, line_names(), VDD, LINE_PERIOD, LINE_SETTINGS)


def test_line_truncated_file_fails(tmp_path):
    path = write_line(tmp_path / "line.txt", line_waves())
    lines = path.read_text().splitlines()
    cut = next(n for n, line in enumerate(lines[1:], 1) if float(line.split()[0]) > 11.2 * NS)
    path.write_text("\n".join(lines[:cut]) + "\n")
    with pytest.raises(MeasureError):
        blocks.read_line(path, line_names(), VDD, LINE_PERIOD, LINE_SETTINGS)


def test_line_header_in_another_order_is_not_misread(tmp_path):
    names = line_names()
    names[0], names[1] = names[1], names[0]
    traces = line_waves()
    path = write_waves(tmp_path / "line.txt", names, [traces[name] for name in line_names()],
                       LINE_STOP)
    with pytest.raises(MeasureError):
        blocks.read_line(path, line_names(), VDD, LINE_PERIOD, LINE_SETTINGS)


# Divider bench at 1 GHz.
# in rises at 0.2 + k ns. clk_ctl rises after every eighth rise from rise 2
# on, and ld rises two rises later and falls at the rise after that. The
# decisions are taken at 15 ps after the capture rise, two rises before each
# clk_ctl rise, and a changed decision shows at early_q or late_q some
# 270 to 310 ps after the capture rise.

DIV8_PERIOD = 1 * NS
DIV8_STOP = 48.5 * NS
DIV8_NAMES = ["v(in)", "v(early)", "v(late)", "v(clk_ctl)", "v(early_q)", "v(late_q)", "v(ld)"]
CLOCK_RISES = [blocks.START + k * DIV8_PERIOD for k in range(49)]
SAMPLE = 15 * PS

# Cycle 0 comes before the divider has settled and must be left out
CLOCK_DELAYS = [400, 300, 290, 280, 310, 285]
LOAD_RISES = [500, 330, 340, 320, 335, 325]
LOAD_FALLS = [200, 390, 380, 400, 385, 395]

# Decision offsets from the capture rise and the output delays, one a capture;
# captures 1 and 3 are missed, and 2 and 3 lie within 40 ps of the instant
EARLY_OFFSETS = [-100, 100, 0, 20, -60]
LATE_OFFSETS = [-90, 110, 10, 30, -50]
EARLY_OUTPUTS = [280, 0, 300, 0, 270]
LATE_OUTPUTS = [290, 0, 310, 0, 285]


def decision(captures, offsets, outputs, first):
    """A decision that changes at each offset, and the output that captures it.

    Before each capture the decision sits at the output's level, so a
    decision taken moves the output and one missed leaves it. A missed
    change is undone half way to the next capture.
    """
    edges, output_edges = [], []
    for capture, offset, output in zip(captures, offsets, outputs):
        edges.append(capture + offset * PS)
        if offset * PS < SAMPLE:
            output_edges.append(capture + output * PS)
        else:
            edges.append(capture + 4 * DIV8_PERIOD)
    return wave(edges, first=first), wave(output_edges, first=first)


def div8_waves(order=slice(None), invert_load=False, invert_early_q=False):
    cycles = [2 + 8 * n for n in range(6)]
    delays = [[values[0]] + values[1:][order] for values in
              (CLOCK_DELAYS, LOAD_RISES, LOAD_FALLS)]
    clock_delays, load_rises, load_falls = delays
    controller, load = [], []
    for k, delay, rise, fall in zip(cycles, clock_delays, load_rises, load_falls):
        controller += [CLOCK_RISES[k] + delay * PS, CLOCK_RISES[k + 4] + delay * PS]
        load += [CLOCK_RISES[k + 2] + rise * PS, CLOCK_RISES[k + 3] + fall * PS]
    captures = [CLOCK_RISES[k - 2] for k in cycles[1:]]
    early, early_q = decision(captures, EARLY_OFFSETS[order], EARLY_OUTPUTS[order], 0)
    late, late_q = decision(captures, LATE_OFFSETS[order], LATE_OUTPUTS[order], 1)
    if invert_early_q:
        early_q = [(t, VDD - v) for t, v in early_q]
    clock_falls = [t + DIV8_PERIOD / 2 for t in CLOCK_RISES]
    return [wave(CLOCK_RISES + clock_falls), early, late, wave(controller), early_q, late_q,
            wave(load, first=int(invert_load))]


def write_div8(path, waves, names=DIV8_NAMES):
    return write_waves(path, names, waves, DIV8_STOP)


EXPECTED_DIV8 = {"clock": 290 * PS, "load_rise": 330 * PS, "load_fall": 390 * PS,
                 "output": 282.5 * PS, "capture": 15 * PS, "capture_width": 10 * PS}


def assert_div8(result):
    for name, value in EXPECTED_DIV8.items():
        assert result[name] == pytest.approx(value, abs=TOLERANCE), name
    assert result["cycles"] == 5


def test_div8_reads_the_medians_and_the_capture_instant(tmp_path):
    path = write_div8(tmp_path / "div8.txt", div8_waves())
    assert_div8(blocks.read_div8(path, DIV8_NAMES, VDD, DIV8_PERIOD))


def test_div8_gives_the_same_figures_with_the_cycles_reversed(tmp_path):
    path = write_div8(tmp_path / "div8.txt", div8_waves(order=slice(None, None, -1)))
    assert_div8(blocks.read_div8(path, DIV8_NAMES, VDD, DIV8_PERIOD))


def test_div8_inverted_load_fails(tmp_path):
    path = write_div8(tmp_path / "div8.txt", div8_waves(invert_load=True))
    with pytest.raises(MeasureError, match="ld is not one reference cycle wide"):
        blocks.read_div8(path, DIV8_NAMES, VDD, DIV8_PERIOD)


def test_div8_inverted_output_fails(tmp_path):
    path = write_div8(tmp_path / "div8.txt", div8_waves(invert_early_q=True))
    with pytest.raises(MeasureError, match="overlapping"):
        blocks.read_div8(path, DIV8_NAMES, VDD, DIV8_PERIOD)


def test_div8_missing_column_fails(tmp_path):
    waves = div8_waves()
    path = write_div8(tmp_path / "div8.txt", waves[:5] + waves[6:],
                      DIV8_NAMES[:5] + DIV8_NAMES[6:])
    with pytest.raises(MeasureError, match="6 vectors, 7 expected"):
        blocks.read_div8(path, DIV8_NAMES, VDD, DIV8_PERIOD)


@pytest.mark.parametrize("garble", ["word", "short row", "nan", "time backwards"])
def test_div8_garbled_file_fails(tmp_path, garble):
    path = write_div8(tmp_path / "div8.txt", div8_waves())
    lines = path.read_text().splitlines()
    row = lines[40].split()
    if garble == "word":
        row[3] = "--"
    elif garble == "short row":
        row = row[:4]
    elif garble == "nan":
        row[3] = "nan"
    else:
        row[0] = lines[20].split()[0]
    lines[40] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        blocks.read_div8(path, DIV8_NAMES, VDD, DIV8_PERIOD)


def test_div8_too_few_cycles_fails(tmp_path):
    path = write_div8(tmp_path / "div8.txt", div8_waves())
    lines = path.read_text().splitlines()
    cut = next(n for n, line in enumerate(lines[1:], 1) if float(line.split()[0]) > 30 * NS)
    path.write_text("\n".join(lines[:cut]) + "\n")
    with pytest.raises(MeasureError, match="controller cycles, 4 needed"):
        blocks.read_div8(path, DIV8_NAMES, VDD, DIV8_PERIOD)


def test_div8_header_in_another_order_is_not_misread(tmp_path):
    names = list(DIV8_NAMES)
    names[4], names[5] = names[5], names[4]
    path = write_div8(tmp_path / "div8.txt", div8_waves(), names)
    with pytest.raises(MeasureError):
        blocks.read_div8(path, DIV8_NAMES, VDD, DIV8_PERIOD)


# Line deck forms

def source_levels(text, name, vdd):
    """Levels of a PWL source in a deck, in order, as 0 or 1."""
    line = next(line for line in text.splitlines() if line.startswith(f"V{name} "))
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()[1::2]]
    levels = [round(value / vdd) for value in values]
    return [level for n, level in enumerate(levels) if n == 0 or level != levels[n - 1]]


def test_tracking_deck_places_the_real_tdc_and_code_register():
    settings = [(1, 0), (2, 3), (3, 15)]
    text, waves = blocks.line_deck("t", [], VDD, LINE_PERIOD, settings, 5 * PS, 1, tracking=True)
    names = [line.split()[0] for line in text.splitlines() if line.strip()]
    assert "Xtdc" in names and "Xcodereg" in names
    assert "Vtdc_en tdc_en 0 0" in text and "Vinit init 0 {vdd}" in text and "Vld ld 0 0" in text
    assert not any(name.startswith(("XMtdc_", "XMretime_clock", "XMsample_clock", "Vsel", "Vftq"))
                   for name in names)

    # Gray codes 1, 3, 2 and thermometer codes 0, 3, 15
    assert source_levels(text, "cg0", VDD) == [1, 0]
    assert source_levels(text, "cg1", VDD) == [0, 1]
    assert source_levels(text, "ft2", VDD) == [0, 1]
    assert source_levels(text, "ft3", VDD) == [0, 1]
    assert source_levels(text, "ft14", VDD) == [0, 1]
    assert waves[-1] == "v(clk_smp)"


def test_copies_deck_drives_selects_and_fine_code():
    settings = [(1, 0), (2, 3)]
    text, _ = blocks.line_deck("t", [], VDD, LINE_PERIOD, settings, 5 * PS)
    names = [line.split()[0] for line in text.splitlines() if line.strip()]
    assert "Xtdc" not in names and "Xcodereg" not in names
    assert source_levels(text, "sel1", VDD) == [1, 0]
    assert source_levels(text, "sel2", VDD) == [0, 1]
    assert source_levels(text, "ftq2", VDD) == [0, 1]
    assert source_levels(text, "ftq3", VDD) == [0]
