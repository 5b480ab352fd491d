"""Tests of the line testbench's code sweep measurement."""

import dataclasses
import math
import pathlib
import re

import pytest
from spice_case import run_case

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "line_sweep.sp"
BENCH = ROOT / "benches" / "line.sp"

PS = 1e-12
NS = 1e-9
SUPPLY = 1.8

# Passes of the sweep as the testbench runs them: period and fine code
PASSES = [(1.25 * NS, -1), (1.25 * NS, 8), (2 * NS, 8), (1.25 * NS, 15)]

# clk rises at TAP_FIRST + n * period, and tap k follows it by k * TAP_STEP
TAP_FIRST = 0.35 * NS
TAP_STEP = 50 * PS

FIGURE = re.compile(r"^(smp_\w+)\s*=\s*(\S+)\s*$", re.M)
LOCKING = re.compile(r"coarse codes that lock at (\d+) MHz:([\d ]*)$", re.M)
OTHER = re.compile(r"slowest edges at fine code 15 and in the fine pass: rise (\S+) ps, "
                   r"fall (\S+) ps")
RANGE = re.compile(r"fine range at coarse 0 is (\S+) ps, at coarse 1 (\S+) ps")


@dataclasses.dataclass
class Code:
    """clk_smp at one code: delay of its rise after clk, and its shape."""
    delay: float
    duty: float = 0.0
    rise: float = 60 * PS
    fall: float = 70 * PS
    high: float = SUPPLY
    low: float = 0.0


# Default delays keep every rise away from the code changes, and only the
# codes named here lock: 3 to 6 at 800 MHz, 11 to 13 at 500 MHz.
LOCK_800 = {3: 600 * PS, 4: 625 * PS, 5: 650 * PS, 6: 700 * PS}
LOCK_500 = {11: 960 * PS, 12: 1000 * PS, 13: 1050 * PS}
FINE_STEP = 12 * PS


def passes(fine_step=FINE_STEP):
    """The four passes' codes: fine codes at coarse 0 and 1, then coarse codes."""
    fine = [Code((750 + 50 * (j // 16)) * PS + fine_step * (j % 16 - 8)) for j in range(32)]
    fast = [Code(LOCK_800.get(c, 950 * PS if c <= 18 else 2150 * PS)) for c in range(32)]
    slow = [Code(LOCK_500.get(c, 1600 * PS)) for c in range(32)]
    last = [Code(950 * PS if c <= 18 else 2150 * PS) for c in range(32)]
    return [fine, fast, slow, last]


def waveform(codes, period, invert=False):
    """PWL points of clk_smp, each code held for two periods from the testbench's first change.

    A rise crosses half the supply at the code's delay after a clk rise, and
    the fall half a period plus the code's duty error later. Each edge is a
    ramp whose 20 to 80% time of the supply is the code's rise or fall.
    """
    start = 0.2 * NS + 2.35 * period
    slot = 2 * period
    pulses = []
    for number, code in enumerate(codes):
        begin = start + number * slot
        cycle = math.ceil((begin - TAP_FIRST - code.delay) / period)
        while True:
            rise = TAP_FIRST + cycle * period + code.delay
            if rise >= begin + slot:
                break
            if rise >= begin:
                pulses.append((rise, rise + period / 2 + code.duty, code))
            cycle += 1
    first = codes[0].high if invert else codes[0].low
    points = [(0.0, first)]
    level = codes[0].low
    for rise, fall, code in pulses:
        up = 0.6 * SUPPLY / code.rise
        down = 0.6 * SUPPLY / code.fall
        rise_start = rise - (SUPPLY / 2 - level) / up
        fall_start = fall - (code.high - SUPPLY / 2) / down
        assert rise_start > points[-1][0] + 10 * PS, "test pulses must not overlap"
        points += [(rise_start, level), (rise_start + (code.high - level) / up, code.high),
                   (fall_start, code.high), (fall_start + (code.high - code.low) / down,
                                             code.low)]
        level = code.low
    if invert:
        points = [(time, SUPPLY - value) for time, value in points]
    return points


def pwl(points):
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:])), "PWL times must rise"
    return "\n+ ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def simulate(folder, sweep=None, invert=False, edit=None):
    """Run the sweep measurement on ideal waveforms; return its figures, lock codes and log."""
    sweep = sweep or passes()
    fields = {"tap_first": f"{TAP_FIRST:g}", "tap_step": f"{TAP_STEP:g}"}
    for number, ((period, _), codes) in enumerate(zip(PASSES, sweep)):
        fields[f"smp{number}"] = pwl(waveform(codes, period, invert))
    stdout, log = run_case(folder, DECK, fields, edit)
    figures = {name: float(value) for name, value in FIGURE.findall(stdout)}
    locking = {int(mhz): [int(code) for code in codes.split()]
               for mhz, codes in LOCKING.findall(stdout)}
    return figures, locking, log


ERROR = re.compile(r"^\s*Error|failed!", re.M)


def clean(log):
    """No ngspice error, no failed measure and no voided sweep."""
    return not ERROR.search(log) and "no sweep figure" not in log


NAMES = {"smp_rise_max_ps", "smp_fall_max_ps", "smp_duty_error_800_pct",
         "smp_duty_error_500_pct", "smp_duty_error_max_pct", "smp_peak_min_pct",
         "smp_dip_min_pct"}


# Known answers

def test_ideal_sweep_known_answer(tmp_path):
    sweep = passes()
    sweep[1][4].duty = 25 * PS
    sweep[1][6].duty = -40 * PS
    sweep[1][10].duty = 200 * PS
    sweep[2][12].duty = -50 * PS
    sweep[2][20].duty = 300 * PS
    sweep[1][7].rise = 110 * PS
    sweep[2][25].rise = 95 * PS
    sweep[3][2].rise = 140 * PS
    sweep[0][5].rise = 130 * PS
    sweep[2][30].fall = 120 * PS
    sweep[1][0].fall = 100 * PS
    sweep[3][9].fall = 145 * PS
    sweep[0][20].high = 1.62
    sweep[3][31].high = 1.71
    sweep[2][3].low = 0.09
    sweep[1][15].low = 0.126
    figures, locking, log = simulate(tmp_path, sweep)
    assert clean(log), log
    assert set(figures) == NAMES
    assert locking == {800: [3, 4, 5, 6], 500: [11, 12, 13]}
    assert figures["smp_rise_max_ps"] == pytest.approx(110, abs=0.5)
    assert figures["smp_fall_max_ps"] == pytest.approx(120, abs=0.5)
    assert figures["smp_duty_error_800_pct"] == pytest.approx(3.2, abs=0.05)
    assert figures["smp_duty_error_500_pct"] == pytest.approx(2.5, abs=0.05)
    assert figures["smp_duty_error_max_pct"] == pytest.approx(3.2, abs=0.05)
    assert figures["smp_peak_min_pct"] == pytest.approx(90.0, abs=0.1)
    assert figures["smp_dip_min_pct"] == pytest.approx(93.0, abs=0.1)
    assert [float(value) for value in OTHER.search(log).groups()] == \
        pytest.approx([140, 145], abs=0.5)


def test_fine_range_picks_the_codes_that_lock(tmp_path):
    figures, locking, log = simulate(tmp_path, passes(fine_step=6 * PS))
    assert clean(log), log
    assert [float(value) for value in RANGE.search(log).groups()] == \
        pytest.approx([90, 90], abs=0.5)
    assert locking == {800: [3, 4, 5], 500: [11, 12]}


# Runts

def test_runt_reads_as_a_whole_period(tmp_path):
    sweep = passes()
    sweep[1][9].high = 0.7
    figures, locking, log = simulate(tmp_path, sweep)
    assert clean(log), log
    assert set(figures) == NAMES
    assert figures["smp_rise_max_ps"] == pytest.approx(1250, abs=0.5)
    assert figures["smp_fall_max_ps"] == pytest.approx(1250, abs=0.5)
    assert figures["smp_peak_min_pct"] == pytest.approx(100 * 0.7 / SUPPLY, abs=0.1)
    assert "800 MHz coarse 9 fine 8: clk_smp misses a crossing" in log


def test_weak_pulse_reads_as_edges_of_a_whole_period(tmp_path):
    sweep = passes()
    sweep[2][17].high = 1.2
    figures, _, log = simulate(tmp_path, sweep)
    assert clean(log), log
    assert figures["smp_rise_max_ps"] == pytest.approx(2000, abs=0.5)
    assert figures["smp_fall_max_ps"] == pytest.approx(2000, abs=0.5)
    assert figures["smp_peak_min_pct"] == pytest.approx(100 * 1.2 / SUPPLY, abs=0.1)


def test_runts_at_every_locking_code_read_as_full_duty_error(tmp_path):
    sweep = passes()
    for code in LOCK_500:
        sweep[2][code].high = 0.5
    figures, locking, log = simulate(tmp_path, sweep)
    assert clean(log), log
    assert 500 not in locking
    assert "no coarse code locks at 500 MHz" in log
    assert figures["smp_duty_error_500_pct"] == pytest.approx(100, abs=0.01)
    assert figures["smp_duty_error_max_pct"] == pytest.approx(100, abs=0.01)
    assert figures["smp_duty_error_800_pct"] == pytest.approx(0, abs=0.05)


# Swapped edges

def test_swapped_rise_and_fall_times_swap_the_figures(tmp_path):
    answers = []
    for rise, fall in ((60 * PS, 100 * PS), (100 * PS, 60 * PS)):
        sweep = passes()
        for number in (1, 2):
            for code in sweep[number]:
                code.rise, code.fall = rise, fall
        folder = tmp_path / f"rise_{rise / PS:g}"
        folder.mkdir()
        figures, _, log = simulate(folder, sweep)
        assert clean(log), log
        answers.append((figures["smp_rise_max_ps"], figures["smp_fall_max_ps"]))
    assert answers[0] == pytest.approx((60, 100), abs=0.5)
    assert answers[1] == pytest.approx((100, 60), abs=0.5)


def test_inverted_sampler_clock_moves_the_delay_by_the_high_time(tmp_path):
    sweep = passes()
    for number in range(4):
        for code in sweep[number]:
            code.rise = code.fall = 60 * PS
    sweep[1][5].duty = 30 * PS
    right = tmp_path / "right"
    right.mkdir()
    figures, locking, log = simulate(right, sweep)
    assert clean(log), log
    assert locking[800] == [3, 4, 5, 6]
    assert figures["smp_duty_error_800_pct"] == pytest.approx(2.4, abs=0.05)
    inverted = tmp_path / "inverted"
    inverted.mkdir()
    figures, locking, log = simulate(inverted, sweep, invert=True)
    assert locking.get(800, []) != [3, 4, 5, 6]
    assert figures["smp_duty_error_800_pct"] != pytest.approx(2.4, abs=0.05)


# Worst of unequal codes, in both orders

@pytest.mark.parametrize("number, code", [(1, 2), (1, 29), (2, 2), (2, 29)],
                         ids=["800 MHz first", "800 MHz last", "500 MHz first", "500 MHz last"])
def test_slowest_edge_wherever_it_lies(tmp_path, number, code):
    sweep = passes()
    sweep[number][code].rise = 115 * PS
    sweep[number][31 - code].rise = 90 * PS
    sweep[3 - number][code].fall = 105 * PS
    sweep[3 - number][31 - code].fall = 85 * PS
    figures, _, log = simulate(tmp_path, sweep)
    assert clean(log), log
    assert figures["smp_rise_max_ps"] == pytest.approx(115, abs=0.5)
    assert figures["smp_fall_max_ps"] == pytest.approx(105, abs=0.5)


@pytest.mark.parametrize("number, code", [(0, 1), (0, 30), (3, 1), (3, 30)],
                         ids=["fine pass first", "fine pass last", "last pass first",
                              "last pass last"])
def test_lowest_peak_and_least_dip_wherever_they_lie(tmp_path, number, code):
    sweep = passes()
    sweep[number][code].high = 1.5
    sweep[number][31 - code].high = 1.65
    sweep[3 - number][code].low = 0.25
    sweep[3 - number][31 - code].low = 0.1
    figures, _, log = simulate(tmp_path, sweep)
    assert clean(log), log
    assert figures["smp_peak_min_pct"] == pytest.approx(100 * 1.5 / SUPPLY, abs=0.1)
    assert figures["smp_dip_min_pct"] == pytest.approx(100 * (SUPPLY - 0.25) / SUPPLY, abs=0.1)


@pytest.mark.parametrize("first, last", [(-45 * PS, 20 * PS), (20 * PS, -45 * PS)],
                         ids=["worst first", "worst last"])
def test_worst_duty_error_over_the_codes_that_lock(tmp_path, first, last):
    sweep = passes()
    sweep[1][3].duty = first
    sweep[1][6].duty = last
    sweep[2][11].duty = last
    sweep[2][13].duty = first
    figures, _, log = simulate(tmp_path, sweep)
    assert clean(log), log
    assert figures["smp_duty_error_800_pct"] == pytest.approx(3.6, abs=0.05)
    assert figures["smp_duty_error_500_pct"] == pytest.approx(2.25, abs=0.05)
    assert figures["smp_duty_error_max_pct"] == pytest.approx(3.6, abs=0.05)


def test_worst_duty_error_of_the_two_frequencies(tmp_path):
    sweep = passes()
    sweep[1][4].duty = 25 * PS
    sweep[2][12].duty = 80 * PS
    figures, _, log = simulate(tmp_path, sweep)
    assert clean(log), log
    assert figures["smp_duty_error_800_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["smp_duty_error_500_pct"] == pytest.approx(4.0, abs=0.05)
    assert figures["smp_duty_error_max_pct"] == pytest.approx(4.0, abs=0.05)


# Missing or garbled inputs

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Bsmp clk_smp", "Bsmp clk_late"), "no clk_smp vector"),
    (lambda text: text.replace("Vvdd vdd", "Vvdd vdd_late"), "no supply vector"),
    (lambda text: re.sub(r"Vtap17 tap17 0 pulse\(.*\)", "Vtap17 tap17 0 0", text),
     "tap17 does not rise"),
    (lambda text: re.sub(r"Vtap0 tap0 0 pulse\(.*\)", "Vtap0 tap0 0 1.8", text),
     "tap0 does not rise"),
], ids=["no clk_smp", "no supply", "tap 17 stuck low", "clk stuck high"])
def test_missing_or_garbled_input_reports_no_figure(tmp_path, edit, message):
    figures, _, log = simulate(tmp_path, edit=edit)
    assert not figures, figures
    assert message in log
    assert "no sweep figure is reported" in log


def test_testbench_uses_the_script():
    text = BENCH.read_text()
    assert "source $ROOT/benches/line_sweep.ctl" in text
    assert "smp_rise_max_ps" not in text
    assert "meas tran v_top" not in text
