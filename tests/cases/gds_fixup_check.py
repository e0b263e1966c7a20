# ----------------------------------------------------------------------------
# gds_fixup_check.py   resistor layers of a GDS, as a Tcl dict
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

# ============================================================================
# Kit layers and rules
# ============================================================================

GATPOLY  = (5, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# Rppd.d, Rhi.c, Rhi.e
COVER_UM = 0.18


# ============================================================================
# Shapes
# ============================================================================

def load(path):
    layout = db.Layout()
    layout.read(path)
    return layout


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


# ============================================================================
# Checks
# ============================================================================

def covers(layout, cell, layer, body):
    poly = (region(layout, cell, GATPOLY) + body).merged().interacting(body)
    reach = poly.sized(round(COVER_UM / layout.dbu))
    return int((reach - region(layout, cell, layer)).is_empty())


def changed(layout, cell, before):
    """Layers whose shapes in the cell differ from the same cell in another layout."""
    other = before.cell(cell.name)
    layers = set()
    for source in (layout, before):
        for index in source.layer_indexes():
            info = source.get_info(index)
            layers.add((info.layer, info.datatype))
    return [f"{number}/{datatype}" for number, datatype in sorted(layers)
            if not (region(layout, cell, (number, datatype))
                    ^ region(before, other, (number, datatype))).is_empty()]


# ============================================================================
# Main
# ============================================================================

def main(argv):
    layout = load(argv[1])
    before = load(argv[2]) if len(argv) > 2 else None

    # resistor cells, not the top
    report = []
    for cell in layout.each_cell():
        body = region(layout, cell, POLYRES)
        if body.is_empty() or not cell.is_leaf():
            continue
        fields = [f"extblock {covers(layout, cell, EXTBLOCK, body)}",
                  f"nsd {covers(layout, cell, NSD, body)}"]
        if before is not None:
            fields.append("changed {" + " ".join(changed(layout, cell, before)) + "}")
        report.append(f"{cell.name} {{{' '.join(fields)}}}")
    print(" ".join(sorted(report)))


if __name__ == "__main__":
    main(sys.argv)
