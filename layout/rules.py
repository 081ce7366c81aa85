import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers from the kit's layer table (libs.tech/klayout/tech/sg13g2.lyp)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

LATCHUP_REACH = 20.0
CIRCLE_POINTS = 128

# name, layer, space, wider than, run above (um), as the kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR
WIDE_SPACING = [("M1.e", "M1", 0.22, 0.3, 1.0), ("M1.f", "M1", 0.6, 10.0, 10.0)]
for level in ("M2", "M3", "M4", "M5"):
    WIDE_SPACING += [(f"{level}.e", level, 0.24, 0.39, 1.0), (f"{level}.f", level, 0.6, 10.0, 10.0)]
WIDE_SPACING += [("TM2.bR", "TM2", 5.0, 5.0, 50.0)]

SHOWN = 10


class RuleError(Exception):
    pass


def load(path, name):
    if not Path(path).is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not readable GDS: {error}")
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{path} has no cell {name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def required(shapes, name, layer, rule):
    if shapes.is_empty():
        raise RuleError(f"{rule} needs {name} ({layer[0]}/{layer[1]}), which has no shapes in this cell")
    return shapes


def microns(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


# N+ active is Activ without pSD or nSD:block, because the kit implants every
# Activ n+ unless one of them is drawn over it. A substrate tie is Activ under
# pSD. Both count only outside NWell and PWell:block, where the kit's deck puts
# p-well, so the npn13G2 Activ outside nSD:block counts as N+ there too.
def latchup(layout, cell):
    activ = required(region(layout, cell, ACTIV), "Activ", ACTIV, "LU.b")
    psd = required(region(layout, cell, PSD), "pSD", PSD, "LU.b")
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) - wells
    ties = (activ & psd) - wells

    # corners of the circle lie on its radius, so the reach falls short of the rule by
    # at most 6 nm between corners and never exceeds it
    radius = LATCHUP_REACH / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ties.decompose_convex_to_region().minkowski_sum(circle).merged()
    outside = nplus - reach
    areas = nplus.interacting(outside)
    places = [f"LU.b: N+ more than {LATCHUP_REACH:g} um from a substrate tie at {microns(part.bbox(), layout.dbu)}"
              for part in outside.each()]
    return areas.count(), places


def wide_spacing(layout, metals, name, level, space, width, run):
    metal = metals[level]
    half = int(round(width / layout.dbu)) // 2
    wide = metal.sized(-half).sized(half)

    # shielding off, because the wide part overlaps its own line and would hide every neighbour
    pairs = wide.separation_check(metal, int(round(space / layout.dbu)), False, db.Region.Projection, None,
                                  int(round(run / layout.dbu)) + 1, None, False)
    gaps = pairs.polygons().merged()
    places = [f"{name}: space under {space:g} um beside a line wider than {width:g} um at {microns(gap.bbox(), layout.dbu)}"
              for gap in gaps.each()]
    return gaps.count(), places


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
        counts, places = {}, []
        counts["LU.b"], found = latchup(layout, cell)
        places += found

        metals = {level: region(layout, cell, layer) for level, layer in METALS.items()}
        required(metals["M1"], "Metal1", METALS["M1"], "M1.e")
        for name, level, space, width, run in WIDE_SPACING:
            counts[name], found = wide_spacing(layout, metals, name, level, space, width, run)
            places += found
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for level, layer in METALS.items():
        if metals[level].is_empty():
            print(f"rules: {cell.name} has no shapes on {layer[0]}/{layer[1]}, so {level} has no line to check",
                  file=sys.stderr)
    for name, count in counts.items():
        print(f"{name} = {count}")
    for place in places[:SHOWN]:
        print(place, file=sys.stderr)
    if len(places) > SHOWN:
        print(f"rules: {len(places) - SHOWN} more places not shown", file=sys.stderr)
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
