"""Tests that the stand-ins under model/ delay edges as their parameters say."""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from cosal import fit, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
PS = 1e-12
VDD = 1.8

# A bridge sees a crossing up to one time step late
TOLERANCE = 0.6e-12


@pytest.fixture(autouse=True)
def ngspice_present():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the stand-ins can't be simulated")


def parameters():
    """A full parameter set with uneven tables, so a swapped entry shows."""
    params = dict(fit.UNFITTED)
    params.update(rx_delay=190 * PS, rx_skew=2 * PS, tdc_clock_delay=185 * PS,
                  outbuf_delay=120 * PS, outbuf_fall=85 * PS, outbuf_edge=180 * PS,
                  outbuf_edge_fall=100 * PS, pd_offset=-1 * PS, pd_deadzone=4 * PS,
                  pd_delay=250 * PS, div8_sample=10 * PS, div8_clock_delay=290 * PS,
                  div8_ld_rise=330 * PS, div8_ld_fall=390 * PS, div8_q_delay=280 * PS)
    for k in range(1, 32):
        params[f"coarse_rise{k}"] = (60 + k + 3 * (k % 4)) * PS
        params[f"coarse_fall{k}"] = (55 + k) * PS
    for code in range(32):
        params[f"mux_rise{code}"] = (100 + 2 * code) * PS
        params[f"mux_fall{code}"] = (90 + code) * PS
    for code in range(16):
        params[f"fine_rise{code}"] = (120 + 9 * code + (code % 3)) * PS
        params[f"fine_fall{code}"] = (90 + 4 * code) * PS
    return params


def simulate(tmp_path, params, netlist, waves, stop):
    fit.write_params(tmp_path / "params.sp", params, "tt", "a test")
    deck = ["Stand-in test", f".include {tmp_path / 'params.sp'}", f".param vdd={VDD}",
            "Vdd vdd 0 {vdd}"] + netlist + [
        ".control", f"tran 0.5p {stop:g} 0 0.5p", "set wr_singlescale",
        "wrdata out.txt " + " ".join(waves), ".endc", ".end"]
    (tmp_path / "test.cir").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "test.cir"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.read_wrdata(tmp_path / "out.txt", vectors=len(waves))


def first(time, value, edge, after=0.0):
    return measure.edge_times(time, value, VDD / 2, edge, after)[0]


def level(code, bits):
    return [f"Vcode{code}_{i} ftq{code}_{i} 0 {VDD if i < bits else 0}" for i in range(15)]


def test_fine_stand_in_takes_each_code_from_its_table(tmp_path):
    params = parameters()
    codes = [0, 1, 7, 15]
    netlist = [f".include {ROOT / 'model' / 'cosal_fine_model.sp'}",
               "Vin in 0 PULSE(0 1.8 1n 1p 1p 2.5n 5n)"]
    for code in codes:
        netlist += level(code, code)
        netlist.append(f"Xfine{code} in " + " ".join(f"ftq{code}_{i}" for i in range(15)) +
                       f" out{code} vdd 0 cosal_fine_model")
    time, values = simulate(tmp_path, params, netlist,
                            ["v(in)"] + [f"v(out{code})" for code in codes], 9e-9)
    start = first(time, values[0], "rise", 3e-9)
    end = first(time, values[0], "fall", 3e-9)
    for code, out in zip(codes, values[1:]):
        assert first(time, out, "fall", start) - start == pytest.approx(
            params[f"fine_rise{code}"], abs=TOLERANCE)
        assert first(time, out, "rise", end) - end == pytest.approx(
            params[f"fine_fall{code}"], abs=TOLERANCE)


def test_fine_stand_in_follows_a_falling_table(tmp_path):
    params = parameters()
    for code in range(16):
        params[f"fine_rise{code}"] = (260 - 9 * code) * PS
    netlist = [f".include {ROOT / 'model' / 'cosal_fine_model.sp'}",
               "Vin in 0 PULSE(0 1.8 1n 1p 1p 2.5n 5n)"]
    for code in (0, 15):
        netlist += level(code, code)
        netlist.append(f"Xfine{code} in " + " ".join(f"ftq{code}_{i}" for i in range(15)) +
                       f" out{code} vdd 0 cosal_fine_model")
    time, (clock, low, high) = simulate(tmp_path, params, netlist,
                                        ["v(in)", "v(out0)", "v(out15)"], 9e-9)
    start = first(time, clock, "rise", 3e-9)
    assert first(time, high, "fall", start) < first(time, low, "fall", start)


def test_coarse_and_mux_stand_ins_add_up_the_tables(tmp_path):
    params = parameters()
    taps = " ".join(f"tap{i}" for i in range(1, 32))
    selects = " ".join(f"sel{i}" for i in range(32))
    code = 13
    netlist = [f".include {ROOT / 'model' / 'cosal_coarse_model.sp'}",
               f".include {ROOT / 'model' / 'cosal_mux_model.sp'}",
               "Vclk clk 0 PULSE(0 1.8 1n 1p 1p 2.5n 5n)",
               f"Xcoarse clk {taps} vdd 0 cosal_coarse_model",
               f"Xmux clk {taps} {selects} out vdd 0 cosal_mux_model"]
    netlist += [f"Vsel{i} sel{i} 0 {VDD if i == code else 0}" for i in range(32)]
    time, (clock, tap5, tap31, out) = simulate(
        tmp_path, params, netlist, ["v(clk)", "v(tap5)", "v(tap31)", "v(out)"], 12e-9)
    start = first(time, clock, "rise", 3e-9)
    reach = np.cumsum([params[f"coarse_rise{k}"] for k in range(1, 32)])
    assert first(time, tap5, "rise", start) - start == pytest.approx(reach[4], abs=TOLERANCE)
    assert first(time, tap31, "rise", start) - start == pytest.approx(reach[30], abs=TOLERANCE)
    assert first(time, out, "rise", start) - start == pytest.approx(
        reach[code - 1] + params[f"mux_rise{code}"], abs=TOLERANCE)


@pytest.mark.parametrize("shift,early,late", [(-5, 1, 0), (-1, 0, 0), (3, 0, 1)])
def test_detector_stand_in_thresholds(tmp_path, shift, early, late):
    # offset -1 ps and dead zone 4 ps: early below fb - ref = -3 ps, late above +1 ps
    params = parameters()
    netlist = [f".include {ROOT / 'model' / 'cosal_pd_model.sp'}",
               "Vref ref 0 PULSE(0 1.8 1n 1p 1p 2.5n 5n)",
               f"Vfb fb 0 PULSE(0 1.8 {1e-9 + shift * PS:g} 1p 1p 2.5n 5n)",
               "Xpd ref fb early late vdd 0 cosal_pd_model"]
    time, (decided_early, decided_late) = simulate(tmp_path, params, netlist,
                                                   ["v(early)", "v(late)"], 9e-9)
    at = np.searchsorted(time, 8.5e-9)
    assert int(decided_early[at] > VDD / 2) == early
    assert int(decided_late[at] > VDD / 2) == late


def test_divider_stand_in_timing(tmp_path):
    params = parameters()
    netlist = [f".include {ROOT / 'model' / 'cosal_div8_model.sp'}",
               "Vclk in 0 PULSE(0 1.8 1n 1p 1p 0.625n 1.25n)",
               "Vearly early 0 1.8", "Vlate late 0 0",
               "Xdiv in early late clk_ctl early_q late_q ld vdd 0 cosal_div8_model"]
    time, (clock, controller, load) = simulate(tmp_path, params, netlist,
                                               ["v(in)", "v(clk_ctl)", "v(ld)"], 30e-9)
    rises = measure.crossings(time, clock, VDD / 2, "rise")
    tick = first(time, controller, "rise", 12e-9)
    launch = rises[rises < tick][-1]
    assert tick - launch == pytest.approx(params["div8_clock_delay"], abs=TOLERANCE)
    load_rise = first(time, load, "rise", tick)
    assert load_rise - rises[rises < load_rise][-1] == pytest.approx(params["div8_ld_rise"],
                                                                     abs=TOLERANCE)
    assert np.searchsorted(rises, load_rise) - np.searchsorted(rises, tick) == 2
