#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw.py    writes the GDS of each drawn cell
# ------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/draw.py OUT_DIR [CELL ...]

Writes OUT_DIR/CELL.gds for each cell named (default: every block and every
top cell). A top cell's GDS holds its blocks, drawn from their scripts."""

import importlib
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import top  # noqa: E402

BLOCKS = top.BLOCKS
CELLS  = top.CELLS


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    out_dir = argv[1]
    names = argv[2:] or list(BLOCKS + CELLS)
    unknown = [name for name in names if name not in BLOCKS + CELLS]
    if unknown:
        sys.exit(f"draw.py: no cell named {', '.join(unknown)}")
    os.makedirs(out_dir, exist_ok=True)

    for name in names:
        if name in BLOCKS:
            layout = db.Layout()
            layout.dbu = 0.001
            importlib.import_module(name).draw(layout)
            layout.write(os.path.join(out_dir, f"{name}.gds"))

    # every top cell comes from one drawing of the blocks
    tops = [name for name in names if name in CELLS]
    if tops:
        layout = db.Layout()
        layout.dbu = 0.001
        cells = top.draw_all(layout)
        for name in tops:
            write(layout, cells[name], os.path.join(out_dir, f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv)
