"""Tests of the detector bench's threshold search."""

import pathlib
import re

import pytest
from spice_case import run_case

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "pd_search.sp"
BENCH = ROOT / "benches" / "pd.sp"

PS = 1e-12
RESOLUTION = 0.2 * PS
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def search(folder, early_at, late_at, edit=None):
    """Run the search on a stand-in detector with thresholds early_at and late_at (ps)."""
    fields = {"early_at": f"{early_at}p", "late_at": f"{late_at}p"}
    stdout, log = run_case(folder, DECK, fields, edit, edit_must_change=edit is not None)
    figures = {name: float(value) for name, value in FIGURE.findall(stdout)}
    return figures, log


# Known thresholds

@pytest.mark.parametrize("early_at, late_at", [
    (-4.3, -1.9),
    (-1.2, 2.6),
    (3.1, 3.7),
    (-17.5, -8.0),
    (-2.0, 9.1),
    (13.3, 21.7),
], ids=["both negative", "about zero", "both positive", "far out", "late outside the first span",
        "both past twice the first span"])
def test_known_thresholds(tmp_path, early_at, late_at):
    figures, log = search(tmp_path, early_at, late_at)
    assert figures["search_ok"] == 1, log
    assert figures["early_th"] == pytest.approx(early_at * PS, abs=RESOLUTION / 2)
    assert figures["late_th"] == pytest.approx(late_at * PS, abs=RESOLUTION / 2)


def test_widens_only_when_a_threshold_is_outside(tmp_path):
    (tmp_path / "inside").mkdir()
    (tmp_path / "outside").mkdir()
    _, inside = search(tmp_path / "inside", -4.3, -1.9)
    _, outside = search(tmp_path / "outside", -2.0, 9.1)
    assert "the search widens" not in inside
    assert outside.count("the search widens") == 1


def test_threshold_past_the_widest_span_fails(tmp_path):
    figures, log = search(tmp_path, -2.0, 27.0)
    assert figures.get("search_ok") == 0, log
    assert "search failed" in log
    assert log.count("the search widens") == 2


def test_reads_the_sixth_cycle(tmp_path):
    figures, log = search(tmp_path, -4.3, -1.9)
    assert figures["search_ok"] == 1, log
    assert all(" early 1, late 1" not in line for line in log.splitlines())


# Detectors that decide wrongly, and missing inputs

@pytest.mark.parametrize("early_at, late_at, edit", [
    (-4.3, -1.9, lambda text: text.replace("Bearly early 0", "Bearly late_x 0")
                                  .replace("Blate late 0", "Blate early 0")
                                  .replace("Bearly late_x 0", "Bearly late 0")),
    (-4.3, -1.9, lambda text: re.sub(r"(?m)^Bearly early 0 .*$", "Vearly early 0 1.8", text)),
    (-4.3, -1.9, lambda text: re.sub(r"(?m)^Blate late 0 .*$", "Vlate late 0 0", text)),
    (-1.9, -4.3, None),
    (-4.3, -1.9, lambda text: re.sub(r"(?m)^Vfb clk_smp 0 .*$", "Vfb clk_smp 0 0", text)),
    (-4.3, -1.9, lambda text: text.replace("Blate late 0", "Blate late_gone 0")),
    (-4.3, -1.9, lambda text: text.replace("skew + tdf - ramp/2", "skew - ramp/2")),
], ids=["outputs swapped", "early stuck high", "late stuck low", "both asserted between",
        "fb stuck low", "no late", "fb ignores the search"])
def test_bad_detector_fails(tmp_path, early_at, late_at, edit):
    figures, log = search(tmp_path, early_at, late_at, edit)
    assert figures.get("search_ok") == 0, log
    assert "search failed" in log


def test_testbench_uses_the_script():
    text = BENCH.read_text()
    assert "source $ROOT/benches/pd_search.ctl" in text
    assert "set readcycle = 6" in text
