#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw.py    writes the GDS of each drawn block
# ------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/draw.py OUT_DIR [CELL ...]

Writes OUT_DIR/CELL.gds for each cell named (default: every block)."""

import importlib
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

BLOCKS = ("inswitch", "preamp", "latch", "trimdac", "dacref", "bias")


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    out_dir = argv[1]
    names = argv[2:] or list(BLOCKS)
    os.makedirs(out_dir, exist_ok=True)
    for name in names:
        if name not in BLOCKS:
            sys.exit(f"draw.py: no block named {name}")
        layout = db.Layout()
        layout.dbu = 0.001
        importlib.import_module(name).draw(layout)
        layout.write(os.path.join(out_dir, f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv)
