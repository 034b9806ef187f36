#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cdl.py    CDL netlist of a cell from its schematics
# ------------------------------------------------------------------------------
"""Usage: python3 layout/cdl.py CELL OUT SPICE ...

Writes CELL and every subcircuit under it, leaves first, as CDL: the
netlist that LVS compares with the layout, with comments and continuation
lines removed. A subcircuit that no file defines must be a kit device."""

import os
import sys

KIT_PREFIX = "sky130_fd_pr__"


class BadInput(Exception):
    pass


def logical_lines(path):
    lines = []
    with open(path) as text:
        for raw in text:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise BadInput(f"{path}: continuation with no line before it")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(" ".join(line.split()))
    return lines


def subcircuits(paths):
    found = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            head = line.split()[0].lower()
            if head == ".subckt":
                fields = line.split()
                if len(fields) < 2:
                    raise BadInput(f"{path}: .subckt without a name")
                current = fields[1]
                if current in found:
                    raise BadInput(f"{path}: {current} is defined twice")
                found[current] = {"ports": fields[2:], "body": []}
            elif head == ".ends":
                current = None
            elif current is not None:
                found[current]["body"].append(line)
    return found


def instance_cell(line):
    """The subcircuit an X line calls: the last field that is not a parameter."""
    fields = [field for field in line.split()[1:] if "=" not in field]
    if not fields:
        raise BadInput(f"'{line}' names no subcircuit")
    return fields[-1]


def order(cell, found, done=None, path=()):
    done = [] if done is None else done
    if cell in path:
        raise BadInput(f"{cell} contains itself")
    for line in found[cell]["body"]:
        if line[0].lower() != "x":
            continue
        child = instance_cell(line)
        if child in found:
            if child not in done:
                order(child, found, done, path + (cell,))
        elif not child.startswith(KIT_PREFIX):
            raise BadInput(f"{cell} calls {child}, which no file defines")
    if cell not in done:
        done.append(cell)
    return done


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    cell, out, paths = argv[1], argv[2], argv[3:]
    try:
        found = subcircuits(paths)
        if cell not in found:
            raise BadInput(f"no file defines {cell}")
        cells = order(cell, found)
    except (BadInput, OSError) as error:
        sys.exit(f"cdl.py: {error}")

    lines = ["*.BUSDELIMITER [", f"* CDL of {cell}, written by layout/cdl.py from {', '.join(paths)}", ""]
    for name in cells:
        lines.append(f".SUBCKT {name} {' '.join(found[name]['ports'])}")
        lines += found[name]["body"]
        lines += [f".ENDS {name}", ""]
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
