#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_check.py   p+ substrate guard ring of a cell, and its net
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# ============================================================================
# Kit layers and rules
# ============================================================================

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
PSD      = (14, 0)
RES      = (24, 0)
NWELL    = (31, 0)
MIM      = (36, 0)
POLYRES  = (128, 0)

# metals and their label layers
METALS = {
    "Metal1":    (METAL1,     (8, 25)),
    "Metal2":    ((10, 0),    (10, 25)),
    "Metal3":    ((30, 0),    (30, 25)),
    "Metal4":    ((50, 0),    (50, 25)),
    "Metal5":    ((67, 0),    (67, 25)),
    "TopMetal1": ((126, 0),   (126, 25)),
    "TopMetal2": ((134, 0),   (134, 25)),
}

# cuts between conductors
CUTS = [
    (CONT,       "Activ",     "Metal1"),
    (CONT,       "GatPoly",   "Metal1"),
    ((19, 0),    "Metal1",    "Metal2"),
    ((29, 0),    "Metal2",    "Metal3"),
    ((49, 0),    "Metal3",    "Metal4"),
    ((66, 0),    "Metal4",    "Metal5"),
    ((125, 0),   "Metal5",    "TopMetal1"),
    ((133, 0),   "TopMetal1", "TopMetal2"),
]

# Ring.gap is the project's rule: no stretch of ring longer than this lacks a
# contact, so the tie holds the substrate at every point of the ring.
RULES = {
    "Ring.gap":  2.00,
}

DEVICES = [
    ("gates",     "MOS gate",      "MOS gates"),
    ("mims",      "MIM",           "MIMs"),
    ("resistors", "resistor body", "resistor bodies"),
    ("nwells",    "NWell",         "NWells"),
]


class Failure(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read(path, name):
    if not path.is_file():
        raise Failure(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"{path} is not a readable layout: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"{path} holds no cell {name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))


def microns(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.2f}, {box.bottom:.2f}; {box.right:.2f}, {box.top:.2f}) um"


def counted(count, singular, plural):
    return f"{count} {singular if count == 1 else plural}"


# ============================================================================
# Devices
# ============================================================================

def devices(layout, cell):
    poly = region(layout, cell, GATPOLY)
    resistors = (region(layout, cell, POLYRES) + (poly & region(layout, cell, RES))).merged()
    return {
        "gates":     (poly & region(layout, cell, ACTIV)) - resistors,
        "mims":      region(layout, cell, MIM),
        "resistors": resistors,
        "nwells":    region(layout, cell, NWELL),
    }


def described(found):
    return ", ".join(counted(found[key].count(), singular, plural)
                     for key, singular, plural in DEVICES if not found[key].is_empty())


# ============================================================================
# Ring
# ============================================================================

def closed(shapes):
    return [polygon for polygon in shapes.each() if polygon.holes() > 0]


def rings(layout, cell):
    """Closed pieces of p+ tap with Metal1 outside NWell, or a Failure that names where the ring opens."""
    tap = region(layout, cell, ACTIV) & region(layout, cell, PSD)
    outside = tap - region(layout, cell, NWELL)
    ring = outside & region(layout, cell, METAL1)
    found = closed(ring)
    if found:
        return found

    if outside.is_empty():
        raise Failure(f"{cell.name} has no guard ring: no Activ with pSD lies outside NWell")
    largest = max(outside.each(), key=lambda polygon: polygon.area())
    where = f"its largest piece is at {microns(largest.bbox(), layout.dbu)}"
    if not closed(tap):
        raise Failure(f"the guard ring of {cell.name} is open: Activ with pSD forms no closed loop, {where}")
    if not closed(outside):
        crossing = db.Region(closed(tap)[0]) & region(layout, cell, NWELL)
        raise Failure(f"the guard ring of {cell.name} is open where NWell crosses it "
                      f"at {microns(crossing.bbox(), layout.dbu)}")
    raise Failure(f"the guard ring of {cell.name} is open in Metal1: Activ with pSD closes, Metal1 over it does not, {where}")


def strays(found, ring):
    """Devices that do not lie in the hole of the ring."""
    hole = db.Region(ring).holes()
    return {key: shapes.not_inside(hole) for key, shapes in found.items()}


def side(box, ring):
    distances = {
        "left":   box.center().x - ring.left,
        "right":  ring.right - box.center().x,
        "bottom": box.center().y - ring.bottom,
        "top":    ring.top - box.center().y,
    }
    return min(distances, key=distances.get)


def contacts(layout, cell, ring):
    """The longest stretch of the ring without a contact, when one exceeds Ring.gap."""
    shapes = db.Region(ring)
    reach = round(RULES["Ring.gap"] / 2 / layout.dbu)
    bare = shapes - (region(layout, cell, CONT) & shapes).sized(reach)
    if bare.is_empty():
        return None

    # length along the side that holds each bare piece
    stretches = []
    for piece in bare.each():
        box = piece.bbox()
        where = side(box, ring.bbox())
        along = box.height() if where in ("left", "right") else box.width()
        stretches.append(((along + 2 * reach) * layout.dbu, where, box))
    length, where, box = max(stretches, key=lambda stretch: stretch[0])
    return (f"the guard ring of {cell.name} lacks contacts over {length:.2f} um of its {where} side "
            f"at {microns(box, layout.dbu)}, more than Ring.gap of {RULES['Ring.gap']:.2f} um"
            + (f" ({len(stretches)} such stretches)" if len(stretches) > 1 else ""))


# ============================================================================
# Net
# ============================================================================

def labels(layout, cell, ring):
    """Labels of the net that holds the ring's Activ."""
    poly = region(layout, cell, GATPOLY)
    bodies = region(layout, cell, POLYRES)
    shapes = {
        "Activ":   region(layout, cell, ACTIV) - poly,
        "GatPoly": poly - bodies,
    }
    for name, (layer, _) in METALS.items():
        shapes[name] = region(layout, cell, layer)
    cuts = {layer: region(layout, cell, layer) for layer, _, _ in CUTS}

    # flood from the ring through the cuts
    net = {name: db.Region() for name in shapes}
    net["Activ"] = shapes["Activ"].interacting(db.Region(ring))
    grown = True
    while grown:
        grown = False
        for layer, lower, upper in CUTS:
            for source, target in ((lower, upper), (upper, lower)):
                reached = shapes[target].interacting(cuts[layer].interacting(net[source]))
                if not (reached - net[target]).is_empty():
                    net[target] = (net[target] + reached).merged()
                    grown = True

    names = set()
    for name, (_, label) in METALS.items():
        if not net[name].is_empty():
            names.update(text.string for text in texts(layout, cell, label).interacting(net[name]).each())
    return names


def on_net(layout, cell, ring, wanted):
    names = labels(layout, cell, ring)
    if not names:
        return f"the guard ring of {cell.name} is on no labelled net, not on {wanted}"
    if wanted not in names:
        return f"the guard ring of {cell.name} is on {', '.join(sorted(names))}, not on {wanted}"
    others = sorted(names - {wanted})
    if others:
        return f"the guard ring of {cell.name} is on {wanted} shorted to {', '.join(others)}"
    return None


# ============================================================================
# Check
# ============================================================================

def check(path, name, wanted):
    layout, cell = read(path, name)
    found = devices(layout, cell)
    total = sum(shapes.count() for shapes in found.values())
    if total == 0:
        raise Failure(f"{name} holds no device (MOS gate, MIM, resistor body or NWell)")
    closures = rings(layout, cell)

    # innermost ring that holds every device
    scored = []
    for ring in closures:
        away = strays(found, ring)
        scored.append((sum(shapes.count() for shapes in away.values()), ring.area(), ring, away))
    scored.sort(key=lambda score: score[:2])
    count, _, ring, away = scored[0]
    if count:
        first = next(polygon for shapes in away.values() for polygon in shapes.each())
        raise Failure(f"{counted(count, 'device lies', 'devices lie')} outside the guard ring of {name} "
                      f"at {microns(ring.bbox(), layout.dbu)} ({described(away)}), "
                      f"the first at {microns(first.bbox(), layout.dbu)}")

    # contacts and net of each ring that holds them
    problems = []
    for count, _, ring, _ in scored:
        if count:
            break
        problem = contacts(layout, cell, ring) or on_net(layout, cell, ring, wanted)
        if problem is None:
            return (f"{name}: {counted(len(closures), 'closed ring', 'closed rings')}, guard ring at "
                    f"{microns(ring.bbox(), layout.dbu)} with {counted(total, 'device', 'devices')} inside "
                    f"({described(found)}), on {wanted}")
        problems.append(problem)
    raise Failure(problems[0])


# ============================================================================
# Main
# ============================================================================

def main(argv):
    words = argv[1:]
    wanted = "VSS"
    if len(words) == 4 and words[2] == "--net":
        wanted = words[3]
        words = words[:2]
    if len(words) != 2 or not wanted:
        sys.exit("usage: ring_check.py GDS CELL [--net NAME]")
    try:
        print(f"ring_check: {check(Path(words[0]), words[1], wanted)}")
    except Failure as failure:
        sys.exit(f"ring_check: {failure}")
    except Exception as error:
        sys.exit(f"ring_check: {type(error).__name__}: {error}")


if __name__ == "__main__":
    main(sys.argv)
