#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# symmetry.py    differential charge per event on mirror-net pairs
# ------------------------------------------------------------------------------
"""Usage: python3 bench/symmetry.py [--swings TABLE] [--cells CELL,...] [NETLIST]

Reads the extracted cells in NETLIST (default $SIGNOFF_NETLIST) and prints,
for each mirror pair, the differential charge of each event referred to the
input, with the largest as worst_mv."""

import argparse
import functools
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SWINGS = ROOT / "bench" / "symmetry_swings.txt"
SCHEMATICS = ROOT / "spice"

# ------------------------------------------------------------------------------
# Pairs and events
# ------------------------------------------------------------------------------

# Mirror nets of each drawn cell, with the gain that refers a node to the
# input: the preamp gain at its outputs and at the latch, A/A' at the aux
# gates. Every cell listed here must be in the netlist. The top is read in
# its flat extraction, where a leaf's own net n of instance x is x_n.
#
#   net a    net b    gain
PAIRS = {
    "latch": [
        ("xp",   "xn",    8.5),
        ("dp",   "dn",    8.5),
        ("inp",  "inn",   8.5),
    ],
    "preamp": [
        ("outp", "outn",  8.5),
        ("inp",  "inn",   1.0),
        ("auxp", "auxn",  8.0),
    ],
    "trimdac": [
        ("auxp", "auxn",  8.0),
    ],
    "chukar": [
        ("inp_i",     "inn_i",     1.0),
        ("outp",      "outn",      8.5),
        ("auxp",      "auxn",      8.0),
        ("xlatch_xp", "xlatch_xn", 8.5),
        ("xlatch_dp", "xlatch_dn", 8.5),
    ],
}

# Events of a comparison in operation, and the trim step of a calibration,
# whose nets (trim bits, cal and what follows them) are static in operation
# and are reported apart.
OPERATION = ("clock_rise", "clock_fall", "decision_up", "decision_down")
TRIM = "trim_step"
EVENTS = OPERATION + (TRIM,)
SUPPLIES = {"vdd", "vss"}

# Units of different bits sit a fraction of a millivolt apart, so schematic
# twins of an unnamed node are taken as one within this spread.
TWIN_SPREAD = 2e-3

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BadInput(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def spice_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise BadInput(f"{where}: '{text}' is not a number")
    suffix = match[2].lower() if match[2] else None
    return float(match[1]) * SCALE[suffix]


class Cell:
    """Nets, couplings and resistor segments of one subcircuit."""

    def __init__(self, name, ports):
        self.name = name
        self.nets = set(ports)
        self.caps = defaultdict(float)
        self.resistors = []
        self.transistors = []

    def couple(self, a, b, farads):
        if a != b:
            self.caps[(a, b)] += farads
            self.caps[(b, a)] += farads

    def coupling(self, a, b):
        return self.caps.get((a, b), 0.0)

    def total(self, net):
        return sum(value for (a, _), value in self.caps.items() if a == net)

    def neighbours(self, net):
        return {b for (a, b) in self.caps if a == net}


def logical_lines(path):
    """Lines with continuations joined, as (line number, text)."""
    lines = []
    for number, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        text = raw.split("$")[0].strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            lines.append((number, text))
    return lines


def read_netlist(path):
    if not Path(path).is_file():
        raise BadInput(f"no netlist {path}")
    cells, cell = {}, None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        fields = text.split()
        head = fields[0].lower()
        if head == ".subckt":
            if cell or len(fields) < 2:
                raise BadInput(f"{where}: unexpected .subckt")
            cell = Cell(fields[1].lower(), [field for field in fields[2:] if "=" not in field])
        elif head == ".ends":
            if not cell:
                raise BadInput(f"{where}: .ends outside a subcircuit")
            cells[cell.name] = cell
            cell = None
        elif head.startswith(".") or cell is None:
            continue
        elif head[0] == "c":
            if len(fields) < 4:
                raise BadInput(f"{where}: capacitor without two nodes and a value")
            cell.nets.update(fields[1:3])
            cell.couple(fields[1], fields[2], spice_number(fields[3], where))
        elif head[0] == "x":
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise BadInput(f"{where}: instance without nodes")
            model, nodes = nodes[-1].lower(), nodes[:-1]
            cell.nets.update(nodes)
            if "res_" in model:
                length = next((spice_number(field.split("=")[1], where) for field in fields
                               if field.lower().startswith("l=")), None)
                if length is None or length <= 0:
                    raise BadInput(f"{where}: resistor without a length")
                cell.resistors.append((nodes[0], nodes[1], length))
            elif "fet" in model:
                if len(nodes) < 3:
                    raise BadInput(f"{where}: transistor without drain, gate and source")
                cell.transistors.append((model, *nodes[:3]))
        elif head[0] in "rmvilbde":
            cell.nets.update(fields[1:3])
        else:
            raise BadInput(f"{where}: cannot read '{fields[0]}'")
    if cell:
        raise BadInput(f"{path}: .subckt {cell.name} has no .ends")
    return cells


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_subcircuits(path):
    """{name: (ports, [fields of each element])} of every .subckt in a file."""
    subcircuits, name = {}, None
    for _, text in logical_lines(path):
        fields = text.split()
        head = fields[0].lower()
        if head == ".subckt":
            name = fields[1].lower()
            subcircuits[name] = ([field for field in fields[2:] if "=" not in field], [])
        elif head == ".ends":
            name = None
        elif name and not head.startswith("."):
            subcircuits[name][1].append(fields)
    return subcircuits


@functools.lru_cache(maxsize=None)
def read_schematics(folder=SCHEMATICS):
    """{name: (ports, elements, drawn)} of every .subckt in the folder's
    .spice files. A cell is drawn when its own file carries its name."""
    found, where = {}, {}
    for path in sorted(Path(folder).glob("*.spice")):
        for name, (ports, elements) in read_subcircuits(path).items():
            if name in found:
                raise BadInput(f"{path} and {where[name]} both define {name}")
            found[name], where[name] = (ports, elements, path.stem.lower() == name), path
    return found


def flatten(subcircuits, name):
    """Nets, labels and transistors of a schematic subcircuit expanded down
    to its devices, across files. Each net maps the flat name that the
    extraction gives it (x1/n as x1_n) to its instance path, and each
    transistor is (model, drain, gate, source) in flat names. A net is
    labelled when it belongs to the cell or to a drawn cell that it places
    through drawn cells only, because a drawn cell's layout names its own
    nets."""
    if name not in subcircuits:
        raise BadInput(f"no schematic defines {name}")
    nets, labelled, transistors = {}, set(), []

    def expand(cell, mapping, prefix, drawn):
        def flat(net):
            if net not in mapping:
                mapping[net] = "_".join(prefix + [net])
                nets[mapping[net]] = tuple(prefix + [net])
                if drawn:
                    labelled.add(mapping[net])
            return mapping[net]

        ports, elements, _ = subcircuits[cell]
        for port in ports:
            flat(port)
        for fields in elements:
            if fields[0][0].lower() != "x":
                for net in fields[1:3]:
                    flat(net)
                continue
            nodes = [field for field in fields[1:] if "=" not in field]
            model, wires = nodes[-1].lower(), [flat(net) for net in nodes[:-1]]
            if model in subcircuits:
                inner = subcircuits[model][0]
                if len(inner) != len(wires):
                    raise BadInput(f"{cell}: {fields[0]} has {len(wires)} nodes, {model} {len(inner)} ports")
                expand(model, dict(zip(inner, wires)), prefix + [fields[0].lower()],
                       drawn and subcircuits[model][2])
            elif "fet" in model:
                transistors.append((model, *wires[:3]))

    expand(name, {}, [], True)
    return nets, labelled, transistors


def signatures(transistors, named):
    """{net: the set of transistor terminals on it}, each terminal given by
    its model, its role and the nets at its other terminals, where a net not
    in named is '?'. Drain and source are one role because an extraction
    swaps them, and repeats count once because it may split a device."""
    def seen(net, at):
        return "*" if net == at else net if net in named else "?"

    marks = defaultdict(set)
    for model, drain, gate, source in transistors:
        marks[gate].add(("gate", model, frozenset((seen(drain, gate), seen(source, gate)))))
        for this, other in ((drain, source), (source, drain)):
            marks[this].add(("channel", model, seen(gate, this), seen(other, this)))
    return {net: frozenset(found) for net, found in marks.items()}


@functools.lru_cache(maxsize=None)
def schematic_twins(name):
    """{signature: [flat schematic nets]} of the unlabelled nets of a cell's
    schematic, with the set of its labelled nets. Both are empty where no
    schematic defines the cell."""
    subcircuits = read_schematics()
    twins, named = defaultdict(list), set()
    if name in subcircuits:
        _, named, transistors = flatten(subcircuits, name)
        for net, mark in signatures(transistors, named).items():
            if net not in named:
                twins[mark].append(net)
    return twins, named


# ------------------------------------------------------------------------------
# Swing table
# ------------------------------------------------------------------------------

def read_swings(path):
    """{cell: {net: {event: volts}}} and {cell: {net: farads}} of the table."""
    if not Path(path).is_file():
        raise BadInput(f"no swing table {path}")
    swings, nodes = defaultdict(dict), defaultdict(dict)
    header = None
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        fields = text.split()
        if not fields or text.startswith("#"):
            continue
        where = f"{path}:{number}"
        if header is None:
            header = fields
            if header[:2] != ["cell", "net"] or header[2:] != list(EVENTS) + ["node_ff"]:
                raise BadInput(f"{where}: the header must read cell net {' '.join(EVENTS)} node_ff")
            continue
        if len(fields) != len(header):
            raise BadInput(f"{where}: {len(fields)} fields, not {len(header)}")
        cell, net = fields[0], fields[1]
        swings[cell][net] = {event: spice_number(value, where) for event, value in zip(EVENTS, fields[2:])}
        if fields[-1] != "-":
            nodes[cell][net] = spice_number(fields[-1], where) * 1e-15
    if header is None:
        raise BadInput(f"{path} holds no table")
    return swings, nodes


def resistor_swing(cell, net, known):
    """Swing of a node inside a series resistor chain that the schematic
    draws as fewer segments, by length between the named ends."""
    links = defaultdict(list)
    for a, b, length in cell.resistors:
        links[a].append((b, length))
        links[b].append((a, length))
    if len(links[net]) != 2:
        return None
    ends = []
    for first, length in links[net]:
        previous, node, distance = net, first, length
        while node not in known:
            onward = [(other, size) for other, size in links[node] if other != previous]
            if len(links[node]) != 2 or len(onward) != 1:
                return None
            previous, (node, size) = node, onward[0]
            distance += size
        ends.append((known[node], distance))
    (near, d_near), (far, d_far) = ends
    return {event: near[event] + (far[event] - near[event]) * d_near / (d_near + d_far) for event in EVENTS}


def twin_swing(cell, net, known):
    """Swing of a transistor node that the layout leaves unnamed (a unit's
    drain or tail), from the schematic nets with the same terminals. They
    must agree within TWIN_SPREAD at every event."""
    twins, named = schematic_twins(cell.name)
    touching = [device for device in cell.transistors if net in device[1:]]
    mark = signatures(touching, named).get(net)
    rows = [known[twin] for twin in twins.get(mark, []) if twin in known]
    if not rows:
        return None
    for event in EVENTS:
        values = [row[event] for row in rows]
        if max(values) - min(values) > TWIN_SPREAD:
            raise BadInput(f"{cell.name}: the schematic nets that match {net} differ by "
                           f"{(max(values) - min(values)) * 1e3:.3g} mV at {event}")
    return {event: sum(row[event] for row in rows) / len(rows) for event in EVENTS}


def cell_swings(cell, table, nets):
    """Swing of each of nets, or an error naming a net without one. A net
    takes its row in the table, else its place along a resistor chain, else
    the swing of its schematic twins. A supply without a row is still."""
    known = dict(table)
    found = {}
    for net in sorted(nets):
        if net in known:
            found[net] = known[net]
            continue
        if net in SUPPLIES:
            found[net] = dict.fromkeys(EVENTS, 0.0)
            continue
        swing = resistor_swing(cell, net, known)
        if swing is None:
            swing = twin_swing(cell, net, known)
        if swing is None:
            raise BadInput(f"{cell.name}: no swing for net {net}")
        found[net] = swing
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def pair_charges(cell, a, b, swings):
    """Differential charge on (a, b) at each event, in coulombs: the sum over
    every other net x of [C(a, x) - C(b, x)] * dVx."""
    charges = {}
    for event in EVENTS:
        total = 0.0
        for net in cell.neighbours(a) | cell.neighbours(b):
            if net in (a, b):
                continue
            total += (cell.coupling(a, net) - cell.coupling(b, net)) * swings[net][event]
        charges[event] = total
    return charges


def node_capacitance(cell, net, schematic):
    """A node's capacitance is its total extracted capacitance in the cell
    plus what the schematic puts on it (the devices of every block on it),
    as the swing table gives it."""
    if net not in schematic:
        raise BadInput(f"the swing table gives no node capacitance for {cell.name} {net}")
    return cell.total(net) + schematic[net]


def check_pair(cell, a, b):
    for net in (a, b):
        if net not in cell.nets:
            raise BadInput(f"{cell.name}: no net {net}")
        if not cell.neighbours(net) - SUPPLIES - {a, b}:
            raise BadInput(f"{cell.name}: {net} couples to no signal net, so the netlist is not an extraction")


def evaluate(cells, swings, nodes, chosen=None):
    """Input-referred millivolts of every pair and event of the chosen cells
    (default every cell with pairs), as {(cell, a, b): {event: mv}}."""
    chosen = list(PAIRS) if chosen is None else chosen
    unknown = [name for name in chosen if name not in PAIRS]
    if not chosen or unknown:
        raise BadInput(f"no pairs are known for {', '.join(unknown) or 'an empty cell list'}")
    results = {}
    for name in chosen:
        pairs = PAIRS[name]
        if name not in cells:
            raise BadInput(f"the netlist holds no cell {name}")
        cell = cells[name]
        for a, b, _ in pairs:
            check_pair(cell, a, b)
        # Wires of the top cross between blocks, so every coupled net of a
        # cell needs a swing, not only the present neighbours of its pairs.
        coupled = {net for net, _ in cell.caps}
        found = cell_swings(cell, swings.get(name, {}), coupled)
        for a, b, gain in pairs:
            load = (node_capacitance(cell, a, nodes[name]) + node_capacitance(cell, b, nodes[name])) / 2
            charges = pair_charges(cell, a, b, found)
            results[(name, a, b)] = {event: charge / load / gain * 1e3 for event, charge in charges.items()}
    return results


def report(results):
    """Figure lines, and the worst pair and event of operation."""
    lines = []
    worst, trim_worst, where = 0.0, 0.0, None
    for (cell, a, b), figures in results.items():
        stem = f"{cell}_{a}_{b}"
        for event in OPERATION:
            lines.append(f"{stem}_{event}_mv = {figures[event]:.6g}")
            if where is None or abs(figures[event]) > worst:
                worst, where = abs(figures[event]), f"{cell} {a}/{b} {event}"
        lines.append(f"{stem}_mv = {max(abs(figures[event]) for event in OPERATION):.6g}")
        lines.append(f"{stem}_trim_mv = {figures[TRIM]:.6g}")
        trim_worst = max(trim_worst, abs(figures[TRIM]))
    lines.append(f"trim_worst_mv = {trim_worst:.6g}")
    lines.append(f"worst_mv = {worst:.6g}")
    return lines, where


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--swings", default=str(SWINGS))
    parser.add_argument("--cells", help="comma-separated cells whose pairs are read (default every one)")
    args = parser.parse_args(argv)
    if not args.netlist:
        raise BadInput("no netlist given and SIGNOFF_NETLIST is not set")

    cells = read_netlist(args.netlist)
    swings, nodes = read_swings(args.swings)
    chosen = args.cells.split(",") if args.cells is not None else None
    lines, where = report(evaluate(cells, swings, nodes, chosen))
    print("\n".join(lines))
    print(f"worst pair and event: {where}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, BadInput) as error:
        print(f"symmetry.py: {error}", file=sys.stderr)
        sys.exit(1)
