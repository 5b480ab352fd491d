"""Tests of the crossings record's reading of signoff sim logs."""

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

FIRST = """row delay_min, met on the schematic: 562.8 ps (at most 575) at ss_cold
row codereg_loads_800, not measured: 1 of 1 runs gave no value: ngspice had not finished
exit = 1
"""
RERUN = """row codereg_loads_800, missed on the schematic: 2 loads (at most 0) at ss_cold
exit = 1
"""


def write(folder, name, text):
    (folder / name).write_text(text)


def test_rerun_replaces_only_its_rows(tmp_path):
    write(tmp_path, "ss_cold.log", FIRST)
    write(tmp_path, "ss_cold.codereg.log", RERUN)
    write(tmp_path, "ff_hot_low.codereg.log", FIRST)
    logs = crossings.crossing_logs(tmp_path, "ss_cold")
    assert [path.name for path in logs] == ["ss_cold.log", "ss_cold.codereg.log"]
    verdicts, statuses = crossings.merge_logs(logs)
    assert verdicts["delay_min"]["passed"] and verdicts["delay_min"]["value"] == 562.8
    assert not verdicts["codereg_loads_800"]["passed"]
    assert verdicts["codereg_loads_800"]["value"] == 2
    assert statuses == {"ss_cold.log": "1", "ss_cold.codereg.log": "1"}


def test_rerun_order_is_by_name(tmp_path):
    write(tmp_path, "ss_cold.log", RERUN)
    write(tmp_path, "ss_cold.b.log", FIRST)
    write(tmp_path, "ss_cold.a.log", RERUN)
    verdicts, _ = crossings.merge_logs(crossings.crossing_logs(tmp_path, "ss_cold"))
    assert verdicts["codereg_loads_800"]["state"] == "not measured"


def test_missing_first_log_is_reported(tmp_path):
    verdicts, statuses = crossings.merge_logs(crossings.crossing_logs(tmp_path, "ss_cold"))
    assert verdicts == {}
    assert statuses == {"ss_cold.log": "no log"}


def test_garbled_row_line_gives_no_verdict(tmp_path):
    write(tmp_path, "ss_cold.log", "row delay_min met 562.8 ps\nexit = 0\n")
    verdicts, statuses = crossings.merge_logs(crossings.crossing_logs(tmp_path, "ss_cold"))
    assert verdicts == {} and statuses["ss_cold.log"] == "0"
