#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gds_fixup.py   resistor layers that Magic leaves out of IHP GDS
# ----------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import klayout.db as db

# ============================================================================
# Kit layers and rules
# ============================================================================

GATPOLY  = (5, 0)
NSD      = (7, 0)
RES      = (24, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# Rppd.d, Rhi.c, Rhi.e
COVER_UM = 0.18

# Take a body as rhigh when nSD already covers it or its cell is named after the
# kit's rhigh generator: Magic writes rhigh and rppd with the same layers.
RHIGH_CELL = re.compile(r"(^|[_$])rhigh([_$\d]|$)", re.IGNORECASE)


# ============================================================================
# Reading
# ============================================================================

def read(path):
    if not path.is_file():
        sys.exit(f"gds_fixup: {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"gds_fixup: {path} is not a readable layout: {error}")
    if not list(layout.top_cells()):
        sys.exit(f"gds_fixup: {path} holds no cell")
    return layout


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index))


# ============================================================================
# Resistor bodies
# ============================================================================

def fix(layout):
    """Cover each rppd and rhigh body in its own cell. Returns the number of bodies."""
    cover = round(COVER_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        bodies = shapes_of(layout, cell, POLYRES)
        if bodies.is_empty():
            continue

        # rsil keeps Magic's EXTBlock
        bodies = bodies.not_interacting(shapes_of(layout, cell, RES))
        if bodies.is_empty():
            continue

        # body and contact heads
        poly = (shapes_of(layout, cell, GATPOLY) + bodies).merged()
        covers = poly.interacting(bodies).sized(cover)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(covers)

        # rhigh also takes nSD
        implant = shapes_of(layout, cell, NSD)
        rhigh = bodies if RHIGH_CELL.search(cell.name) else bodies.interacting(implant)
        if not rhigh.is_empty():
            cell.shapes(layout.layer(*NSD)).insert(covers.interacting(rhigh) - implant)
        count += bodies.count()
    return count


# ============================================================================
# Main
# ============================================================================

def main(argv):
    if len(argv) != 3:
        sys.exit("usage: gds_fixup.py IN.gds OUT.gds")
    source, target = Path(argv[1]), Path(argv[2])
    layout = read(source)
    target.parent.mkdir(parents=True, exist_ok=True)
    count = fix(layout)
    if count:
        layout.write(str(target))
    else:
        shutil.copyfile(source, target)
    print(f"gds_fixup: {count} rppd or rhigh bodies covered, {target} written")


if __name__ == "__main__":
    main(sys.argv)
