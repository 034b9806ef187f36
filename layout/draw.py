#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw.py    draws the preamp and latch layouts
# ------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/draw.py OUT_DIR [CELL ...]

Writes OUT_DIR/CELL.gds for each cell named (default: preamp and latch)."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import latch
import preamp

BLOCKS = {"preamp": preamp.draw, "latch": latch.draw}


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
        BLOCKS[name](layout)
        layout.write(os.path.join(out_dir, f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv)
