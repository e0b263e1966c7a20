# ----------------------------------------------------------------------------
# make_cases.py   wide-line spacing test layouts for wide_space.py
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# ============================================================================
# Layers
# ============================================================================

LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal5": (67, 0),
    "Activ":  (1, 0),
}

# ============================================================================
# Cases
# ============================================================================

# Each case is a list of (layer, polygon points in um). The first three are
# the bank plates of bits 3 and 4 of wien_gain as drawn with 0.40 um between
# the rows, moved to the origin, and then 0.59 and 0.60 um apart.
def plates(space):
    return [("Metal5", [(0, 0), (10.22, 0), (10.22, 10.22), (0, 10.22)]),
            ("Metal5", [(0, 10.22 + space), (13.98, 10.22 + space),
                        (13.98, 24.20 + space), (0, 24.20 + space)])]


def box(layer, x0, y0, x1, y1):
    return (layer, [(x0, y0), (x1, y0), (x1, y1), (x0, y1)])


def line_beside(width, space, layer="Metal5"):
    return [box(layer, 0, 0, width, 20), box(layer, width + space, 0, width + space + 1, 20)]


def offset_plates(shift):
    return [box("Metal5", 0, 0, 10.22, 10.22), box("Metal5", shift, 10.62, shift + 10.22, 20.84)]


CASES = {
    "bank_rows":   plates(0.40),
    "space_059":   plates(0.59),
    "space_060":   plates(0.60),
    "width_1000":  line_beside(10.00, 0.40),
    "width_1001":  line_beside(10.01, 0.40),
    "run_1000":    offset_plates(0.22),
    "run_1001":    offset_plates(0.21),
    "narrow_pair": line_beside(5.00, 0.40),
    "metal2":      line_beside(12.00, 0.40, "Metal2"),
    "metal1":      line_beside(12.00, 0.40, "Metal1"),

    # a line 0.30 um to the left of a wide plate and one 0.50 um to its right,
    # and the same mirrored
    "left_near":   [box("Metal5", 0, 0, 1, 20), box("Metal5", 1.30, 0, 13.30, 20),
                    box("Metal5", 13.80, 0, 14.80, 20)],
    "right_near":  [box("Metal5", 0, 0, 1, 20), box("Metal5", 1.50, 0, 13.50, 20),
                    box("Metal5", 13.80, 0, 14.80, 20)],

    # an arm of the same polygon running 0.40 um beside its wide part
    "notch":       [("Metal5", [(0, 0), (13.40, 0), (13.40, 20), (12.40, 20), (12.40, 1),
                                (12.00, 1), (12.00, 20), (0, 20)])],
    "no_metal":    [box("Activ", 0, 0, 1, 1)],
}


def write(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, points in shapes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
        layout.write(str(folder / f"{name}.gds"))
    (folder / "garbled.gds").write_text("not a layout\n")


if __name__ == "__main__":
    write(Path(sys.argv[1]))
