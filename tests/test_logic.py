"""Tests of the logic bench's output parsing."""

import importlib.util
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

EXPECTED = ("cold_lock_tt_500mhz", "override_release_tt_800mhz", "tdc_all_ones")


def bench_output(verdicts, failures=None, extra=""):
    lines = ["logic bench: plant corners tt ss ff"]
    for name, verdict in verdicts:
        detail = "lock after 97 reference cycles" if verdict == "PASS" else "no lock"
        lines.append(f"CASE {name} {verdict}: {detail}")
    if failures is None:
        failures = sum(verdict == "FAIL" for _, verdict in verdicts)
    if extra:
        lines.append(extra)
    lines.append(f"failures = {failures}")
    lines.append("tb/cosal_logic_tb.sv:1118: $finish called at 72253401000 (1fs)")
    return "\n".join(lines) + "\n"


# Known answers

def test_counts_failed_cases():
    text = bench_output([("cold_lock_tt_500mhz", "PASS"), ("override_release_tt_800mhz", "FAIL"),
                         ("tdc_all_ones", "FAIL")])
    lines, failures = logic.parse_cases(text, EXPECTED)
    assert failures == 2
    assert lines[1] == "CASE override_release_tt_800mhz FAIL: no lock"


def test_all_pass():
    text = bench_output([(name, "PASS") for name in reversed(EXPECTED)])
    lines, failures = logic.parse_cases(text, EXPECTED)
    assert failures == 0
    assert len(lines) == 3


def test_case_line_without_detail():
    text = "CASE tdc_all_ones PASS\nfailures = 0\n"
    assert logic.parse_cases(text, ("tdc_all_ones",)) == (["CASE tdc_all_ones PASS"], 0)


def test_unknown_outputs():
    text = "reset test: resets released\nreset test: lock unknown\nunknown_outputs = 1\n"
    assert logic.parse_unknown(text) == 1
    assert logic.parse_unknown("unknown_outputs = 0\n") == 0


def test_case_list_matches_the_bench():
    source = (ROOT / "tb" / "cosal_logic_tb.sv").read_text()
    assert len(set(logic.CASES)) == len(logic.CASES) == 3 * len(logic.PCLK_CASES) - 2 + 5
    for name in ("harmonic_release_ss_800mhz", "lock_by_alternation_and_holds", "two_writes_10ns_apart",
                 "lock_at_fifth_decision", "written_offset_rst_n_reset_tt_800mhz"):
        assert f'"{name}"' in source
    assert "cold_lock_tt_800mhz_pclk25mhz" in logic.CASES
    assert "cal_fail_beyond_reach_ff_240mhz_pclk100mhz" in logic.CASES
    assert "cal_fail_beyond_reach_ff_240mhz_pclk200mhz" not in logic.CASES
    assert "restarts_pclk_4x_faster" in logic.CASES


# Smoke bench gate

def smoke_log(verdicts, totals=None):
    lines = ["reset test"]
    for name, verdict in verdicts:
        lines.append(f"{verdict} {name}: codes 6/5")
    passed = sum(verdict == "PASS" for _, verdict in verdicts)
    if totals is None:
        totals = (passed, len(verdicts) - passed)
    lines.append(f"{totals[0]} passed, {totals[1]} failed")
    return "\n".join(lines) + "\n"


def test_smoke_all_pass():
    text = smoke_log([("lock_alternate", "PASS"), ("cal_fail", "PASS"), ("restart", "PASS")])
    assert logic.smoke_gate(text, checks=3, misses={}) == []


def test_smoke_listed_miss_prints_and_passes():
    text = smoke_log([("lock_alternate", "PASS"), ("cal_fail", "FAIL"), ("restart", "PASS")])
    assert logic.smoke_gate(text, checks=3, misses={"cal_fail": "reason"}) == ["cal_fail"]


def test_smoke_unlisted_failure_fails():
    text = smoke_log([("lock_alternate", "FAIL"), ("cal_fail", "FAIL"), ("restart", "PASS")])
    with pytest.raises(logic.BenchError, match="lock_alternate"):
        logic.smoke_gate(text, checks=3, misses={"cal_fail": "reason"})


def test_smoke_listed_miss_that_passes_fails():
    text = smoke_log([("lock_alternate", "PASS"), ("cal_fail", "PASS"), ("restart", "PASS")])
    with pytest.raises(logic.BenchError, match="remove"):
        logic.smoke_gate(text, checks=3, misses={"cal_fail": "reason"})


@pytest.mark.parametrize("checks", [2, 4])
def test_smoke_check_count_must_match(checks):
    text = smoke_log([("lock_alternate", "PASS"), ("cal_fail", "PASS"), ("restart", "PASS")])
    with pytest.raises(logic.BenchError, match="expected"):
        logic.smoke_gate(text, checks=checks, misses={})


def test_smoke_no_checks_fails():
    with pytest.raises(logic.BenchError, match="no smoke checks"):
        logic.smoke_gate("0 passed, 0 failed\n", checks=0, misses={})
    with pytest.raises(logic.BenchError, match="no smoke checks"):
        logic.smoke_gate("", checks=31, misses={})


@pytest.mark.parametrize("totals", [(3, 0), (2, 0), None])
def test_smoke_totals_must_agree(totals):
    text = smoke_log([("lock_alternate", "PASS"), ("cal_fail", "FAIL"), ("restart", "PASS")], totals=totals)
    if totals is None:
        text = text.replace("2 passed, 1 failed\n", "")
    with pytest.raises(logic.BenchError, match="totals"):
        logic.smoke_gate(text, checks=3, misses={"cal_fail": "reason"})


def test_smoke_garbled_or_repeated_line_fails():
    text = smoke_log([("lock_alternate", "PASS"), ("restart", "PASS")]) + "PASS restart\n"
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.smoke_gate(text, checks=2, misses={})
    text = smoke_log([("restart", "PASS"), ("restart", "PASS")])
    with pytest.raises(logic.BenchError, match="twice"):
        logic.smoke_gate(text, checks=2, misses={})


def test_smoke_list_is_empty_today():
    assert logic.SMOKE_MISSES == {}
    assert logic.SMOKE_CHECKS == 31


# Missing or garbled input

def test_missing_case_fails():
    text = bench_output([("cold_lock_tt_500mhz", "PASS"), ("tdc_all_ones", "PASS")])
    with pytest.raises(logic.BenchError, match="override_release_tt_800mhz"):
        logic.parse_cases(text, EXPECTED)


@pytest.mark.parametrize("line", [
    "CASE cold_lock_tt_500mhz PAS",
    "CASE cold_lock_tt_500mhz",
    "CASE cold_lock_tt_500mhz PASS lock",
    "CASE cold_lock_tt_500mhz FAIL:",
    "CASE  cold_lock_tt_500mhz PASS",
])
def test_garbled_case_line_fails(line):
    text = bench_output([("override_release_tt_800mhz", "PASS"), ("tdc_all_ones", "PASS")], extra=line)
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_cases(text, EXPECTED)


def test_repeated_case_fails():
    text = bench_output([(name, "PASS") for name in EXPECTED] + [("tdc_all_ones", "FAIL")], failures=1)
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_cases(text, EXPECTED)


def test_unknown_case_fails():
    text = bench_output([(name, "PASS") for name in EXPECTED] + [("spare_case", "PASS")])
    with pytest.raises(logic.BenchError, match="unknown case"):
        logic.parse_cases(text, EXPECTED)


def test_failure_count_must_agree():
    text = bench_output([("cold_lock_tt_500mhz", "FAIL"), ("override_release_tt_800mhz", "PASS"),
                         ("tdc_all_ones", "PASS")], failures=0)
    with pytest.raises(logic.BenchError, match="1"):
        logic.parse_cases(text, EXPECTED)


def test_missing_failure_count_fails():
    text = "\n".join(f"CASE {name} PASS" for name in EXPECTED) + "\n"
    with pytest.raises(logic.BenchError, match="no failure count"):
        logic.parse_cases(text, EXPECTED)


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = \n",
    "unknown_outputs = x\n",
    "unknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_garbled_unknown_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_unknown(text)


def test_simulator_error_fails():
    result = subprocess.CompletedProcess([], 0, stdout="CASE tdc_all_ones PASS\n",
                                         stderr="VVP ERROR: %cmp/u operand width mismatch\n")
    with pytest.raises(logic.BenchError, match="VVP ERROR"):
        logic.check_run(result, "vvp of logic")
    crashed = subprocess.CompletedProcess([], 1, stdout="", stderr="")
    with pytest.raises(logic.BenchError, match="exited with 1"):
        logic.check_run(crashed, "vvp of logic")
