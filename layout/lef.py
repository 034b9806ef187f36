#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lef.py    LEF abstract of a drawn cell from its GDS
# ------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/lef.py GDS CELL SCHEMATIC OUT

Writes the LEF abstract of CELL: a pin for every port label in the top cell,
made of the whole metal piece under the label, and every other piece of
metal under OBS. Pins follow the port order of CELL's .subckt in SCHEMATIC."""

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import cdl  # noqa: E402

# metal, its label datatype, LEF name
METALS = (
    ((67, 20), (67, 5), "li1"),
    ((68, 20), (68, 5), "met1"),
    ((69, 20), (69, 5), "met2"),
    ((70, 20), (70, 5), "met3"),
    ((71, 20), (71, 5), "met4"),
    ((72, 20), (72, 5), "met5"),
)

SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}
OUTPUTS  = re.compile(r"(^|_)(out|outb)$")
CLOCKS   = {"clk"}
LOGIC    = re.compile(r"(^|_)(cal|trim\d)$")


class BadInput(Exception):
    pass


def ports(schematic, cell):
    """Port names of CELL's .subckt in SCHEMATIC."""
    found = cdl.subcircuits([schematic])
    if cell not in found:
        raise BadInput(f"{schematic} has no .subckt {cell}")
    return found[cell]["ports"]


def shape_text(polygon, dbu):
    polygon = polygon.to_dtype(dbu)
    if polygon.is_box():
        box = polygon.bbox()
        return f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"
    points = " ".join(f"{point.x:.3f} {point.y:.3f}" for point in polygon.each_point_hull())
    return f"POLYGON {points} ;"


def pieces(region):
    """Hole-free polygons of a merged region."""
    for polygon in region.merged().each():
        yield polygon.resolved_holes() if polygon.holes() else polygon


def abstract(gds, name, order):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(name)
    if cell is None:
        raise BadInput(f"{gds} holds no cell {name}")
    dbu = layout.dbu
    box = cell.bbox()
    # shapes stay in the cell's own coordinates; ORIGIN places them
    shift = db.Vector(-box.left, -box.bottom)

    pins = {}
    metal = {}
    for drawing, text, lef_name in METALS:
        index = layout.find_layer(*drawing)
        region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        region.merge()
        metal[lef_name] = region
        labels = layout.find_layer(*text)
        if labels is None:
            continue
        for shape in cell.shapes(labels).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            under = region.interacting(spot)
            if under.is_empty():
                raise BadInput(f"{name}: label {shape.text.string} on {lef_name} lies on no {lef_name}")
            pins.setdefault(shape.text.string, {}).setdefault(lef_name, db.Region()).insert(under)

    missing = [port for port in order if port not in pins]
    extra = [pin for pin in pins if pin not in order]
    if missing or extra:
        raise BadInput(f"{name}: ports without a label: {missing}; labels that are no port: {extra}")

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  ORIGIN {shift.x * dbu:.3f} {shift.y * dbu:.3f} ;",
        f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;",
    ]
    taken = {lef_name: db.Region() for _, _, lef_name in METALS}
    for port in order:
        use = SUPPLIES.get(port, "CLOCK" if port in CLOCKS else "SIGNAL" if LOGIC.search(port) or OUTPUTS.search(port) else "ANALOG")
        direction = "OUTPUT" if OUTPUTS.search(port) else "INOUT" if port in SUPPLIES else "INPUT"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for _, _, lef_name in METALS:
            if lef_name not in pins[port]:
                continue
            lines.append(f"      LAYER {lef_name} ;")
            for polygon in pieces(pins[port][lef_name]):
                lines.append("        " + shape_text(polygon, dbu))
            taken[lef_name].insert(pins[port][lef_name])
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for _, _, lef_name in METALS:
        rest = metal[lef_name] - taken[lef_name]
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {lef_name} ;")
        for polygon in pieces(rest):
            lines.append("      " + shape_text(polygon, dbu))
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    gds, name, schematic, out = argv[1:]
    try:
        text = abstract(gds, name, ports(schematic, name))
    except (BadInput, cdl.BadInput, OSError) as error:
        sys.exit(f"lef.py: {error}")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
