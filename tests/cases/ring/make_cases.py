# ----------------------------------------------------------------------------
# make_cases.py   guard-ring test layouts for ring_check.py
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "layout"))
from ring_check import RULES

# ============================================================================
# Kit layers and rules
# ============================================================================

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes":   (128, 0),
}

LABELS = {
    "Metal1":    (8, 25),
    "Metal2":    (10, 25),
    "TopMetal1": (126, 25),
}

DRAWN = {
    "Cnt.a":   0.16,
    "Cnt.b":   0.18,
    "Cnt.c":   0.07,
    "M1.c1":   0.05,
    "pSD.c1":  0.03,
    "via":     0.19,
    "pad":     0.40,
    "top":     1.00,
}

# inner box of the ring, and the span of the gap in its top side
INNER = (0.0, 0.0, 20.0, 12.0)
GAP   = (10.0, 10.5)

# one layout per case, each a change from the passing one
CASES = {
    "passing":      {},
    "contact_near": {"right": RULES["Ring.gap"] - 0.05},
    "contact_gap":  {"right": RULES["Ring.gap"] + 0.05},
    "contact_side": {"right": "bare"},
    "open":         {"cut": ("Activ", "pSD", "Cont", "Metal1")},
    "open_metal":   {"cut": ("Metal1",)},
    "nwell_cut":    {"nwell_cut": True},
    "wrong_net":    {"stack": False, "metal1_label": "VDD"},
    "short_net":    {"short": True},
    "unlabelled":   {"stack_label": None},
    "outside":      {"mim": (22.0, 2.0, 25.0, 5.0)},
    "missing":      {"ring": False},
}


# ============================================================================
# Drawing
# ============================================================================

def box(cell, name, x0, y0, x1, y1):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))


def label(cell, name, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*LABELS[name])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def row(low, high, gap):
    """Lower edges of contacts from low to high at the kit's pitch, with a wider gap after the fourth when given."""
    pitch = DRAWN["Cnt.a"] + DRAWN["Cnt.b"]
    edges = []
    edge = low
    while edge + DRAWN["Cnt.a"] <= high:
        edges.append(edge)
        edge += pitch
        if gap is not None and len(edges) == 4:
            edge += gap - DRAWN["Cnt.b"]
    return edges


def frame(cell, name, grow, cut):
    """Shapes of a ring layer grown by an amount each way, less the gap in the top side when cut."""
    x0, y0, x1, y1 = INNER
    width = DRAWN["Cnt.a"] + 2 * DRAWN["Cnt.c"]
    dbu = cell.layout().dbu
    shapes = (db.Region(db.DBox(x0 - width - grow, y0 - width - grow, x1 + width + grow, y1 + width + grow).to_itype(dbu))
              - db.Region(db.DBox(x0 + grow, y0 + grow, x1 - grow, y1 - grow).to_itype(dbu)))
    if name in cut:
        shapes -= db.Region(db.DBox(GAP[0], y1 - 1.0, GAP[1], y1 + width + 1.0).to_itype(dbu))
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(shapes)


def ring(cell, right, cut):
    """Ring of p+ tap whose inner edge is INNER, with a contact row on each side."""
    x0, y0, x1, y1 = INNER
    size, space, enclose = DRAWN["Cnt.a"], DRAWN["Cnt.b"], DRAWN["Cnt.c"]
    width = size + 2 * enclose

    # tap layers
    frame(cell, "Activ", 0.0, cut)
    frame(cell, "pSD", DRAWN["pSD.c1"], cut)
    frame(cell, "Metal1", DRAWN["M1.c1"] - enclose, cut)

    # contact rows, the right one as the case asks
    for y in (y0 - width + enclose, y1 + enclose):
        for x in row(x0 - width + enclose, x1 + width - enclose, None):
            if not ("Cont" in cut and y > y1 and x + size > GAP[0] and x < GAP[1]):
                box(cell, "Cont", x, y, x + size, y + size)
    for x, gap in ((x0 - width + enclose, None), (x1 + enclose, right)):
        if gap == "bare":
            continue
        for y in row(y0 - enclose + space, y1 + enclose - space, gap):
            box(cell, "Cont", x, y, x + size, y + size)


def devices(cell, mim):
    """An NMOS, a PMOS in its NWell, a MIM and a resistor body."""
    box(cell, "Activ", 2.0, 2.0, 6.0, 3.0)
    box(cell, "GatPoly", 3.6, 1.8, 4.4, 3.2)

    box(cell, "NWell", 9.0, 2.0, 14.0, 8.0)
    box(cell, "Activ", 10.0, 4.0, 13.0, 5.0)
    box(cell, "pSD", 9.8, 3.8, 13.2, 5.2)
    box(cell, "GatPoly", 11.1, 3.8, 11.9, 5.2)

    box(cell, "MIM", *mim)

    box(cell, "GatPoly", 15.5, 6.5, 16.5, 10.5)
    box(cell, "PolyRes", 15.5, 7.0, 16.5, 10.0)


def stack(cell, x, y, text):
    """Via stack from Metal1 to TopMetal1, labelled on TopMetal1."""
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        square(cell, name, x, y, DRAWN["pad"])
    for name in ("Via1", "Via2", "Via3", "Via4"):
        square(cell, name, x, y, DRAWN["via"])
    square(cell, "TopVia1", x, y, DRAWN["pad"])
    square(cell, "TopMetal1", x, y, DRAWN["top"])
    if text is not None:
        label(cell, "TopMetal1", text, x, y)


def case(layout, name, change):
    options = {
        "ring":         True,
        "right":        None,
        "cut":          (),
        "nwell_cut":    False,
        "stack":        True,
        "stack_label":  "VSS",
        "metal1_label": None,
        "short":        False,
        "mim":          (15.0, 2.0, 18.0, 5.0),
    }
    options.update(change)
    top = layout.create_cell(name)
    inner = layout.create_cell(f"{name}_devices")
    devices(inner, options["mim"])
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    width = DRAWN["Cnt.a"] + 2 * DRAWN["Cnt.c"]
    middle = -width / 2

    if options["ring"]:
        ring(top, options["right"], options["cut"])
    if options["nwell_cut"]:
        box(top, "NWell", -1.0, 5.0, 1.0, 7.0)
    if options["stack"]:
        stack(top, middle, middle, options["stack_label"])
    if options["metal1_label"] is not None:
        label(top, "Metal1", options["metal1_label"], 5.0, middle)

    # VDD rail over the ring, joined to it by a via only when shorted
    box(top, "Metal2", 9.8, -2.0, 10.2, 1.0)
    label(top, "Metal2", "VDD", 10.0, -1.5)
    if options["short"]:
        square(top, "Via1", 10.0, middle, DRAWN["via"])


# ============================================================================
# Main
# ============================================================================

def main(argv):
    if len(argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, change in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        case(layout, name, change)
        layout.write(str(folder / f"{name}.gds"))

    # bytes of no layout format, the same on each run
    junk = bytes((37 * k + 11) % 251 for k in range(4096))
    (folder / "garbled.gds").write_bytes(junk)
    print(f"make_cases: {len(CASES)} layouts and a garbled file written to {folder}")


if __name__ == "__main__":
    main(sys.argv)
