"""Latch-up distance (LU.b) and wide-metal spacing, measured on built GDS files.

usage: rules.py CELL.gds [CELL.gds ...]
Prints what it measured on each cell and exits 1 on a violation or on a file
or layer that cannot be read.
"""
import math
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
LU_B_UM = 20.0

# metal, min width and run of the wide line, the space beside it
WIDE = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# every drawn cell has devices, so these must be there
REQUIRED = {"Activ": ACTIV, "Cont": CONT, "Metal1": (8, 0)}


class Unreadable(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"{path}: cannot read ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, one expected")
    present = {(info.layer, info.datatype) for info in
               (layout.get_info(index) for index in layout.layer_indexes())}
    for name, key in REQUIRED.items():
        if key not in present:
            raise Unreadable(f"{path}: no {name} ({key[0]}/{key[1]}) to measure")
    return layout, tops[0], present


def region(layout, top, key):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius, dbu, sides=64):
    # a polygon inside the circle of this radius, so that reach is never overstated
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / sides)),
                                round(r * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])


def reach(ties, radius, dbu):
    grown = db.Region()
    for polygon in ties.each():
        grown.insert(polygon.minkowski_sum(disc(radius, dbu), False))
    return grown.merged()


def latchup(layout, top):
    """the farthest point of N+ outside a well from a contacted p+ substrate tie"""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = activ - psd - nwell
    ties = (activ & psd - nwell).interacting(cont)
    if nplus.is_empty():
        return None, []
    if ties.is_empty():
        return math.inf, list(nplus.each())
    missed = nplus - reach(ties, LU_B_UM, dbu)
    # bisection for the figure, to 0.05 um
    low, high = 0.0, LU_B_UM if missed.is_empty() else 4 * LU_B_UM
    if not (nplus - reach(ties, high, dbu)).is_empty():
        return math.inf, list(missed.each())
    while high - low > 0.05:
        middle = (low + high) / 2
        if (nplus - reach(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high, list(missed.each())


def wide_spacing(layout, top, key, width, run, space):
    """pairs closer than space beside metal wider than width over a run above run"""
    dbu = layout.dbu
    metal = region(layout, top, key)
    if metal.is_empty():
        return None, []
    half = int(round(width / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, []
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                              int(round(run / dbu)) + 1, None)
    near = pairs.polygons(1).interacting(wide.sized(1))
    return len(wide), list(near.each())


def check(path):
    layout, top, present = load(path)
    dbu = layout.dbu
    failed = False
    far, missed = latchup(layout, top)
    if far is None:
        print(f"{top.name} LU.b: no N+ outside a well")
    else:
        verdict = "ok" if not missed else f"{len(missed)} N+ regions beyond {LU_B_UM:g} um, first at " \
            f"({missed[0].bbox().center().x * dbu:.2f}, {missed[0].bbox().center().y * dbu:.2f})"
        print(f"{top.name} LU.b: farthest N+ outside a well {far:.2f} um from a substrate tie "
              f"(limit {LU_B_UM:g}) {verdict}")
        failed |= bool(missed)
    for name, key, width, run, space in WIDE:
        if key not in present:
            print(f"{top.name} {name} wider than {width:g} um: layer not drawn")
            continue
        count, errors = wide_spacing(layout, top, key, width, run, space)
        label = f"{top.name} {name} space {space:g} um beside lines wider than {width:g} um, run above {run:g} um"
        if not errors:
            print(f"{label}: {count} wide regions, ok")
            continue
        first = errors[0].bbox().center()
        print(f"{label}: {len(errors)} violations, first at ({first.x * dbu:.2f}, {first.y * dbu:.2f})")
        failed = True
    return failed


def main(paths):
    if not paths:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            failed |= check(path)
        except Unreadable as error:
            print(f"error: {error}")
            failed = True
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
