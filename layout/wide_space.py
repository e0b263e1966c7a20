#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wide_space.py   space beside wide Metal2 to Metal5 lines
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from ring_check import Failure, read, region

# ============================================================================
# Kit layers and rules
# ============================================================================

METALS = {
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
}

# any metal, for a cell that holds nothing to judge
CONDUCTORS = [(8, 0)] + list(METALS.values())

RULES = {
    "Mn.f":    0.60,
    "Mn.f.w":  10.00,
    "Mn.f.cr": 10.00,
}


# ============================================================================
# Measurement
# ============================================================================

def run_length(pair):
    """Length over which the two edges of a pair face each other."""
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0
    dx, dy = first.p2.x - first.p1.x, first.p2.y - first.p1.y
    ends = sorted(((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length
                  for point in (second.p1, second.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def key(pair):
    """The same two edges, whichever layer reported them first."""
    edges = []
    for edge in (pair.first, pair.second):
        ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
        edges.append(tuple(ends))
    return tuple(sorted(edges))


# The kit's deck (table 5.17) checks Mn.f as a shielded separation between a
# metal and its part wider than Mn.f.w. Where two such lines face each other,
# that check gives no marker, so the separation is measured here unshielded.
def markers(layout, metal):
    dbu = layout.dbu
    half = round(RULES["Mn.f.w"] / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.separation_check(wide, round(RULES["Mn.f"] / dbu), False, db.Metrics.Projection,
                                   None, round(RULES["Mn.f.cr"] / dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        found.setdefault(key(pair), (pair.distance() * dbu, run_length(pair) * dbu,
                                     pair.bbox().center().to_dtype(dbu)))
    return wide.count(), list(found.values())


# ============================================================================
# Check
# ============================================================================

def check(path, name):
    layout, cell = read(path, name)
    if all(region(layout, cell, layer).is_empty() for layer in CONDUCTORS):
        raise Failure(f"{name} holds no Metal1 to Metal5, so there is nothing to judge")

    counts = []
    broken = []
    for label, layer in METALS.items():
        count, found = markers(layout, region(layout, cell, layer))
        counts.append(f"{label} {count}")
        broken += [(space, label, centre.x, centre.y, run) for space, run, centre in found]
    if broken:
        broken.sort()
        lines = [f"{name} breaks Mn.f on {label}: {space:.3f} um over a run of {run:.3f} um "
                 f"at ({x:.3f}, {y:.3f}) um, under {RULES['Mn.f']:.2f} um"
                 for space, label, x, y, run in broken]
        raise Failure("\nwide_space: ".join(lines))
    return (f"{name}: Mn.f held, lines wider than {RULES['Mn.f.w']:.1f} um: {', '.join(counts)}; "
            f"no space under {RULES['Mn.f']:.2f} um beside them over a run of more than "
            f"{RULES['Mn.f.cr']:.1f} um")


# ============================================================================
# Main
# ============================================================================

def main(argv):
    if len(argv) != 3:
        sys.exit("usage: wide_space.py GDS CELL")
    try:
        print(f"wide_space: {check(Path(argv[1]), argv[2])}")
    except Failure as failure:
        sys.exit(f"wide_space: {failure}")
    except Exception as error:
        sys.exit(f"wide_space: {type(error).__name__}: {error}")


if __name__ == "__main__":
    main(sys.argv)
