#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# symmetry_swings.py    writes the swing table of the symmetry bench
# ------------------------------------------------------------------------------
"""Usage: python3 bench/symmetry_swings.py OUT_DIR [TABLE]

Runs one schematic transient of chukar at tt in OUT_DIR and writes the swing
of every net of each cell in symmetry.PAIRS at each event, the nets inside
its own subcircuits included, with the node capacitance of the pair nets,
to TABLE (default bench/symmetry_swings.txt). The rows of the top chukar
carry flat names (xlatch_xp), as its extraction does."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from symmetry import EVENTS, PAIRS, SWINGS, BadInput, flatten, read_schematics  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
FIRST_EDGE = 10e-9
SETTLED = 0.2e-9        # before an edge, where the previous phase has settled
INPUT_MV = 5.0
TRIM_AT = 203e-9        # code 32 to 31 in the reset phase after the ninth decision
TRIM_SETTLED = 2e-9
STOP = 209e-9
AC_HZ = 1e8
# Nets drawn as mirror images. The clock events give both the mean of their
# two swings, because code 32 leaves the schematic slightly off balance and
# the clock events must hold only what an edge does to both sides. The top
# takes the mirror nets of its leaves in flat names.
MIRRORS = {
    "latch":  ["xp xn", "dp dn", "inp inn", "xp_b xn_b", "set_n reset_n", "q qb", "out outb", "q_stack qb_stack"],
    "preamp": ["outp outn", "inp inn", "auxp auxn", "srcp srcn", "r1a r2a", "r1b r2b", "r1c r2c", "r1d r2d",
               "r3a1 r3b1", "r3a2 r3b2"],
    "trimdac": ["auxp auxn"],
}
CLOCK_EVENTS = ("clock_rise", "clock_fall")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------


def placed(subcircuits, top):
    """Instance, cell and wires of each subcircuit that the top places."""
    for fields in subcircuits[top][1]:
        if fields[0][0].lower() != "x":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        cell = nodes[-1].lower()
        if cell in subcircuits:
            yield fields[0].lower(), cell, nodes[:-1]


def top_nodes():
    """ngspice node of every net of each cell in PAIRS, seen from the
    bench's xdut, and the mirror nets of each. The top's nets are flat, as
    its extraction names them."""
    subcircuits = read_schematics()
    if "chukar" not in subcircuits:
        raise BadInput("no schematic defines chukar")
    top_ports = subcircuits["chukar"][0]
    outside = dict(zip(top_ports, ["vdd", "0", "inp", "inn", "vcal", "ibias", "clk"] +
                       [f"trim{bit}" for bit in range(6)] + ["cal", "out", "outb"]))
    if len(outside) != len(top_ports):
        raise BadInput("chukar's ports are not the ones that this script drives")

    flat_nets, _, _ = flatten(subcircuits, "chukar")
    top = {net: outside[route[0]] if route[0] in outside else "xdut." + ".".join(route)
           for net, route in flat_nets.items()}

    # leaves, and their mirrors in flat names
    nodes, mirrors, top_mirrors = {}, {}, []
    for instance, cell, wires in placed(subcircuits, "chukar"):
        ports = subcircuits[cell][0]
        if len(ports) != len(wires):
            raise BadInput(f"chukar's {instance} has {len(wires)} nodes, {cell} {len(ports)} ports")
        leaf_nets, _, _ = flatten(subcircuits, cell)
        wired = dict(zip(ports, wires))
        in_top = {net: wired.get(net, f"{instance}_{net}") for net in leaf_nets}
        missing = sorted(net for net in in_top.values() if net not in top)
        if missing:
            raise BadInput(f"chukar's flat schematic has no {', '.join(missing)}")
        if cell in PAIRS:
            nodes[cell] = {net: top[in_top[net]] for net in sorted(leaf_nets)}
            mirrors[cell] = MIRRORS.get(cell, [])
        for pair in MIRRORS.get(cell, []):
            top_mirrors.append(" ".join(in_top[net] for net in pair.split()))
    if "chukar" in PAIRS:
        nodes["chukar"] = {net: top[net] for net in sorted(top)}
        mirrors["chukar"] = list(dict.fromkeys(top_mirrors))
    missing = set(PAIRS) - set(nodes)
    if missing:
        raise BadInput(f"chukar instantiates no {', '.join(sorted(missing))}")
    return nodes, mirrors


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def includes():
    """The leaf and top schematics that cells.inc lists, by absolute path."""
    paths = re.findall(r"^\.include\s+(\S+)", (ROOT / "bench" / "cells.inc").read_text(), re.M)
    return [str((ROOT / "bench" / path).resolve()) for path in paths]


def input_wave():
    """vd steps by 2 * INPUT_MV every two clocks, 5 ns after a rising edge,
    so that each decision flips after one that repeats."""
    points, level = [(0.0, INPUT_MV)], INPUT_MV
    for edge in range(1, 10, 2):
        at = FIRST_EDGE + edge * PERIOD + 5e-9
        points += [(at, level), (at + 1e-10, -level)]
        level = -level
    return " ".join(f"{t:.4g} {v * 1e-3:.4g}" for t, v in points)


def deck(nodes, probes):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BadInput("PDK_ROOT is not set")
    saved = sorted({node for cell in nodes.values() for node in cell.values()} - {"0"})
    step = f"pwl(0 {{a}} {TRIM_AT:.4g} {{a}} {TRIM_AT + 1e-10:.4g} {{b}})"
    lines = [
        "chukar symmetry swings",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".param vdd = {VDD}",
        ".param vcm = 0.9",
        ".temp 27",
        "xdut vdd 0 inp inn vcal ibias clk trim0 trim1 trim2 trim3 trim4 trim5 cal out outb chukar",
        *[f".include {path}" for path in includes()],
        f".include {ROOT / 'bench' / 'fixture.inc'}",
        "vripple_on ripple_on 0 0",
        f"vd vd 0 pwl({input_wave()})",
        "vcal_pin cal 0 0",
    ]
    for bit in range(6):
        low, high = (VDD, 0) if bit == 5 else (0, VDD)
        lines.append(f"vtrim{bit} trim{bit} 0 " + step.format(a=low, b=high))
    for index, node in enumerate(probes):
        lines.append(f"iprobe{index} 0 {node} dc 0 ac 0")
    lines += [
        ".control",
        "save " + " ".join(f"v({node})" for node in saved),
        f"tran 10p {STOP:.4g}",
        "wrdata swings.dat " + " ".join(f"v({node})" for node in saved),
    ]
    for index, node in enumerate(probes):
        lines += [
            f"alter @iprobe{index}[acmag] = 1",
            f"ac lin 1 {AC_HZ:.4g} {AC_HZ:.4g}",
            f"let node_c = imag(1 / v({node})) / (2 * pi * {AC_HZ:.4g})",
            f"echo node{index} = $&node_c",
            f"alter @iprobe{index}[acmag] = 0",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", saved


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------


def read_waves(path, names):
    """wrdata columns: time and value for each vector."""
    waves = {name: [] for name in names}
    times = []
    for text in Path(path).read_text().splitlines():
        fields = [float(field) for field in text.split()]
        if len(fields) != 2 * len(names):
            raise BadInput(f"{path}: a line holds {len(fields)} values, not {2 * len(names)}")
        times.append(fields[0])
        for index, name in enumerate(names):
            waves[name].append(fields[2 * index + 1])
    if not times:
        raise BadInput(f"{path} is empty")
    return times, waves


def at(times, values, t):
    for index in range(1, len(times)):
        if times[index] >= t:
            t0, t1 = times[index - 1], times[index]
            share = 0.0 if t1 == t0 else (t - t0) / (t1 - t0)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BadInput(f"no sample at {t:.4g} s")


def crossing(times, values, level, rising, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    raise BadInput(f"no {'rising' if rising else 'falling'} crossing of {level} after {after:.4g} s")


def events(times, waves, clk_buf):
    """Windows (before, after) of each event. The clock events are averaged
    over cycles that decide up and down alike, so that they hold only what
    every edge does. A decision is what it leaves from one reset phase to
    the next (q, qb, out, outb and what follows them), because the StrongARM
    nodes are reset before the next decision and carry no charge into it."""
    clock, out = waves["clk"], waves["out"]
    windows = {"clock_rise": {True: [], False: []}, "clock_fall": {True: [], False: []},
               "decision_up": [], "decision_down": []}
    decided = {}
    for edge in range(1, 10):
        rise = crossing(times, clock, VDD / 2, True, FIRST_EDGE + (edge - 0.5) * PERIOD)
        fall = crossing(times, clock, VDD / 2, False, rise)
        buffered_rise = crossing(times, waves[clk_buf], 0.9 * VDD, True, rise - SETTLED)
        buffered_fall = crossing(times, waves[clk_buf], 0.1 * VDD, False, fall - SETTLED)
        up = at(times, out, fall - SETTLED) > VDD / 2
        decided[edge] = (rise, up)
        if edge >= 2:
            windows["clock_rise"][up].append((rise - SETTLED, buffered_rise))
            windows["clock_fall"][up].append((fall - SETTLED, buffered_fall))
    for edge in range(2, 10, 2):
        (rise, up), (next_rise, _) = decided[edge], decided[edge + 1]
        if up == decided[edge - 1][1]:
            raise BadInput(f"the decision at edge {edge} did not flip")
        windows["decision_up" if up else "decision_down"].append((rise - SETTLED, next_rise - SETTLED))
    for event in ("clock_rise", "clock_fall"):
        if not windows[event][True] or not windows[event][False]:
            raise BadInput(f"{event} saw decisions one way only")
    windows["trim_step"] = [(TRIM_AT - SETTLED / 2, TRIM_AT + TRIM_SETTLED)]
    return windows


def swing(times, values, windows):
    def mean(spans):
        return sum(at(times, values, t1) - at(times, values, t0) for t0, t1 in spans) / len(spans)

    if isinstance(windows, dict):
        return (mean(windows[True]) + mean(windows[False])) / 2
    return mean(windows)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------


def cell_table(nets, times, waves, windows, mirrors):
    """{net: [swing of each event]} of one cell, mirror nets evened out at
    the clock events."""
    table = {}
    for net, node in nets.items():
        table[net] = [0.0 if node == "0" else swing(times, waves[node], windows[event]) for event in EVENTS]
    for pair in mirrors:
        a, b = pair.split()
        if a not in table or b not in table:
            raise BadInput(f"mirror nets {a} and {b} are not both in the schematic")
        for event in CLOCK_EVENTS:
            index = EVENTS.index(event)
            table[a][index] = table[b][index] = (table[a][index] + table[b][index]) / 2
    return table


def write_table(path, nodes, mirrors, times, waves, windows, capacitance):
    rows = []
    for cell, nets in nodes.items():
        swings = cell_table(nets, times, waves, windows, mirrors[cell])
        for net, values in swings.items():
            farads = capacitance.get((cell, net))
            rows.append([cell, net] + [f"{value:.4f}" for value in values] +
                        ["-" if farads is None else f"{farads * 1e15:.2f}"])
    header = ["cell", "net", *EVENTS, "node_ff"]
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    rule = "# " + "-" * 78
    text = [
        rule,
        "# symmetry_swings.txt    generated by bench/symmetry_swings.py, do not edit",
        rule,
        "",
        "# Written by make symmetry-swings from one schematic transient of chukar",
        "# at tt. Run it again when a schematic changes. Swings in V, node",
        "# capacitance in fF.",
        "",
        "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(),
    ]
    text += ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
    Path(path).write_text("\n".join(text) + "\n")


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    folder = Path(argv[1]).resolve()
    table = Path(argv[2]) if len(argv) > 2 else SWINGS
    folder.mkdir(parents=True, exist_ok=True)

    nodes, mirrors = top_nodes()
    probes = sorted({nodes[cell][net] for cell, pairs in PAIRS.items() for a, b, _ in pairs for net in (a, b)})
    text, saved = deck(nodes, probes)
    (folder / "swings.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    with open(folder / "swings.log", "w") as log:
        status = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "swings.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    output = (folder / "swings.log").read_text(errors="replace")
    if status.returncode != 0 or re.search(r"^\s*(error|fatal)\b", output, re.I | re.M):
        raise BadInput(f"ngspice failed; see {folder / 'swings.log'}")

    times, waves = read_waves(folder / "swings.dat", saved)
    if "clk" not in waves or "out" not in waves:
        raise BadInput("the transient saved no clk or out")
    windows = events(times, waves, nodes["latch"]["clk_buf"])

    found = dict(re.findall(r"^node(\d+) = (\S+)$", output, re.M))
    capacitance = {}
    for cell, pairs in PAIRS.items():
        for a, b, _ in pairs:
            for net in (a, b):
                index = str(probes.index(nodes[cell][net]))
                if index not in found:
                    raise BadInput(f"ngspice printed no capacitance for {nodes[cell][net]}")
                capacitance[(cell, net)] = float(found[index])
    write_table(table, nodes, mirrors, times, waves, windows, capacitance)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, BadInput) as error:
        print(f"symmetry_swings.py: {error}", file=sys.stderr)
        sys.exit(1)
