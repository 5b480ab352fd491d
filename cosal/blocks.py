"""Block testbenches for the model fit."""

import pathlib

import numpy as np

from cosal import measure
from cosal.bench import bus, wrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
START = 0.2e-9
INPUT_EDGE = 60e-12 / 0.6
TAPS = ["clk"] + [f"tap{i}" for i in range(1, 32)]

# Line: each code setting is held for LINE_HOLD cycles, and as many more as a deck
# skips before its measured cycle, after LINE_SETTLE
LINE_SETTLE = 3
LINE_HOLD = 2
LINE_READY = 0.2e-9

# Run on past the last setting, so that its edge still reaches the last tap at ss
LINE_TAIL = 4e-9
FINE_COARSE = 1

# TDC: tap edges 20 ps apart, slipping 4 ps a cycle against clkb
TDC_SPACING = 20e-12
TDC_SLIP = 4e-12
TDC_FIRST = 3
TDC_SAMPLES = 6
TDC_CENTRE = 150e-12
TDC_EDGE = 100e-12
TDC_APERTURE = 25e-12

# Divider: decision edges at one offset from the clock edge for every eight cycles
DIV8_OFFSETS = [x * 1e-12 for x in range(-100, 181, 20)]
DIV8_LATE_SHIFT = 10e-12
DIV8_SETTLE = 8
DIV8_EDGE = 50e-12
DIV8_SPREAD = 40e-12


def inverter(name, node, pmos, nmos, nmos_length=0.15):
    """An inverter whose gates load node, with junctions as the cells draw them."""
    def device(kind, width, length, rail):
        area = 0.29 * width
        return (f"XM{name}_{kind[0]} {name} {node} {rail} {rail} sky130_fd_pr__{kind}_01v8 "
                f"W={width:g} L={length:g} ad={area:.4g} as={area:.4g} "
                f"pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}")
    return [device("pfet", pmos, 0.15, "vdd"), device("nfet", nmos, nmos_length, "0")]


def detector_input(name, node):
    """The detector's input inverter, or its balance copy, with gates on node."""
    return [f"XM{name}_p {name} {node} vdd vdd sky130_fd_pr__pfet_01v8_lvt "
            "W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
            f"XM{name}_n {name} {node} 0 0 sky130_fd_pr__nfet_01v8 "
            "W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58"]


def driver(name, source, node, pmos, nmos):
    """An inverter that drives node from source, with the output's junctions."""
    def device(kind, width, rail):
        area = 0.29 * width
        return (f"XM{name}_{kind[0]} {node} {source} {rail} {rail} sky130_fd_pr__{kind}_01v8 "
                f"W={width:g} L=0.15 ad={area:.4g} as={area:.4g} "
                f"pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}")
    return [device("pfet", pmos, "vdd"), device("nfet", nmos, "0")]


def pwl(vdd, first, changes, edge=INPUT_EDGE):
    """PWL text for a logic level that starts at first and changes at the given times."""
    points = [(0.0, first)]
    level = first
    for when, new in changes:
        if new != level:
            points += [(when, level), (when + edge, new)]
            level = new
    return "PWL(" + " ".join(f"{t:.6g} {vdd * v:g}" for t, v in points) + ")"


def control(waves, stop, step, name):
    """Run one transient and write the waves to name.txt."""
    return ["", ".control", wrap("save " + " ".join(waves)),
            f"tran {step:g} {stop:g} 0 {step:g}",
            "set wr_singlescale", "set wr_vecnames",
            wrap(f"wrdata {name}.txt " + " ".join(waves)), "rusage everything",
            ".endc", ".end"]


def forwarded_clock(period):
    """The input clock as the loop bench drives it, 50 ohm and 100 fF pads a side."""
    high = period / 2 - INPUT_EDGE
    return [
        "* forwarded clock, 400 mV p-p a side around 0.9 V",
        f"Vclk_p clock_p 0 PULSE(0.7 1.1 {START:g} {INPUT_EDGE:g} {INPUT_EDGE:g} {high:g} "
        f"{period:g})",
        f"Vclk_n clock_n 0 PULSE(1.1 0.7 {START:g} {INPUT_EDGE:g} {INPUT_EDGE:g} {high:g} "
        f"{period:g})",
        "* hold both inputs at 0.9 V for the operating point, so the receiver's",
        "* coupling capacitors start charged to the mean, then step to the first level",
        "Vstart_p source_p clock_p PULSE(0.2 0 0 1p 1p 1 2)",
        "Vstart_n source_n clock_n PULSE(-0.2 0 0 1p 1p 1 2)",
        "XRsource_p source_p in_p sky130_fd_pr__res_generic_po w=2 l=2.02",
        "XRsource_n source_n in_n sky130_fd_pr__res_generic_po w=2 l=2.02",
        "XCpad_p in_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
        "XCpad_n in_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92",
    ]


def clkb_loads():
    """What clkb drives in cosal_analog besides the TDC."""
    return (["Cwclkb clkb 0 12f $ wire, estimate", "Cwref clkb 0 4f $ wire, estimate"] +
            detector_input("detector_ref", "clkb") +
            inverter("divider_balance", "clkb", 0.84, 0.42))


# Line: receiver, coarse line, multiplexer, fine stage and output stage

def coarse_settings():
    return [(code, 0) for code in range(32)]


def fine_settings():
    return [(FINE_COARSE, fine) for fine in range(16)]


def change_time(number, period, skip=0):
    return START + (LINE_SETTLE + (LINE_HOLD + skip) * number) * period


def line_deck(title, models, vdd, period, settings, step, skip=0, tracking=False):
    """The delay path as cosal_analog places it, with the codes held from sources.

    Every tap carries a copy of the TDC's sense inputs, clkb the TDC's clock
    gate and latch inputs, and the multiplexer output the code register's
    retime clock input, so each block sees its next stage. Each setting is
    held for skip more cycles than LINE_HOLD. With tracking, the real TDC,
    gated off, and the real code register, opened by init, take the place of
    those copies, as the loop has them between searches, and the codes come
    in as cg and ft.
    """
    changes = {}
    for number, (coarse, fine) in enumerate(settings):
        when = change_time(number, period, skip)
        if tracking:
            gray = coarse ^ (coarse >> 1)
            levels = {f"cg{i}": (gray >> i) & 1 for i in range(5)}
            levels.update({f"ft{i}": int(i < fine) for i in range(15)})
        else:
            levels = {f"sel{i}": int(i == coarse) for i in range(32)}
            levels.update({f"ftq{i}": int(i < fine) for i in range(15)})
        for name, level in levels.items():
            changes.setdefault(name, []).append((when, level))
    stop = change_time(len(settings), period, skip) + LINE_TAIL
    lines = [title, ""] + list(models)
    lines += ["", "Vsupply vdd 0 {vdd}", ""] + forwarded_clock(period) + [
        "",
        "* blocks as placed in cosal_analog",
        "Xrx in_p in_n clk clkb mux0 vdd 0 cosal_rx",
        wrap(f"Xcoarse {' '.join(TAPS)} vdd 0 cosal_coarse"),
        wrap(f"Xmux mux0 {' '.join(TAPS[1:])} {bus('sel', 32)} mux_out vdd 0 cosal_mux"),
        wrap(f"Xfine mux_out {bus('ftq', 15)} fine_out vdd 0 cosal_fine"),
        "Xoutbuf fine_out clk_smp vdd 0 cosal_outbuf",
        "",
        "* detector inputs, divider clock input and the balance loads on clk",
    ]
    lines += clkb_loads()
    lines += detector_input("detector_fb", "clk_smp") + \
        detector_input("balance", "clk") + \
        inverter("balance_tdc", "clk", 0.84, 1.62) + \
        inverter("divider_input", "clk", 0.84, 0.42)
    if tracking:
        lines += ["", "* TDC gated off, and the code register opened by init",
                  wrap(f"Xtdc {' '.join(TAPS)} clkb tdc_en {bus('q', 32)} vdd 0 cosal_tdc"),
                  "Vtdc_en tdc_en 0 0"]
        for i in range(32):
            lines += inverter(f"controller_input{i}", f"q{i}", 1, 0.65)
        lines += [wrap(f"Xcodereg {bus('cg', 5)} {bus('ft', 15)} mux_out ld init "
                       f"{bus('sel', 32)} {bus('ftq', 15)} vdd 0 cosal_codereg"),
                  "Vld ld 0 0", "Vinit init 0 {vdd}"]
    else:
        lines += ["", "* TDC sense inputs on every tap, its clock gate and latch clocks on clkb"]
        for i, tap in enumerate(TAPS):
            lines += inverter(f"tdc_input{i}", tap, 0.42, 0.42)
        lines += inverter("tdc_gate", "clkb", 3, 2.4) + inverter("tdc_clock", "clkb", 0.42, 0.42)
        lines += inverter("tdc_latch", "clkb", 0.84, 0.42)
        lines += ["", "* retime and sample clock inputs of cosal_codereg"]
        lines += inverter("retime_clock", "mux_out", 2.8, 0.7) + \
            inverter("sample_clock", "mux_out", 0.42, 0.84)
    lines += [
        "",
        "* wires of cosal_analog and 200 fF of samplers",
        "Cwclk clk 0 12f $ wire, estimate",
        "Cwmux0 mux0 0 6f $ wire, estimate",
        "Cwbalance clk 0 4f $ wire, estimate",
        "Cwsmp clk_smp 0 20f $ wire, estimate",
        "Cwfb clk_smp 0 4f $ wire, estimate",
        "XCload clk_smp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "",
        "* codes through 1 kohm",
    ]
    for name, times in changes.items():
        lines.append(wrap(f"V{name} {name}_source 0 {pwl(vdd, times[0][1], times[1:])}"))
        lines.append(f"XR{name} {name}_source {name} sky130_fd_pr__res_generic_po w=1 l=20")
    waves = ["v(in_p)", "v(in_n)", "v(clkb)", "v(mux0)"] + [f"v({tap})" for tap in TAPS] + \
        ["v(mux_out)", "v(fine_out)", "v(clk_smp)"]
    lines += control(waves, stop, step, "line")
    return "\n".join(lines) + "\n", waves


def read_line(path, waves, vdd, period, settings, skip=0):
    """Edge times through the line bench, one record for each code setting.

    In each setting, the first edge to reach the selected input once the
    codes have settled and skip more cycles have passed is followed to
    clk_smp, and back to the clk edge and input edge that launched it,
    rising and falling. The path must end before the next code change.
    """
    time, values = measure.read_wrdata(path, vectors=waves)
    trace = dict(zip(waves, values))
    half = vdd / 2
    differential = trace["v(in_p)"] - trace["v(in_n)"]
    taps = [trace[f"v({tap})"] for tap in TAPS]
    records = []
    for number, (coarse, fine) in enumerate(settings):
        ready = change_time(number, period, skip) + skip * period + LINE_READY
        deadline = change_time(number + 1, period, skip)
        selected = trace["v(mux0)"] if coarse == 0 else taps[coarse]
        record = {"coarse": coarse, "fine": fine}
        after = ready
        for sense, other in (("rise", "fall"), ("fall", "rise")):
            path = measure.chain_times(
                time, [selected, trace["v(mux_out)"], trace["v(fine_out)"],
                       trace["v(clk_smp)"]], [sense, sense, other, sense], half, after)
            if path[-1] > deadline:
                raise measure.MeasureError(
                    f"code ({coarse}, {fine}): the {sense} at clk_smp comes after the next "
                    "code change")
            after = path[0]

            # Find the clk edge whose pass down the line reaches the selected input.
            # mux0 runs beside clk, so code 0 takes the clk edge nearest to it.
            launches = measure.crossings(time, taps[0], half, sense)
            if coarse == 0:
                launches = launches[np.abs(launches - path[0]) < period / 4]
            else:
                launches = launches[(launches < path[0]) & (launches > path[0] - 5e-9)]
            chain = None
            for launch in launches[::-1]:
                candidate = measure.chain_times(time, taps, [sense] * 32, half, launch - 1e-15)
                if coarse == 0 or abs(candidate[coarse] - path[0]) < 1e-15:
                    chain = candidate
                    break
            if chain is None:
                raise measure.MeasureError(f"code ({coarse}, {fine}): no clk {sense} reaches "
                                           "the selected input")
            entries = measure.crossings(time, differential, 0.0, sense)
            entries = entries[entries < chain[0]]
            if entries.size == 0:
                raise measure.MeasureError(f"no input {sense} before clk")
            complement = measure.chain_times(time, [trace["v(clkb)"]], [sense], half,
                                             chain[0] - 1e-15)
            record[sense] = {"input": float(entries[-1]), "taps": chain,
                             "selected": path[0], "mux": path[1], "fine": path[2],
                             "sampler": path[3], "complement": complement[0],
                             "edge": transition(time, trace["v(clk_smp)"], vdd, sense,
                                                path[3])}
        records.append(record)
    return records


def transition(time, value, vdd, sense, middle):
    """20 to 80% time of the edge that crosses half supply at middle."""
    low, high = (0.2 * vdd, 0.8 * vdd) if sense == "rise" else (0.8 * vdd, 0.2 * vdd)
    before = measure.crossings(time, value, low, sense)
    after = measure.crossings(time, value, high, sense)
    before = before[before <= middle]
    after = after[after >= middle]
    if before.size == 0 or after.size == 0:
        raise measure.MeasureError(f"the {sense} at {middle:g} does not pass 20% and 80%")
    return float(after[0] - before[-1])


# TDC: its sampling instant against clkb

def tdc_deck(title, models, vdd, period, step):
    """The TDC sampling a ramp of tap edges that slips later every cycle.

    clkb comes from a copy of the receiver's output stage with the other loads
    that cosal_analog hangs on it, and each tap through 1 kohm, near a line
    stage's output resistance, with the next line stage's input on it.
    """
    stop = START + (TDC_FIRST + TDC_SAMPLES + 1) * period
    first = START + period / 2
    lines = [title, ""] + list(models)
    lines += [
        "", "Vsupply vdd 0 {vdd}",
        "",
        "* clkb through the receiver's output stage",
        f"Vclkb clkb_source 0 PULSE({{vdd}} 0 {first:g} {INPUT_EDGE:g} {INPUT_EDGE:g} "
        f"{period / 2 - INPUT_EDGE:g} {period:g})",
        "XRclkb clkb_source clkb_gate sky130_fd_pr__res_generic_po w=1 l=20",
    ] + driver("clkb_driver", "clkb_gate", "clkb", 5, 2.5) + clkb_loads() + [
        "",
        "* enable, held from the second cycle",
        f"Ven en_source 0 PWL(0 0 {START + 1.6 * period:g} 0 "
        f"{START + 1.6 * period + INPUT_EDGE:g} {{vdd}})",
        "XRen en_source en sky130_fd_pr__res_generic_po w=1 l=20",
        "",
        "* taps, a ramp of edges that slips against clkb",
    ]
    tap_period = period + TDC_SLIP
    for i in range(32):
        when = first + TDC_CENTRE + (i - 16) * TDC_SPACING
        lines += [
            f"Vtap{i} tap_source{i} 0 PULSE(0 {{vdd}} {when:g} {TDC_EDGE:g} {TDC_EDGE:g} "
            f"{tap_period / 2 - TDC_EDGE:g} {tap_period:g})",
            f"XRtap{i} tap_source{i} tap{i} sky130_fd_pr__res_generic_po w=1 l=20",
        ]
        if i < 31:
            lines += inverter(f"next_stage{i}", f"tap{i}", 3, 1.2)
    lines += [
        "",
        wrap(f"Xtdc {bus('tap', 32)} clkb en {bus('q', 32)} vdd 0 cosal_tdc"),
        "",
        "* controller inputs",
    ]
    for i in range(32):
        lines += inverter(f"controller_input{i}", f"q{i}", 1, 0.65)
    waves = ["v(clkb)"] + [f"v(tap{i})" for i in range(32)] + [f"v(q{i})" for i in range(32)]
    lines += control(waves, stop, step, "tdc")
    return "\n".join(lines) + "\n", waves


def read_tdc(path, waves, vdd, period):
    """Sampling instant of the TDC after the rise of clkb, with taps timed at half supply.

    Returns (instant, width, samples): width is the interval between the
    latest tap read high and the earliest read low, negative for an overlap.
    """
    time, values = measure.read_wrdata(path, vectors=waves)
    half = vdd / 2
    clkb, taps, words = values[0], values[1:33], values[33:65]
    rises = measure.crossings(time, clkb, half, "rise")
    offsets, bits = [], []
    samples = 0
    for number in range(TDC_FIRST, TDC_FIRST + TDC_SAMPLES):
        expected = START + period / 2 + number * period
        near = rises[np.abs(rises - expected) < period / 4]
        if near.size != 1:
            raise measure.MeasureError(f"clkb rise {number} not found once near {expected:g}")
        edge = float(near[0])
        read = edge + 0.8 * period
        if read > time[-1]:
            raise measure.MeasureError("the TDC run ends before its last word is read")
        for tap, word in zip(taps, words):
            tap_rises = measure.crossings(time, tap, half, "rise")
            nearest = tap_rises[np.abs(tap_rises - edge - TDC_CENTRE) < period / 2]
            if nearest.size != 1:
                raise measure.MeasureError("a tap rise is missing near a clkb rise")
            level = float(np.interp(read, time, word))
            if vdd * 0.2 < level < vdd * 0.8:
                raise measure.MeasureError(f"a TDC output sits at {level:.2f} V when read")
            offsets.append(float(nearest[0]) - edge)
            bits.append(int(level > half))
        samples += 1
    instant, width = measure.decision_instant(offsets, bits, TDC_APERTURE)
    return instant, width, samples


# Detector: offset and dead zone by bisection, without mismatch

def pd_deck(title, models):
    """The detector bench of the pd row, with the kit and cells given here."""
    body = (ROOT / "benches" / "pd.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    return "\n".join([title, ""] + list(models) + body) + "\n"


def read_pd(text):
    """Early and late thresholds and the decision time from the detector bench log.

    Returns thresholds in seconds of fb after ref: early is asserted below
    the first, late above the second.
    """
    figures = measure.log_figures(text, ["decisions_ok", "early_ps", "late_ps", "valid_ps"])
    if figures["decisions_ok"] != 1:
        raise measure.MeasureError("the detector decided wrongly at an end of its search")
    return figures["early_ps"] * 1e-12, figures["late_ps"] * 1e-12, figures["valid_ps"] * 1e-12


# Divider: controller clock, load pulse and decision capture

def div8_deck(title, models, vdd, period, step):
    """The divider clocked as on clk, with decisions that toggle every reference cycle.

    Each decision changes once a cycle at an offset from the clock edge that
    holds for eight cycles and then moves on, so every capture edge sees one
    offset. One cycle of each eight keeps its level, at a place that moves
    along by one each time, so the captures alternate between rising and
    falling decisions and the outputs keep changing. late is the complement
    of early, DIV8_LATE_SHIFT later. The decisions come through copies of
    the clock's driver, so the drivers' delays cancel.
    """
    cycles = DIV8_SETTLE + 8 * len(DIV8_OFFSETS) + 2
    stop = START + cycles * period
    early, late = [], []
    level = 0
    for cycle in range(DIV8_SETTLE, cycles - 2):
        block, place = divmod(cycle - DIV8_SETTLE, 8)
        if place == block % 8:
            continue
        level = 1 - level
        edge = START + cycle * period - DIV8_EDGE / 2 + DIV8_OFFSETS[block]
        early.append((edge, level))
        late.append((edge + DIV8_LATE_SHIFT, 1 - level))
    lines = [title, ""] + list(models)
    lines += [
        "", "Vsupply vdd 0 {vdd}",
        "",
        "* reference clock through a kit resistor and two inverters",
        f"Vclk clk_source 0 PULSE(0 {{vdd}} {START - DIV8_EDGE / 2:g} {DIV8_EDGE:g} "
        f"{DIV8_EDGE:g} {period / 2 - DIV8_EDGE:g} {period:g})",
    ]
    for name, text in (("clk", None), ("early", pwl(vdd, 0, early, DIV8_EDGE)),
                       ("late", pwl(vdd, 1, late, DIV8_EDGE))):
        node = "in" if name == "clk" else name
        if text:
            lines.append(wrap(f"V{name} {name}_source 0 {text}"))
        lines.append(f"XR{name} {name}_source {name}_gate sky130_fd_pr__res_generic_po "
                     "w=0.5 l=5")
        lines += driver(f"{name}_first", f"{name}_gate", f"{name}_mid", 1, 0.5)
        lines += driver(f"{name}_second", f"{name}_mid", node, 2, 1)
    lines += [
        "Cwin in 0 12f $ wire, estimate, as on clk",
        "Cwearly early 0 5f $ wire, estimate, as in cosal_analog",
        "Cwlate late 0 5f $ wire, estimate, as in cosal_analog",
        "",
        "Xdut in early late clk_ctl early_q late_q ld vdd 0 cosal_div8",
        "",
        "* controller clock tree, decision flip-flops and code register load input",
    ]
    lines += inverter("controller_clock", "clk_ctl", 4, 2)
    lines += inverter("early_input", "early_q", 2, 1) + inverter("late_input", "late_q", 2, 1)
    lines += inverter("load_input", "ld", 2, 1)
    waves = ["v(in)", "v(early)", "v(late)", "v(clk_ctl)", "v(early_q)", "v(late_q)", "v(ld)"]
    lines += control(waves, stop, step, "div8")
    return "\n".join(lines) + "\n", waves


def read_div8(path, waves, vdd, period):
    """Delays of clk_ctl, ld and the captured decisions after their clock edges.

    Returns a dict of delays in seconds after the rise of in: clock (clk_ctl
    rise), load_rise and load_fall (ld), capture (the instant that divides
    decisions taken from decisions missed, with its width) and output (the
    change of early_q or late_q after the capture edge, for decisions clear
    of the instant).
    """
    time, values = measure.read_wrdata(path, vectors=waves)
    trace = dict(zip(waves, values))
    half = vdd / 2
    clock = measure.crossings(time, trace["v(in)"], half, "rise")
    settled = START + DIV8_SETTLE * period
    controller = measure.edge_times(time, trace["v(clk_ctl)"], half, "rise", settled)
    load_rises = measure.crossings(time, trace["v(ld)"], half, "rise")
    load_falls = measure.crossings(time, trace["v(ld)"], half, "fall")
    delays = {"clock": [], "load_rise": [], "load_fall": []}
    offsets, taken, outputs = [], [], []
    for rise in controller:
        launch = int(np.searchsorted(clock, rise)) - 1
        if launch < 2 or launch + 4 >= clock.size:
            continue
        delays["clock"].append(rise - clock[launch])

        # Load pulse in the third and fourth cycles of the count
        load = load_rises[(load_rises > clock[launch + 2]) & (load_rises < clock[launch + 3])]
        end = load_falls[(load_falls > clock[launch + 3]) & (load_falls < clock[launch + 4])]
        if load.size != 1 or end.size != 1:
            raise measure.MeasureError("ld is not one reference cycle wide, two cycles after "
                                       "clk_ctl rises")
        delays["load_rise"].append(load[0] - clock[launch + 2])
        delays["load_fall"].append(end[0] - clock[launch + 3])

        # Decisions captured two reference edges before the clk_ctl edge, while they toggle
        capture = clock[launch - 2]
        toggling = START + (DIV8_SETTLE - 0.5) * period, \
            START + (DIV8_SETTLE + 8 * len(DIV8_OFFSETS) - 0.5) * period
        if not toggling[0] < capture < toggling[1]:
            continue
        for name in ("early", "late"):
            changes = measure.crossings(time, trace[f"v({name})"], half, "both")
            near = changes[np.abs(changes - capture) < period / 2]
            if near.size == 0:
                continue
            if near.size != 1:
                raise measure.MeasureError(f"{name} changes twice near a capture edge")
            new = int(np.interp(near[0] + period / 4, time, trace[f"v({name})"]) > half)
            output = trace[f"v({name}_q)"]

            # Read the output half way to the next capture, since a decision
            # that lands on the capture instant can take a cycle to resolve.
            held = float(np.interp(capture + 4 * period, time, output))
            if vdd * 0.2 < held < vdd * 0.8:
                raise measure.MeasureError(f"{name}_q sits at {held:.2f} V after a capture")
            offsets.append(float(near[0] - capture))
            taken.append(int(held > half) == new)
            moves = measure.crossings(time, output, half, "both")
            moves = moves[(moves > capture) & (moves < capture + 4 * period)]
            if moves.size:
                outputs.append((offsets[-1], float(moves[0] - capture)))
    if len(delays["clock"]) < 4:
        raise measure.MeasureError(f"{len(delays['clock'])} controller cycles, 4 needed")
    instant, width = measure.decision_instant(offsets, taken, DIV8_SPREAD)

    # Time the outputs only on decisions well clear of the capture instant
    clear = [delay for offset, delay in outputs if abs(offset - instant) > DIV8_SPREAD]
    if not clear:
        raise measure.MeasureError("no captured decision clear of the instant changed an output")
    result = {name: float(np.median(values)) for name, values in delays.items()}
    result["output"] = float(np.median(clear))
    result["capture"] = instant
    result["capture_width"] = width
    result["cycles"] = len(delays["clock"])
    return result
