"""Tests of the line testbench's fine range figures."""

import pathlib
import re

import pytest
from spice_case import run_case

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "line_fine.sp"
BENCH = ROOT / "benches" / "line.sp"

FIGURE = re.compile(r"^(fine_\w+)\s*=\s*(\S+)\s*$", re.M)


def figures_of(folder, code0, code1, step, edit=None):
    fields = {"range_code0": code0, "range_code1": code1, "step_max": step}
    stdout, log = run_case(folder, DECK, fields, edit, edit_must_change=edit is not None)
    return {name: float(value) for name, value in FIGURE.findall(stdout)}, log


@pytest.mark.parametrize("code0, code1", [("122.0", "127.5"), ("127.5", "122.0")],
                         ids=["code 0 smaller", "code 1 smaller"])
def test_smaller_range_and_larger_lsb(tmp_path, code0, code1):
    figures, log = figures_of(tmp_path, code0, code1, "104.0")
    assert figures["fine_range_code0_ps"] == pytest.approx(float(code0))
    assert figures["fine_range_code1_ps"] == pytest.approx(float(code1))
    assert figures["fine_range_ps"] == pytest.approx(122.0)
    assert figures["fine_lsb_ps"] == pytest.approx(127.5 / 15)
    assert figures["fine_range_steps"] == pytest.approx(122.0 / 104.0)


@pytest.mark.parametrize("code0, code1, step, edit", [
    ("122.0", "127.5", "104.0", lambda text: text.replace("set range_code0 = 122.0\n", "")),
    ("range_lost", "127.5", "104.0", None),
    ("122.0", "127.5", "0", None),
], ids=["code 0 missing", "code 0 garbled", "no coarse step"])
def test_bad_input_gives_no_steps(tmp_path, code0, code1, step, edit):
    figures, log = figures_of(tmp_path, code0, code1, step, edit)
    assert "fine_range_steps" not in figures, log


def test_testbench_uses_the_script():
    text = BENCH.read_text()
    assert "source $ROOT/benches/line_fine.ctl" in text
    assert "fine_range_steps =" not in text
