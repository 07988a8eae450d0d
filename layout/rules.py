"""Two of the kit's layout rules in the form that the kit's KLayout deck, as signoff runs
it, does not check on these blocks; this script stands in for them (README, Known issues).

LU.b   every part of N+Activ outside NWell lies within 20 um of a substrate tie (p+ Activ
       outside NWell). The deck keeps a whole Activ shape once any part of it is in reach,
       so a 20 um long sink finger with one end beside a tie passes there.
Mn.f   (M1.f to M5.f) at least 0.6 um between two metal shapes that face each other over
       a run of more than 10 um where one of them is wider than 10 um. The deck measures
       the metal against its own wide part: it finds a narrow line beside a wide plate,
       but not two wide plates facing each other (tried on 14 um plates 0.5 um apart).

    python3 layout/rules.py build/layout/A.gds [B.gds ...]

Prints each violation as CELL/RULE with its count and its first places (the cell's own
um), then one line 'rules: N violations in M cells'. Exits 1 on any violation, and 2 when
a file is missing or holds no cell.
"""
import math
import sys
from pathlib import Path

import klayout.db as db

# layers (the kit's layer table)
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}

# the kit's values (design rules, Latch-up and Metal1 / Metal(n))
TIE_REACH = 20.0      # LU.b, um
WIDE = 10.0           # Mn.f: a line this wide or wider, um (as the kit's deck takes it)
RUN = 10.0            # Mn.f: over a parallel run of more than this, um
WIDE_SPACE = 0.6      # Mn.f: the space it needs, um
ROUND = 128           # sides of the polygon that stands for the reach's circle


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def latchup(layout, cell):
    """Parts of N+Activ outside NWell farther than TIE_REACH from every substrate tie."""
    um = 1 / layout.dbu
    chip = db.Region(cell.bbox().enlarged(int(50 * um), int(50 * um)))
    pwell = chip - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nactiv = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    # The polygon's corners lie on the reach's circle and its sides fall inside it by at
    # most TIE_REACH (1 - cos(pi / ROUND)), 6 nm: the check is that much stricter at most.
    circle = db.Polygon([db.Point(round(TIE_REACH * um * math.cos(2 * math.pi * k / ROUND)),
                                  round(TIE_REACH * um * math.sin(2 * math.pi * k / ROUND)))
                         for k in range(ROUND)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    far = (nactiv - reach.merged()).merged()
    return [polygon.bbox().center() for polygon in far.each()]


def wide_space(layout, cell, layer):
    """Places where a metal shape wider than WIDE faces another closer than WIDE_SPACE over
    a run of more than RUN."""
    um = 1 / layout.dbu
    metal = region(layout, cell, layer)
    wide = metal.sized(-round(WIDE / 2 * um)).sized(round(WIDE / 2 * um))
    # the wide parts' sides that are the metal's own sides
    wide_sides = wide.edges() & metal.edges()
    pairs = metal.space_check(round(WIDE_SPACE * um), False, db.Metrics.Projection, None,
                              round(RUN * um) + 1, None)
    places = []
    for pair in pairs.each():
        if any((db.Edges([edge]) & wide_sides).length() > 0 for edge in (pair.first, pair.second)):
            places.append(pair.bbox().center())
    return places


def check(path):
    """{rule: [places]} of one GDS's top cell, in um."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    if cell is None:
        raise ValueError("no cell")
    found = {"LU.b": latchup(layout, cell)}
    for name, layer in METALS.items():
        found[f"{name}.f"] = wide_space(layout, cell, layer)
    return cell.name, {rule: [(p.x * layout.dbu, p.y * layout.dbu) for p in places]
                       for rule, places in found.items() if places}


def main(paths):
    if not paths:
        print("rules: no GDS named", file=sys.stderr)
        return 2
    total, cells = 0, 0
    for path in map(Path, paths):
        if not path.is_file():
            print(f"rules: {path} is missing", file=sys.stderr)
            return 2
        try:
            name, found = check(path)
        except Exception as error:  # an unread file is never a pass
            print(f"rules: {path} could not be read: {error}", file=sys.stderr)
            return 2
        for rule, places in found.items():
            shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:3])
            more = f" and {len(places) - 3} more" if len(places) > 3 else ""
            print(f"{name}/{rule}: {len(places)} at {shown}{more}")
            total += len(places)
        cells += bool(found)
        print(f"{name}: {'LU.b, M1.f to M5.f clean' if not found else 'violations above'}")
    print(f"rules: {total} violations in {cells} cells")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
