"""Draw the channel's cells on sky130A: one klayout.db script a block.

    $PYTHON_EXE layout/draw.py [OUTDIR [CELL ...]]   (default build/layout, every cell)
"""

import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

CELLS = ["skim_sink", "mirror_array", "di_input", "integrator", "strongarm", "reset_ref", "bias"]


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    cells = sys.argv[2:] or CELLS
    os.makedirs(out, exist_ok=True)
    for name in cells:
        if name not in CELLS:
            sys.exit(f"draw.py: no cell {name!r} (cells: {' '.join(CELLS)})")
        d = importlib.import_module(name).draw()
        path = os.path.join(out, d.cell.name + ".gds")
        d.write(path)
        b = d.bbox()
        print(f"{path}: {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2")


if __name__ == "__main__":
    main()
