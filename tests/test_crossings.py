"""Tests of the crossing record's log reader."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

CASE = ROOT / "tests" / "cases" / "crossings.log"


def test_values_with_their_units_and_signs():
    verdicts, status = crossings.parse_log(CASE)
    assert status == "1"
    assert verdicts["delay_min"]["value"] == 544.746
    assert verdicts["delay_min"]["passed"]
    assert verdicts["smp_peak"]["value"] == 0.316104
    assert not verdicts["smp_peak"]["passed"]
    assert verdicts["pd_offset_budget"]["value"] == -6.39525
    assert verdicts["fine_lsb"]["value"] == 0.83


def test_a_row_with_no_value_fails_and_reads_none():
    verdicts, _ = crossings.parse_log(CASE)
    row = verdicts["codereg_init_800"]
    assert row["value"] is None
    assert not row["passed"]
    assert crossings.format_value(row["value"]) == "no value"


def test_an_unread_line_gives_no_verdict():
    verdicts, _ = crossings.parse_log(CASE)
    assert set(verdicts) == {"delay_min", "smp_peak", "pd_offset_budget", "fine_lsb",
                             "codereg_init_800"}


def test_a_missing_log_reads_as_no_log(tmp_path):
    verdicts, status = crossings.parse_log(tmp_path / "none.log")
    assert verdicts == {}
    assert status == "no log"
