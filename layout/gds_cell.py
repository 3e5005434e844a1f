#!/usr/bin/env python3
"""Write one cell of a GDS, with every cell under it, as a GDS of its own (that cell its only top cell).

Why: the drawn band bank is a leaf of the drawn vco (layout/vco.tcl draws it once and places it three
times); the bank's own bench takes the bank alone, so its layout is cut out of the vco's GDS rather than
drawn twice.

    gds_cell.py IN.gds CELL OUT.gds
"""
import sys

import klayout.db as db


def write_cell(src, name, dst):
    """Copy cell `name` of GDS src, with its subcells, into GDS dst; ValueError if src has no such cell."""
    layout = db.Layout()
    layout.read(src)
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{src} has no cell {name}")
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.select_cell(cell.cell_index())
    layout.write(dst, opts)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        write_cell(argv[1], argv[2], argv[3])
    except (ValueError, RuntimeError) as e:
        print(f"gds_cell: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
