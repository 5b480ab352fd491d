"""Fit of the behavioural stand-ins to the block benches."""

import math

import numpy as np

from cosal.measure import MeasureError

# Values the block benches do not measure, kept from the first cut
UNFITTED = {
    "model_edge": 1e-12,
    "tdc_q_delay": 80e-12,
    "codereg_delay": 100e-12,
    "pd_base": 50e-12,
}

# Stand-in delays must lie in this range, or the bench that gave them is suspect
SHORTEST = 1e-12
STAGE_LONGEST = 300e-12


def _check(name, value, low, high):
    if not (math.isfinite(value) and low <= value <= high):
        raise MeasureError(f"{name} = {value * 1e12:.2f} ps lies outside "
                           f"{low * 1e12:g} to {high * 1e12:g} ps")
    return float(value)


def _median(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"no finite values for {name}")
    return float(np.median(values))


def line_tables(coarse_records, fine_records, period):
    """Tap, multiplexer, fine, output stage and receiver figures from the line bench.

    coarse_records hold every coarse code at fine 0 and fine_records every
    fine code at one coarse code, as read_line returns them, both at period.
    Every table is built so that the stand-in path, clk to the selected tap,
    through the multiplexer and fine stage to clk_smp, adds up to the
    measured path.
    """
    codes = sorted(record["coarse"] for record in coarse_records)
    if codes != list(range(32)) or any(record["fine"] for record in coarse_records):
        raise MeasureError("the coarse sweep must hold codes 0 to 31 at fine code 0")
    _fine_codes(fine_records)
    coarse_records = sorted(coarse_records, key=lambda record: record["coarse"])
    half = period / 2
    tables = {}

    for sense in ("rise", "fall"):
        # Stage delays, the median over every setting
        steps = np.array([np.diff(record[sense]["taps"]) for record in coarse_records +
                          fine_records])
        stages = [_check(f"coarse stage {k} {sense}", _median(steps[:, k - 1], "a stage"),
                         SHORTEST, STAGE_LONGEST) for k in range(1, 32)]
        tables[f"coarse_{sense}"] = stages
        reach = np.concatenate(([0.0], np.cumsum(stages)))

        # Multiplexer from the tap table's time of each selected tap
        tables[f"mux_{sense}"] = [
            _check(f"mux code {record['coarse']} {sense}",
                   record[sense]["mux"] - record[sense]["taps"][0] - reach[record["coarse"]],
                   SHORTEST, half)
            for record in coarse_records]

    # Fine stage and output stage at the same frequency
    tables.update(fine_table(fine_records, tables, period))

    # Receiver, from every setting
    records = coarse_records + fine_records
    tables["rx_delay"] = _check("rx delay", _median(
        [record["rise"]["taps"][0] - record["rise"]["input"] for record in records], "rx"),
        SHORTEST, half)
    tables["rx_skew"] = rx_skew(records, period)

    # Compare the stand-in path with every coarse setting's own clk_smp
    rise_reach = np.concatenate(([0.0], np.cumsum(tables["coarse_rise"])))
    tables["residual"] = max(
        abs(record["rise"]["sampler"] - record["rise"]["taps"][0] -
            (rise_reach[record["coarse"]] + tables["mux_rise"][record["coarse"]] +
             tables["fine_rise"][0] + tables["outbuf_rise"]))
        for record in coarse_records)
    return tables


def rx_skew(records, period):
    """Rise of clkb less half a period after the rise of clk, the median over the records."""
    half = period / 2
    return _check("rx skew", _median(
        [record["rise"]["complement"] - record["rise"]["taps"][0] - half
         for record in records], "rx skew"), -half / 2, half / 2)


def _fine_codes(fine_records):
    """The coarse code of a fine sweep, which must hold fine codes 0 to 15 at one coarse code."""
    fines = sorted(record["fine"] for record in fine_records)
    coarse = {record["coarse"] for record in fine_records}
    if fines != list(range(16)) or len(coarse) != 1:
        raise MeasureError("the fine sweep must hold fine codes 0 to 15 at one coarse code")
    return coarse.pop()


def fine_table(fine_records, tables, period):
    """Fine and output stage tables from a fine sweep at period.

    tables holds the tap and multiplexer tables of line_tables. Each fine
    code's delay is what is left of the path measured from clk to clk_smp at
    the sweep's coarse code once the tap and multiplexer tables and the
    output stage are taken off, so the stand-in path there adds up to the
    path measured at this frequency.
    """
    coarse = _fine_codes(fine_records)
    fine_records = sorted(fine_records, key=lambda record: record["fine"])
    half = period / 2
    result = {"fine_coarse": coarse}
    for sense in ("rise", "fall"):
        reach = np.concatenate(([0.0], np.cumsum(tables[f"coarse_{sense}"])))
        before = reach[coarse] + tables[f"mux_{sense}"][coarse]

        # Output stage at fine code 0
        first = fine_records[0][sense]
        outbuf = _check(f"outbuf {sense}", first["sampler"] - first["fine"], SHORTEST, half)
        result[f"outbuf_{sense}"] = outbuf
        result[f"fine_{sense}"] = [
            _check(f"fine code {record['fine']} {sense}",
                   record[sense]["sampler"] - record[sense]["taps"][0] - before - outbuf,
                   SHORTEST, half)
            for record in fine_records]
    result["outbuf_edge"] = _check("outbuf rise edge", fine_records[0]["rise"]["edge"],
                                   SHORTEST, half)
    result["outbuf_edge_fall"] = _check("outbuf fall edge", fine_records[0]["fall"]["edge"],
                                        SHORTEST, half)
    return result


def parameters(line, tdc_instant, pd_thresholds, divider):
    """Stand-in parameters in seconds, by name, from the block figures.

    line is from line_tables, tdc_instant the TDC's sampling instant after
    clkb, pd_thresholds (early, late, valid) from read_pd and divider the
    dict of read_div8.
    """
    params = dict(UNFITTED)
    params["rx_delay"] = line["rx_delay"]
    params["rx_skew"] = line["rx_skew"]
    for k in range(1, 32):
        params[f"coarse_rise{k}"] = line["coarse_rise"][k - 1]
        params[f"coarse_fall{k}"] = line["coarse_fall"][k - 1]
    for code in range(32):
        params[f"mux_rise{code}"] = line["mux_rise"][code]
        params[f"mux_fall{code}"] = line["mux_fall"][code]
    for code in range(16):
        params[f"fine_rise{code}"] = line["fine_rise"][code]
        params[f"fine_fall{code}"] = line["fine_fall"][code]
    params["outbuf_delay"] = line["outbuf_rise"]
    params["outbuf_fall"] = line["outbuf_fall"]

    # The stand-in ramps from rail to rail, so its 20-80% time is 0.6 of the ramp
    params["outbuf_edge"] = line["outbuf_edge"] / 0.6
    params["outbuf_edge_fall"] = line["outbuf_edge_fall"] / 0.6
    params["tdc_clock_delay"] = _check("tdc clock delay", tdc_instant, 3e-12, STAGE_LONGEST * 2)

    # The detector's thresholds are fb after ref: early below the first, late above the second
    early, late, valid = pd_thresholds
    params["pd_offset"] = (early + late) / 2
    params["pd_deadzone"] = late - early
    params["pd_delay"] = _check("pd delay", valid - params["pd_base"], 3e-12, 1e-9)

    params["div8_sample"] = _check("div8 capture", divider["capture"], -200e-12, 200e-12)
    params["div8_clock_delay"] = _check("div8 clock delay", divider["clock"], 10e-12, 1e-9)
    params["div8_ld_rise"] = _check("div8 ld rise", divider["load_rise"], 10e-12, 1e-9)
    params["div8_ld_fall"] = _check("div8 ld fall", divider["load_fall"], 10e-12, 1e-9)
    params["div8_q_delay"] = _check("div8 output delay", divider["output"], 10e-12, 1e-9)
    check_gates(params)
    return params


def check_gates(params):
    """Raise when a parameter would leave a stand-in gate a delay under 1 ps.

    The expressions are those of the stand-ins under model/, which subtract
    their bridges and 1 ps gates from each fitted delay.
    """
    edge = params["model_edge"]
    late = max(params["div8_sample"], 0.0)
    gates = {
        "coarse stage 1": min(params["coarse_rise1"], params["coarse_fall1"]) - 1e-12 - edge / 2,
        "outbuf rise": params["outbuf_delay"] - params["outbuf_edge"] / 2 - 1e-12,
        "outbuf fall": params["outbuf_fall"] - params["outbuf_edge_fall"] / 2 - 1e-12,
        "tdc driver": params["tdc_clock_delay"] - 2e-12,
        "pd ref clock": params["pd_base"] + params["pd_offset"] - params["pd_deadzone"] / 2,
        "pd fb clock": params["pd_base"] - params["pd_offset"] - params["pd_deadzone"] / 2,
        "pd latch": params["pd_delay"] - 2e-12,
        "div8 clock": params["div8_clock_delay"] - late - 4e-12 - edge / 2,
        "div8 ld": min(params["div8_ld_rise"], params["div8_ld_fall"]) - late - 5e-12 - edge / 2,
        "div8 output": params["div8_q_delay"] - late - 2e-12 - edge / 2,
    }
    for code in range(32):
        gates[f"mux code {code}"] = min(params[f"mux_rise{code}"],
                                        params[f"mux_fall{code}"]) - 2e-12 - edge / 2
    for code in range(16):
        gates[f"fine code {code}"] = min(params[f"fine_rise{code}"],
                                         params[f"fine_fall{code}"]) - 4e-12 - edge / 2
    for name, delay in gates.items():
        if not delay >= 1e-12:
            raise MeasureError(f"the fit leaves the stand-in's {name} a delay of "
                               f"{delay * 1e12:.2f} ps")


def figures(params):
    """Summary figures of a fit, in ps."""
    rise = [params[f"coarse_rise{k}"] for k in range(1, 32)]
    fine = [params[f"fine_rise{code}"] for code in range(16)]
    return {
        "fit_tap_step_mean_ps": np.mean(rise) * 1e12,
        "fit_tap_step_min_ps": min(rise) * 1e12,
        "fit_tap_step_max_ps": max(rise) * 1e12,
        "fit_fine_lsb_ps": (fine[15] - fine[0]) / 15 * 1e12,
        "fit_fine_range_ps": (fine[15] - fine[0]) * 1e12,
        "fit_mux_delay_ps": params["mux_rise1"] * 1e12,
        "fit_outbuf_delay_ps": params["outbuf_delay"] * 1e12,
        "fit_outbuf_edge_ps": params["outbuf_edge"] * 0.6 * 1e12,
        "fit_rx_delay_ps": params["rx_delay"] * 1e12,
        "fit_rx_skew_ps": params["rx_skew"] * 1e12,
        "fit_tdc_delay_ps": params["tdc_clock_delay"] * 1e12,
        "fit_pd_offset_ps": params["pd_offset"] * 1e12,
        "fit_pd_deadzone_ps": max(params["pd_deadzone"], 0.0) * 1e12,
        "fit_div8_capture_ps": params["div8_sample"] * 1e12,
        "fit_div8_clock_ps": params["div8_clock_delay"] * 1e12,
        "fit_div8_ld_ps": params["div8_ld_rise"] * 1e12,
    }


def write_params(path, params, corner, source):
    """Write the parameters as .param lines, in ps."""
    lines = [f"* Stand-in parameters, fitted at {corner}",
             f"* Written by {source}. Values are in ps.", ""]
    groups = [
        ("bridge edge between stand-ins", ["model_edge"]),
        ("receiver", ["rx_delay", "rx_skew"]),
        ("coarse line, rise and fall of each stage", [f"coarse_rise{k}" for k in range(1, 32)] +
         [f"coarse_fall{k}" for k in range(1, 32)]),
        ("TDC", ["tdc_clock_delay", "tdc_q_delay"]),
        ("code register", ["codereg_delay"]),
        ("multiplexer, from clk plus the tap table to its output, for each code",
         [f"mux_rise{code}" for code in range(32)] + [f"mux_fall{code}" for code in range(32)]),
        ("fine stage, for each code", [f"fine_rise{code}" for code in range(16)] +
         [f"fine_fall{code}" for code in range(16)]),
        ("output stage, delays to half supply and rail-to-rail ramps",
         ["outbuf_delay", "outbuf_fall", "outbuf_edge", "outbuf_edge_fall"]),
        ("phase detector", ["pd_base", "pd_offset", "pd_deadzone", "pd_delay"]),
        ("divider", ["div8_sample", "div8_clock_delay", "div8_ld_rise", "div8_ld_fall",
                     "div8_q_delay"]),
    ]
    written = set()
    for label, names in groups:
        lines.append(f"* {label}")
        for start in range(0, len(names), 4):
            chunk = names[start:start + 4]
            lines.append(".param " + " ".join(f"{name}={params[name] * 1e12:.3f}p"
                                              for name in chunk))
            written.update(chunk)
        lines.append("")
    missing = set(params) - written
    if missing:
        raise ValueError(f"parameters with no group: {', '.join(sorted(missing))}")
    path.write_text("\n".join(lines))
