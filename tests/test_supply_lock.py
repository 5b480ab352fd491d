"""Tests of the supply testbench's lock search."""

import pathlib
import re

import pytest
from spice_case import run_case

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "supply_lock.sp"
BENCH = ROOT / "benches" / "supply.sp"

STEP = 84
LSB = 8

FIGURE = re.compile(r"^(lock_\w+) = (\S+)\s*$", re.M)
PROBE = re.compile(r"^supply: code (\d+), fine (\d+), path", re.M)


def search(folder, start, base, step=STEP, lsb=LSB, edit=None):
    """Run the search on a path of base + code * step + fine * lsb picoseconds."""
    fields = {"start": str(start), "base": f"{base}p", "step": f"{step}p", "lsb": f"{lsb}p"}
    stdout, log = run_case(folder, DECK, fields, edit)
    figures = {name: float(value) for name, value in FIGURE.findall(stdout)}
    probes = [(int(code), int(fine)) for code, fine in PROBE.findall(stdout)]
    return figures, probes, log


# Known lock codes

@pytest.mark.parametrize("base, fine, path", [(403, 12, 1003), (405, 11, 997)],
                         ids=["upper code nearer", "lower code nearer"])
def test_nearest_fine_code(tmp_path, base, fine, path):
    figures, probes, log = search(tmp_path, 6, base)
    assert figures["lock_code"] == 6, log
    assert figures["lock_fine"] == fine
    assert figures["lock_path_ps"] == pytest.approx(path, abs=0.05)
    assert len(probes) <= 5


def test_coarse_moves_up_until_the_fine_range_reaches(tmp_path):
    figures, probes, log = search(tmp_path, 4, 403)
    assert (figures["lock_code"], figures["lock_fine"]) == (6, 12), log
    assert sorted({code for code, _ in probes}) == [4, 5, 6]
    assert (5, 15) in probes


def test_coarse_moves_down_until_the_fine_range_reaches(tmp_path):
    figures, probes, log = search(tmp_path, 9, 403)
    assert (figures["lock_code"], figures["lock_fine"]) == (7, 1), log
    assert figures["lock_path_ps"] == pytest.approx(999, abs=0.05)
    assert (8, 0) in probes


def test_gap_between_coarse_codes_keeps_the_nearest_probe(tmp_path):
    figures, probes, log = search(tmp_path, 6, 420, lsb=2)
    assert (figures["lock_code"], figures["lock_fine"]) == (7, 0), log
    assert figures["lock_path_ps"] == pytest.approx(1008, abs=0.05)
    assert "nearest probe stands" in log
    assert len(probes) <= 10


def test_end_of_the_line_keeps_the_nearest_probe(tmp_path):
    figures, probes, log = search(tmp_path, 31, 0, step=20)
    assert (figures["lock_code"], figures["lock_fine"]) == (31, 15), log
    assert figures["lock_path_ps"] == pytest.approx(740, abs=0.05)


# Missing or garbled inputs

@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Vsmp clk_smp", "Vsmp clk_late"),
    lambda text: text.replace("Vclk clk 0", "Vclk clk_early 0"),
    lambda text: re.sub(r"(?m)^Vsmp clk_smp 0 .*$", "Vsmp clk_smp 0 0.3", text),
], ids=["no clk_smp", "no clk", "clk_smp stuck low"])
def test_missing_edge_finds_no_code(tmp_path, edit):
    figures, probes, log = search(tmp_path, 6, 403, edit=edit)
    assert figures["lock_code"] == -1, log
    assert figures["lock_fine"] == -1
    assert "no rise of clk and clk_smp" in log


def test_testbench_uses_the_script():
    text = BENCH.read_text()
    assert "source $ROOT/benches/supply_lock.ctl" in text
    assert "alterparam fine = $lock_fine" in text
    assert text.index("supply_lock.ctl") < text.index("supply_jitter.ctl")
