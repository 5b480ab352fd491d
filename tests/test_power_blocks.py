"""Tests of the power-by-block deck's supply split."""

import importlib.util
import pathlib

import pytest

from cosal.measure import MeasureError

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "model" / "power_blocks.py"
spec = importlib.util.spec_from_file_location("power_blocks", SCRIPT)
power_blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_blocks)

LINE = """title
Xrx in_p in_n clk clkb mux0 vdd 0 cosal_rx
Xcoarse clk tap1
+ tap2 vdd 0 cosal_coarse
Xmux mux0 tap1 sel0 mux_out vdd 0 cosal_mux
Xfine mux_out ftq0 fine_out vdd 0 cosal_fine
Xoutbuf fine_out clk_smp vdd 0 cosal_outbuf
Xtdc clk clkb tdc_en q0 vdd 0 cosal_tdc
Xcodereg cg0 mux_out ld init sel0 vdd 0 cosal_codereg
XMbalance_p balance clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
"""


def test_each_cell_gets_its_own_supply():
    lines = power_blocks.logical_lines("\n".join(power_blocks.split_supplies(LINE)))
    cells = {line.split()[-1]: line.split() for line in lines if line.startswith("X")}
    for cell in power_blocks.LINE_CELLS:
        assert cells[f"cosal_{cell}"][-3] == f"vdd_{cell}"
    assert "tap2 vdd_coarse 0 cosal_coarse" in " ".join(cells["cosal_coarse"])


def test_copies_stay_on_the_main_supply():
    lines = power_blocks.split_supplies(LINE)
    assert "XMbalance_p balance clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15" in lines


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="mux"):
        power_blocks.split_supplies(LINE.replace("cosal_mux", "other_mux"))


def test_cell_without_vdd_pin_fails():
    with pytest.raises(MeasureError, match="Xfine"):
        power_blocks.split_supplies(LINE.replace("fine_out vdd 0 cosal_fine",
                                                 "fine_out 0 vdd cosal_fine"))
