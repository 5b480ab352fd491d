"""Kick harness and device noise decks for the random jitter estimate."""

import pathlib
import re
from dataclasses import dataclass, field

import numpy as np

from cosal import blocks, measure, noise
from cosal.bench import wrap
from cosal.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATH = ("rx", "coarse", "mux", "fine", "outbuf")
RAILS = {"vdd": "vdd", "vss": "0"}

# Kicks: triangles of 10 ps, sized to lift their net by about 40 mV. Of the 20
# instants of a net, 4 lie in the lead-in before its stage's input edge (half a
# period for the receiver, whose self-biased core holds a kick longest, and a
# quarter for the others) and 4 in the next stage's edge.
KICKS = 20
LEAD_KICKS = 4
TAIL_KICKS = 4
LEAD_IN = 0.25
LEAD_IN_RX = 0.5
KICK_WIDTH = 10e-12
KICK_SWING = 0.04

# Cycles of a kick deck: settling, unkicked cycles for the floor, and the
# unkicked cycle after each net's kicks that shows what carries over
SETTLE = 12
REFERENCE_CYCLES = 3
FLOOR_CYCLES = 2
TAIL_CYCLES = 2

# Device noise sweep. The summary of a noise run grows with the square of its
# devices, so the bias points are shared among decks of 400.
NOISE_START = 10e3
NOISE_STOP = 2e9
NOISE_POINTS = 3
NOISE_DECK_POINTS = 400

# Rough capacitance a micron, for sizing the kicks only
GATE_AREA_F = 8.5e-15
GATE_EDGE_F = 0.5e-15
JUNCTION_AREA_F = 1.0e-15
JUNCTION_EDGE_F = 0.1e-15
MIM_AREA_F = 2.0e-15


# Netlist text

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    text: str

    @property
    def mosfet(self):
        return self.name[0] == "x" and "fet_01v8" in self.model

    def number(self, key, default=0.0):
        value = self.params.get(key)
        return default if value is None else spice_number(value)


def spice_number(text):
    """A SPICE value such as 12f or 2.5."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not found:
        raise MeasureError(f"{text!r} is no SPICE number")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def natural(name):
    """Sort key that puts load2 before load10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].split("\t$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def element(line):
    tokens = line.split()
    params = {}
    while tokens and "=" in tokens[-1]:
        key, value = tokens.pop().split("=", 1)
        params[key] = value
    if tokens[0][0] == "x":
        return Element(tokens[0], tokens[1:-1], tokens[-1], params, line)
    return Element(tokens[0], tokens[1:3], " ".join(tokens[3:]), params, line)


def subcircuits(text):
    """Each subcircuit of a netlist as (ports, elements), by name."""
    found, current = {}, None
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            tokens = line.split()
            current = tokens[1]
            found[current] = (tokens[2:], [])
        elif line.startswith(".ends"):
            current = None
        elif current is not None and not line.startswith("."):
            found[current][1].append(element(line))
    return found


def netlist_text(netlist=None):
    """The cells as signoff gives them, or the project's schematics."""
    if netlist:
        return pathlib.Path(netlist).read_text()
    return "\n".join((ROOT / "spice" / f"cosal_{cell}.sp").read_text() for cell in PATH)


def rebuilt(item, nodes):
    params = " ".join(f"{key}={value}" for key, value in reversed(item.params.items()))
    return f"{item.name} {' '.join(nodes)} {item.model} {params}".strip()


# The clock path at one code

@dataclass
class Net:
    name: str
    block: str
    local: str
    owner: str
    stages: set = field(default_factory=set)
    capacitance: float = 0.0
    kicked: bool = False
    representative: str = None


@dataclass
class Device:
    name: str
    block: str
    stage: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict


class Path:
    """Receiver, coarse stages, multiplexer, fine and output stages at one code.

    Each block is a renamed copy of its cell, which the kick decks fill with
    their current sources. The coarse copy stops two stages after the
    selected tap, the multiplexer's unused taps are tied low, and the select
    logic of the switches that stay off is left out with their gates wired to
    the rail that holds them off. Every net the edge passes keeps its own
    loads.
    """

    def __init__(self, netlist, coarse, fine, trim=True):
        if not 0 <= coarse <= 31 or not 0 <= fine <= 15:
            raise MeasureError(f"no code ({coarse}, {fine})")
        self.coarse, self.fine, self.trim = coarse, fine, trim
        self.keep = min(31, coarse + 2) if trim else 31
        cells = subcircuits(netlist)
        missing = [cell for cell in PATH if f"cosal_{cell}" not in cells]
        if missing:
            raise MeasureError(f"the netlist holds no {', '.join(missing)}")
        self.copies = {}
        self.copies["rx"] = cells["cosal_rx"]
        self.copies["coarse"] = self._coarse(*cells["cosal_coarse"])
        self.copies["mux"] = self._mux(*cells["cosal_mux"])
        self.copies["fine"] = cells["cosal_fine"]
        self.copies["outbuf"] = cells["cosal_outbuf"]
        taps = ["clk"] + [f"tap{k}" if k <= self.keep else "0" for k in range(1, 32)]
        self.connections = {
            "rx": ["in_p", "in_n", "clk", "clkb", "mux0", "vdd", "0"],
            "coarse": taps[:self.keep + 1] + ["vdd", "0"],
            "mux": ["mux0"] + taps[1:] + [f"sel{k}" for k in range(32)] + ["mux_out", "vdd", "0"],
            "fine": ["mux_out"] + [f"ftq{k}" for k in range(15)] + ["fine_out", "vdd", "0"],
            "outbuf": ["fine_out", "clk_smp", "vdd", "0"],
        }
        self._flatten()
        self._choose_nets()

    # Copies of the cells

    def _coarse(self, ports, elements):
        """Stages 1 to keep; a stage is what its input tap drives and what that drives."""
        kept, self.coarse_stage = [], {}
        for k in range(1, self.keep + 1):
            first = [item for item in elements if item.mosfet and item.nodes[1] == f"tap{k - 1}"]
            inner = {item.nodes[0] for item in first} - {"vdd", "vss"}
            second = [item for item in elements if item.mosfet and item.nodes[1] in inner]
            if not first or not second or f"tap{k}" not in {item.nodes[0] for item in second}:
                raise MeasureError(f"coarse stage {k} does not drive tap{k}")
            for item in first + second:
                self.coarse_stage[item.name] = k
            kept += first + second
        return [f"tap{k}" for k in range(self.keep + 1)] + ["vdd", "vss"], kept

    def _mux(self, ports, elements):
        """The switches, and the select logic of the selected tap and group only."""
        taps = {f"tap{k}": k for k in range(32)}
        switches = [item for item in elements if item.mosfet and
                    ({item.nodes[0], item.nodes[2]} & (set(taps) | {"out"}))]
        logic = [item for item in elements if item.mosfet and item not in switches]
        others = [item for item in elements if not item.mosfet]

        # Find the local node and the gates of the conducting switches
        selected = [item for item in switches if f"tap{self.coarse}" in
                    (item.nodes[0], item.nodes[2])]
        local = {node for item in selected for node in (item.nodes[0], item.nodes[2])} - \
            {f"tap{self.coarse}"}
        if len(local) != 1:
            raise MeasureError(f"tap{self.coarse} reaches {len(local)} local nodes")
        self.local = local.pop()
        second = [item for item in switches if "out" in (item.nodes[0], item.nodes[2]) and
                  self.local in (item.nodes[0], item.nodes[2])]
        self.conducting = selected + second
        needed = {item.nodes[1] for item in self.conducting} - set(ports)

        # Keep the logic that drives those gates, back to the ports
        cone, queue = set(), list(needed)
        while queue:
            net = queue.pop()
            for item in logic:
                if item.name in cone or net not in (item.nodes[0], item.nodes[2]):
                    continue
                cone.add(item.name)
                for node in (item.nodes[0], item.nodes[1], item.nodes[2]):
                    if node not in ports and node not in ("vdd", "vss"):
                        queue.append(node)
        kept_logic = [item for item in logic if item.name in cone]
        self.mux_control = sorted(needed)
        if not self.trim:
            return ports, elements

        # Leave out the switches that join a tied tap to another group's local node
        def far(item):
            tap = ({item.nodes[0], item.nodes[2]} & set(taps)).pop()
            other = ({item.nodes[0], item.nodes[2]} - {tap}).pop()
            return taps[tap] > self.keep and other != self.local
        switches = [item for item in switches if "out" in (item.nodes[0], item.nodes[2]) or
                    not far(item)]

        # Tie the gates of the switches that stay off to their off rail
        driven = {node for item in kept_logic for node in (item.nodes[0], item.nodes[2])}
        ties = {}
        for item in switches:
            gate = item.nodes[1]
            if gate in ports or gate in driven:
                continue
            rail = "vss" if "nfet" in item.model else "vdd"
            if ties.setdefault(gate, rail) != rail:
                raise MeasureError(f"{gate} holds both kinds of switch")
        copied = []
        for item in switches + kept_logic:
            nodes = [ties.get(node, node) for node in item.nodes]
            copied.append(element(rebuilt(item, nodes)))
        left = {node for item in copied for node in item.nodes}
        if any(node in left for node in ties.keys() if node not in ("vdd", "vss")):
            raise MeasureError("a tied gate is still driven")
        return ports, copied + others

    # Flat view

    def _flatten(self):
        self.devices, self.nets, self.elements = [], {}, []
        for block in PATH:
            ports, items = self.copies[block]
            mapping = dict(zip(ports, self.connections[block]))
            if len(ports) != len(self.connections[block]):
                raise MeasureError(f"the {block} copy has {len(ports)} ports")

            def resolve(node, block=block, mapping=mapping):
                if node in mapping:
                    return mapping[node]
                return RAILS.get(node, f"x{block}.{node}")
            for item in items:
                nodes = [resolve(node) for node in item.nodes]
                self.elements.append((item, nodes))
                for local, node in zip(item.nodes, nodes):
                    if node not in ("vdd", "0") and node not in self.nets:
                        self.nets[node] = Net(node, block, local, "")
                if not item.mosfet:
                    continue
                stage = self._stage(block, item)
                self.devices.append(Device(f"x{block}.{item.name}", block, stage,
                                           *nodes, item.model, item.params))

    def _stage(self, block, item):
        if block != "coarse":
            return block
        k = self.coarse_stage[item.name]
        return f"coarse{k}" if k <= self.coarse else None

    def _choose_nets(self):
        """Kick every net a device of the path drains into, with exact copies sharing one."""
        kicked = []
        for device in self.devices:
            if device.stage is None:
                continue
            for node in (device.drain, device.source):
                if node in ("vdd", "0") or node in kicked:
                    continue
                if device.block in ("rx", "coarse", "outbuf"):
                    kicked.append(node)
        for device in self.devices:
            if device.stage is None:
                continue
            for node in (device.drain, device.gate, device.source):
                if node in self.nets:
                    self.nets[node].stages.add(device.stage)

        # Multiplexer: its output, the selected local node and the conducting gates.
        # Whole, every net but the other groups' local nodes, which nothing holds.
        if self.trim:
            kicked += ["mux_out", f"xmux.{self.local}"] + \
                [f"xmux.{net}" for net in self.mux_control]
        else:
            locals_ = {node for item in self.copies["mux"][1] if item.mosfet and
                       "out" in (item.nodes[0], item.nodes[2])
                       for node in (item.nodes[0], item.nodes[2])} - {"out", self.local}
            self.floating = {f"xmux.{node}" for node in locals_}
            for device in self.devices:
                if device.block != "mux":
                    continue
                for node in (device.drain, device.source):
                    if node in ("vdd", "0") or node in kicked or node in self.floating or \
                            node.startswith("tap") or node in ("clk", "mux0"):
                        continue
                    kicked.append(node)

        # Fine stage: its output, one load that is connected, and the gates of one
        # connected and one open load. Loads of a kind are exact copies, so they share.
        kicked.append("fine_out")
        if self.trim:
            self.floating = set()
        for connected, members in self.fine_loads():
            first = members[0]
            kicked.append(f"xfine.{first[1]}")
            for load, gate in members[1:]:
                self.nets[f"xfine.{gate}"].representative = f"xfine.{first[1]}"
                if connected:
                    self.nets[f"xfine.{load}"].representative = f"xfine.{first[0]}"
            if connected:
                kicked.append(f"xfine.{first[0]}")
            else:
                self.floating |= {f"xfine.{load}" for load, _ in members}

        # Each kicked net belongs to the stage that drives it
        for node in kicked:
            net = self.nets.get(node)
            if net is None:
                raise MeasureError(f"no net {node} in the path")
            net.kicked = True
            net.owner = self._owner(node)
        self.kicked = kicked

    def fine_loads(self):
        """The fine stage's loads as (connected, [(load net, switch gate net), ...]).

        A load is connected when its NMOS switch's gate is high: the code bit
        itself, or its complement from the stage's own inverter.
        """
        ports, items = self.copies["fine"]
        bits = {f"ftq{k}": k < self.fine for k in range(15)}
        inverted = {item.nodes[0]: not bits[item.nodes[1]] for item in items
                    if item.mosfet and item.nodes[1] in bits and "out" not in
                    (item.nodes[0], item.nodes[2])}
        loads = {}
        for item in items:
            if not item.mosfet or "out" not in (item.nodes[0], item.nodes[2]) or \
                    {item.nodes[0], item.nodes[2]} & {"vdd", "vss"}:
                continue
            load = item.nodes[2] if item.nodes[0] == "out" else item.nodes[0]
            entry = loads.setdefault(load, {})
            entry["nfet" if "nfet" in item.model else "pfet"] = item.nodes[1]
        groups = {True: [], False: []}
        for load, gates in sorted(loads.items(), key=lambda pair: natural(pair[0])):
            if set(gates) != {"nfet", "pfet"}:
                raise MeasureError(f"fine load {load} has no pair of switches")
            level = bits.get(gates["nfet"], inverted.get(gates["nfet"]))
            inner = [gate for gate in gates.values() if gate in inverted]
            if level is None or len(inner) != 1:
                raise MeasureError(f"fine load {load} has no code bit on its switches")
            groups[level].append((load, inner[0]))
        if len(loads) != 15:
            raise MeasureError(f"the fine stage holds {len(loads)} switched loads, not 15")
        return [(level, members) for level, members in groups.items() if members]

    def _owner(self, node):
        for device in self.devices:
            if device.stage and node in (device.drain, device.source):
                return device.stage
        raise MeasureError(f"no stage of the path drives {node}")

    # Deck text

    def cell_text(self, kicks=None):
        """The renamed copies, each with the kick sources of its own nets."""
        kicks = kicks or {}
        lines = []
        for block in PATH:
            ports, items = self.copies[block]
            lines += ["", wrap(f".subckt cosal_{block}_kick {' '.join(ports)}")]
            lines += [wrap(item.text) for item in items]
            for node, pulses in kicks.items():
                net = self.nets[node]
                if net.block != block:
                    continue
                lines.append(wrap(f"Ikick_{net.local} vss {net.local} {pulse_text(pulses)}"))
            lines.append(f".ends cosal_{block}_kick")
        return lines

    def top_text(self, vdd, period):
        """Clock, instances, the next stages' inputs as loads, wires and held codes."""
        lines = ["", "Vsupply vdd 0 {vdd}", ""] + blocks.forwarded_clock(period) + [""]
        for block in PATH:
            lines.append(wrap(f"X{block} {' '.join(self.connections[block])} "
                              f"cosal_{block}_kick"))
        taps = ["clk"] + [f"tap{k}" for k in range(1, self.keep + 1)]
        lines += ["", "* loads as in the line bench, on the taps that are placed"]
        lines += blocks.clkb_loads()
        lines += blocks.detector_input("detector_fb", "clk_smp") + \
            blocks.detector_input("balance", "clk") + \
            blocks.inverter("balance_tdc", "clk", 0.84, 1.62) + \
            blocks.inverter("divider_input", "clk", 0.84, 0.42)
        for i, tap in enumerate(taps):
            lines += blocks.inverter(f"tdc_input{i}", tap, 0.42, 0.42)
        lines += blocks.inverter("tdc_gate", "clkb", 3, 2.4) + \
            blocks.inverter("tdc_clock", "clkb", 0.42, 0.42) + \
            blocks.inverter("tdc_latch", "clkb", 0.84, 0.42)
        lines += blocks.inverter("retime_clock", "mux_out", 2.8, 0.7) + \
            blocks.inverter("sample_clock", "mux_out", 0.42, 0.84)
        lines += ["Cwclk clk 0 12f $ wire, estimate", "Cwmux0 mux0 0 6f $ wire, estimate",
                  "Cwbalance clk 0 4f $ wire, estimate", "Cwsmp clk_smp 0 20f $ wire, estimate",
                  "Cwfb clk_smp 0 4f $ wire, estimate",
                  "XCload clk_smp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85", "",
                  "* codes held through 1 kohm"]
        levels = {f"sel{k}": int(k == self.coarse) for k in range(32)}
        levels.update({f"ftq{k}": int(k < self.fine) for k in range(15)})
        for name, level in levels.items():
            lines.append(f"V{name} {name}_source 0 {'{vdd}' if level else 0}")
            lines.append(f"XR{name} {name}_source {name} sky130_fd_pr__res_generic_po w=1 l=20")
        return lines

    def estimate_capacitance(self, top):
        """Rough capacitance of every net, to size its kick."""
        items = list(self.elements)
        for line in logical_lines("\n".join(top)):
            if line[0] in "xc":
                item = element(line)
                items.append((item, item.nodes))
        for item, nodes in items:
            if item.mosfet:
                width, length = item.number("w", 1.0), item.number("l", 0.15)
                area = [item.number("ad", 0.29 * width), 0, item.number("as", 0.29 * width)]
                edge = [item.number("pd", 2 * width), 0, item.number("ps", 2 * width)]
                for i in (0, 1, 2):
                    net = self.nets.get(nodes[i])
                    if net is None:
                        continue
                    if i == 1:
                        net.capacitance += width * length * GATE_AREA_F + width * GATE_EDGE_F
                    else:
                        net.capacitance += area[i] * JUNCTION_AREA_F + edge[i] * JUNCTION_EDGE_F
            elif "cap_mim" in item.model:
                value = item.number("w") * item.number("l") * MIM_AREA_F
                for node in nodes[:2]:
                    if node in self.nets:
                        self.nets[node].capacitance += value
            elif item.name[0] == "c":
                for node in nodes[:2]:
                    if node in self.nets:
                        self.nets[node].capacitance += spice_number(item.model.split()[0])

    def deck(self, title, models, vdd, period, stop, step, kicks, waves, output):
        lines = [title, ""] + list(models) + [".options method=trap klu"]
        lines += self.cell_text(kicks)
        lines += self.top_text(vdd, period)
        lines += ["", ".control", wrap("save " + " ".join(waves)),
                  f"tran {step:g} {stop:g} 0 {step:g}", "set wr_singlescale", "set wr_vecnames",
                  wrap(f"wrdata {output} " + " ".join(waves)), "rusage everything",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"


def pulse_text(pulses):
    """PWL current of triangular kicks, each (instant, charge)."""
    points = [(0.0, 0.0)]
    for instant, charge in sorted(pulses):
        peak = 2 * charge / KICK_WIDTH
        points += [(instant - KICK_WIDTH / 2, 0.0), (instant, peak),
                   (instant + KICK_WIDTH / 2, 0.0)]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise MeasureError("kicks overlap")
    return "PWL(" + " ".join(f"{t:.9g} {i:.6g}" for t, i in points) + ")"


def node_wave(node):
    return f"v({node})"


# Raw files

def read_raw(path):
    """Vectors of an ASCII ngspice raw file, by name."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if "\nValues:\n" not in text or "\nVariables:\n" not in text:
        raise MeasureError(f"{path} is no ASCII raw file")
    header, values = text.split("\nValues:\n", 1)
    names = [line.split()[1] for line in header.split("\nVariables:\n", 1)[1].splitlines()
             if line.strip()]
    count = re.search(r"No\. Points:\s*(\d+)", header)
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is no number") from error
    points = int(count.group(1)) if count else 0
    if points == 0 or numbers.size != points * (len(names) + 1):
        raise MeasureError(f"{path} holds {numbers.size} numbers for {points} points of "
                           f"{len(names)} vectors")
    table = numbers.reshape(points, len(names) + 1)[:, 1:]
    return {name: table[:, i] for i, name in enumerate(names)}


# Device noise deck

def noise_deck(title, models, points):
    """Each point is (tag, Device, drain, gate, source, bulk voltages).

    Every terminal is held by a DC source and the drain's current is read
    through a 0 V source, so the drain noise current flows in that source.
    Current-controlled sources of 1 ohm in series add every drain current
    into one output, and the summary of the noise analysis gives each
    device's part of it, generator by generator.
    """
    lines = [title, ""] + list(models) + [""]
    for number, (tag, device, drain, gate, source, bulk) in enumerate(points):
        ac = " AC 1" if number == 0 else ""
        lines += [f"Vg{tag} g{tag} 0 {gate:.6g}{ac}", f"Vd{tag} d{tag} 0 {drain:.6g}",
                  f"Vs{tag} s{tag} 0 {source:.6g}", f"Vb{tag} b{tag} 0 {bulk:.6g}",
                  f"Vsense{tag} d{tag} dx{tag} 0",
                  wrap(f"Xn{tag} dx{tag} g{tag} s{tag} b{tag} {device.model} " +
                       " ".join(f"{key}={value}" for key, value in reversed(
                           device.params.items()))),
                  f"H{tag} o{tag} {'o' + points[number - 1][0] if number else 0} "
                  f"Vsense{tag} 1"]
    first, last = points[0][0], points[-1][0]
    lines += ["", ".control", "set sqrnoise", "set filetype=ascii", "op", "write op.raw",
              f"noise v(o{last}) Vg{first} dec {NOISE_POINTS} {NOISE_START:g} "
              f"{NOISE_STOP:g} 1",
              "setplot noise1", "write noise.raw", "rusage everything", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(spectra_path, point_path, tags):
    """Frequencies, and for each tag the white density, flicker densities and drain current.

    The white density is the sum of every generator but the flicker one,
    taken as the median over the sweep, since it is flat.
    """
    spectra = read_raw(spectra_path)
    point = read_raw(point_path)
    if "frequency" not in spectra:
        raise MeasureError("the noise run wrote no frequencies")
    frequency = spectra["frequency"]
    generators = {}
    for name, values in spectra.items():
        found = re.match(r"onoise\.m\.xn([a-z0-9_]+)\.m[a-z0-9_]+(?:\.(\w+))?$", name)
        if found:
            generators.setdefault(found.group(1), {})[found.group(2) or "total"] = values
    result = {}
    for tag in tags:
        parts = generators.get(tag.lower())
        current = point.get(f"i(vsense{tag.lower()})")
        if parts is None or "total" not in parts or "1overf" not in parts or current is None:
            raise MeasureError(f"the noise run gives no densities or current for {tag}")
        flicker = parts["1overf"]
        white = sum(values for name, values in parts.items() if name not in ("total", "1overf"))
        for name, values in (("total", parts["total"]), ("flicker", flicker),
                             ("white", white)):
            if not np.all(np.isfinite(values)) or np.any(values < 0):
                raise MeasureError(f"device point {tag} has a negative or undefined {name} "
                                   "noise density")
        if not np.all(parts["total"] > 0):
            raise MeasureError(f"device point {tag} has no noise")
        result[tag] = (float(np.median(white)), flicker, float(current[0]))
    return frequency, result


# Reference run: windows, kick instants and bias points

def lead_time(time, value, middle, low_level, high_level, sense):
    """Time from 20% of the swing to the crossing at middle.

    Only the leading half of an edge is used, because a transmission gate's
    output creeps up its last few hundred millivolts long after it crossed.
    """
    level = low_level + 0.2 * (high_level - low_level)
    if sense == "fall":
        level = high_level - 0.2 * (high_level - low_level)
    before = measure.crossings(time, value, level, sense)
    before = before[before <= middle]
    if before.size == 0:
        raise MeasureError(f"the {sense} at {middle:g} does not start from 20%")
    return float(middle - before[-1])


@dataclass
class Plan:
    """Where and when to kick, from the settled edge of the reference run."""
    period: float
    cycle: int
    edge: float
    windows: dict
    instants: dict
    charges: dict
    net_windows: dict


def reference_waves(path):
    taps = [f"tap{k}" for k in range(1, path.coarse + 1)]
    nodes = ["in_p", "in_n", "clk", "mux0"] + taps + ["mux_out", "fine_out", "clk_smp"]
    for device in path.devices:
        for node in (device.drain, device.gate, device.source, device.bulk):
            if node not in ("vdd", "0") and node not in nodes:
                nodes.append(node)
    return [node_wave(node) for node in nodes]


def reference_stop(period):
    return blocks.START + (SETTLE + REFERENCE_CYCLES + TAIL_CYCLES) * period


def plan(path, time, trace, vdd, period):
    """Stage and net windows in the last reference cycle, kick instants and charges."""
    half = vdd / 2
    cycle = SETTLE + REFERENCE_CYCLES - 1
    differential = trace["v(in_p)"] - trace["v(in_n)"]
    entries = measure.crossings(time, differential, 0.0, "rise")
    near = entries[np.abs(entries - (blocks.START + cycle * period)) < period / 4]
    if near.size != 1:
        raise MeasureError("no single input rise in the reference cycle")
    entry = float(near[0])
    selected = "mux0" if path.coarse == 0 else f"tap{path.coarse}"
    names = ["clk"] + [f"tap{k}" for k in range(1, path.coarse + 1)]
    chain = measure.chain_times(time, [trace[node_wave(name)] for name in names], ["rise"] *
                                len(names), half, entry)
    edges = dict(zip(names, chain))
    edges["mux0"] = float(measure.chain_times(time, [trace["v(mux0)"]], ["rise"], half,
                                              entry)[0])
    rest = measure.chain_times(time, [trace["v(mux_out)"], trace["v(fine_out)"],
                                      trace["v(clk_smp)"]], ["rise", "fall", "rise"], half,
                               edges[selected])
    edges.update(zip(["mux_out", "fine_out", "clk_smp"], rest))

    # Edge lengths, twice the leading half
    cycle_window = (time > entry - period / 2) & (time < entry + period / 2)
    low, high = differential[cycle_window].min(), differential[cycle_window].max()
    length = {"input": 2 * lead_time(time, differential, entry, low, high, "rise")}
    for name, value in edges.items():
        sense = "fall" if name == "fine_out" else "rise"
        length[name] = 2 * lead_time(time, trace[node_wave(name)], value, 0.0, vdd, sense)

    # Stage windows run from the input's edge to the output's
    def span(first, last):
        return (edges[first] - length[first], edges[last] + length[last])
    windows = {"rx": (entry - length["input"],
                      max(edges["clk"] + length["clk"], edges["mux0"] + length["mux0"]))}
    for k in range(1, path.coarse + 1):
        windows[f"coarse{k}"] = span("clk" if k == 1 else f"tap{k - 1}", f"tap{k}")
    windows["mux"] = span(selected, "mux_out")
    windows["fine"] = span("mux_out", "fine_out")
    windows["outbuf"] = (edges["fine_out"] - length["fine_out"], edges["clk_smp"])

    # A net is kicked most densely from its stage's input edge until the last stage
    # it feeds is done, and more sparsely before that and through the next stage
    order = list(windows)
    instants, charges, net_windows = {}, {}, {}
    for node in path.kicked:
        net = path.nets[node]
        stages = sorted(net.stages | {net.owner}, key=order.index)
        start = windows[net.owner][0]
        active = min(edges["clk_smp"], max(windows[stage][1] for stage in stages))
        after = order.index(stages[-1]) + 1
        tail = min(edges["clk_smp"], windows[order[after]][1]) if after < len(order) else active
        lead = LEAD_IN_RX if net.owner == "rx" else LEAD_IN
        segments = [(start - lead * period, start, LEAD_KICKS)]
        if tail > active:
            segments += [(start, active, KICKS - LEAD_KICKS - TAIL_KICKS),
                         (active, tail, TAIL_KICKS)]
        else:
            segments.append((start, active, KICKS - LEAD_KICKS))
        if any(stop <= begin for begin, stop, _ in segments):
            raise MeasureError(f"the window of {node} is empty")
        instants[node] = np.concatenate([begin + (stop - begin) / count * (np.arange(count) + 0.5)
                                         for begin, stop, count in segments])
        charges[node] = KICK_SWING * net.capacitance
        net_windows[node] = (segments[0][0], segments[-1][1])
        if not charges[node] > 0:
            raise MeasureError(f"{node} has no capacitance to size its kick")
    return Plan(period, cycle, float(edges["clk_smp"]), windows, instants, charges, net_windows)


# Kick decks

@dataclass
class KickDeck:
    nets: list
    kicks: dict
    cycles: dict
    floor_cycles: list
    carry_cycles: dict
    stop: float


def kick_decks(path, kick_plan, count, scale=1.0):
    """Share the kicked nets among count decks of about equal length."""
    period, cycle = kick_plan.period, kick_plan.cycle
    groups = [path.kicked[i::count] for i in range(count)]
    decks = []
    for nets in groups:
        if not nets:
            continue
        kicks, cycles, carries = {}, {}, {}
        number = SETTLE

        # Unkicked cycles with kick breakpoints, before and after the kicks
        def blank(number, nets=nets, kicks=kicks):
            shift = (number - cycle) * period
            first = kick_plan.instants[nets[0]]
            kicks.setdefault(nets[0], []).append(
                (first[number % KICKS] + shift, 0.0))
        floors = []
        for _ in range(FLOOR_CYCLES):
            blank(number)
            floors.append(number)
            number += 1
        for node in nets:
            cycles[node] = []
            for instant in kick_plan.instants[node]:
                kicks.setdefault(node, []).append(
                    (instant + (number - cycle) * period, scale * kick_plan.charges[node]))
                cycles[node].append(number)
                number += 1
            carries[node] = number
            number += 1
        for _ in range(FLOOR_CYCLES):
            blank(number)
            floors.append(number)
            number += 1
        stop = blocks.START + (number + TAIL_CYCLES) * period
        decks.append(KickDeck(nets, kicks, cycles, floors, carries, stop))
    return decks


def edge_at(rises, kick_plan, number):
    """Shift of the rising edge at clk_smp in a cycle against the reference."""
    expected = kick_plan.edge + (number - kick_plan.cycle) * kick_plan.period
    return noise.next_rise(rises, expected, kick_plan.period) - expected


# Device noise at the kick instants

def net_sensitivity(path, kick_plan, sensitivities, node):
    """(instants, h, window) of a net, through its representative; None for no kicks."""
    net = path.nets.get(node)
    if net is None or node in path.floating:
        return None
    source = net.representative or node
    if source not in sensitivities:
        return None
    return kick_plan.instants[source], sensitivities[source], kick_plan.net_windows[source]


def device_instants(path, kick_plan, device):
    """The instants of a device: those of the kicks on its drain and source, merged."""
    found = [net_sensitivity(path, kick_plan, kick_plan.instants, node)
             for node in (device.drain, device.source)]
    found = [item for item in found if item is not None]
    if not found:
        return None
    instants = np.unique(np.concatenate([item[0] for item in found]))
    window = (min(item[2][0] for item in found), max(item[2][1] for item in found))
    return instants, window


def noise_points(path, kick_plan, time, trace, vdd):
    """Bias points of every device of the path at its instants, with their tags."""
    def voltage(node, instant):
        if node == "vdd":
            return vdd
        if node == "0":
            return 0.0
        return float(np.interp(instant, time, trace[node_wave(node)]))
    points, placed = [], {}
    for device in path.devices:
        if device.stage is None:
            continue
        found = device_instants(path, kick_plan, device)
        if found is None:
            continue
        instants, _ = found
        tags = []
        for instant in instants:
            tag = f"p{len(points)}"
            points.append((tag, device, *(voltage(node, instant) for node in (
                device.drain, device.gate, device.source, device.bulk))))
            tags.append(tag)
        placed[device.name] = tags
    return points, placed


def sources(path, kick_plan, sensitivities, placed, densities):
    """One noise.Source for each device, with h_D - h_S and its noise at its instants."""
    result = []
    for device in path.devices:
        tags = placed.get(device.name)
        if tags is None:
            continue
        instants, (start, stop) = device_instants(path, kick_plan, device)
        delta = noise.device_sensitivity(
            instants, net_sensitivity(path, kick_plan, sensitivities, device.drain),
            net_sensitivity(path, kick_plan, sensitivities, device.source))
        white = np.array([densities[tag][0] for tag in tags])
        flicker = np.array([densities[tag][1] for tag in tags])
        current = np.array([densities[tag][2] for tag in tags])
        result.append(noise.Source(device.name, device.block, delta,
                                   noise.cell_widths(instants, start, stop), white, flicker,
                                   current))
    return result
