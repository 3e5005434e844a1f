#!/usr/bin/env python3
"""Add the EXTBlock layer (111/0) to the rppd resistors of a GDS written by Magic.

Why: Magic's sg13g2 rppd generator draws the resistor (GatPoly, PolyRes, SalBlock, pSD) but not
EXTBlock, which the kit's PCell draws over the whole device; without it the extraction finds no
resistor there and LVS fails. The kit PCell's EXTBlock covers the pSD of the contact heads and the
SalBlock of the body, so the fix paints pSD + SalBlock of every rppd cell onto EXTBlock.

An rppd cell is one that holds PolyRes (128/0), SalBlock (28/0) and pSD (14/0); its shapes are
edited in place, so every placement of the cell gets the layer.

    gds_fix.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_rppd_extblock(layout):
    """Give every rppd cell of layout EXTBlock = pSD + SalBlock; return the names of the cells."""
    idx = {key: layout.layer(*key) for key in (POLYRES, SALBLOCK, PSD, EXTBLOCK)}
    fixed = []
    for cell in layout.each_cell():
        shapes = {key: cell.shapes(idx[key]) for key in (POLYRES, SALBLOCK, PSD)}
        if any(s.is_empty() for s in shapes.values()):
            continue
        region = db.Region(shapes[PSD]) + db.Region(shapes[SALBLOCK])
        ext = cell.shapes(idx[EXTBLOCK])
        ext.insert(region.merged() - db.Region(ext))
        fixed.append(cell.name)
    return fixed


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: gds_fix.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    fixed = add_rppd_extblock(layout)
    layout.write(argv[2])
    print(f"EXTBlock added to {len(fixed)} rppd cell(s): {' '.join(fixed)}")


if __name__ == "__main__":
    main(sys.argv)
