"""LU.b and the space beside wide metal, measured on drawn GDS files.

The kit's deck passes LU.b when an N+ area merely touches the 20 um zone round a tie, so the farthest
point of every N+ area is measured here instead.
"""

import argparse
import math
import pathlib
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# name, layers, wider than, run over, least space (um)
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mx.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mx.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# reported spaces are searched up to this multiple of the limit
SEARCH = 4.0


class LayoutError(Exception):
    pass


def load(path):
    """Flattened top cell of a GDS file and its database unit in um."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    """Polygon inside a circle of the radius, so that reach through it is never overstated."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    return db.Polygon(points)


def reach(ties, radius):
    zone = db.Region()
    for polygon in ties.each():
        zone.insert(polygon.minkowski_sum(circle(radius), False))
    return zone.merged()


def latch_up(layout, top):
    """Farthest distance from N+ active outside NWell to a substrate tie, in um, with the uncovered area."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    outside = activ - nwell
    nplus = outside - psd
    ties = outside & psd
    if nplus.is_empty():
        return None, 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.area() * dbu * dbu, nplus.count()
    limit = round(LU_B_UM / dbu)
    uncovered = nplus - reach(ties, limit)
    if not uncovered.is_empty():
        low, high = limit, limit
        while not (nplus - reach(ties, high)).is_empty() and high < 100 * limit:
            high *= 2
    else:
        low, high = 0, limit
    # bisect to 10 nm
    while high - low > round(0.01 / dbu):
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, uncovered.area() * dbu * dbu, nplus.count()


def wide_space(layout, top, layer, wider, run, limit):
    """Least space beside a part wider than the width limit, over a run longer than the run limit.

    Returns (least space in um or None, number of places under the limit).
    """
    dbu = layout.dbu
    metal = region(layout, top, METALS[layer])
    if metal.is_empty():
        return None, 0
    half = round(wider / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0
    near = wide.sized(1)
    pairs = metal.space_check(round(SEARCH * limit / dbu), False, db.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    least, under = None, 0
    for pair in pairs.each():
        edges = db.Edges([pair.first, pair.second])
        if (edges.inside_part(near)).is_empty():
            continue
        space = pair.distance() * dbu
        least = space if least is None else min(least, space)
        if space < limit - 1e-6:
            under += 1
    return least, under


def check(path):
    """Prints the figures of one file; returns the number of violations."""
    layout, top = load(path)
    name = top.name
    failures = 0

    far, uncovered, count = latch_up(layout, top)
    if far is None:
        print(f"{name} LU.b: no N+ active outside NWell")
    else:
        verdict = "ok" if far <= LU_B_UM else "VIOLATION"
        failures += far > LU_B_UM
        print(f"{name} LU.b: {count} N+ areas, farthest from a substrate tie {far:.2f} um "
              f"(at most {LU_B_UM:g}), {uncovered:.3f} um2 beyond {LU_B_UM:g} um: {verdict}")

    for rule, layers, wider, run, limit in WIDE_RULES:
        for layer in layers:
            least, under = wide_space(layout, top, layer, wider, run, limit)
            if least is None:
                print(f"{name} {rule} {layer}: no line wider than {wider:g} um within {SEARCH * limit:g} um "
                      f"of another over a run above {run:g} um")
                continue
            verdict = "ok" if under == 0 else "VIOLATION"
            failures += under
            print(f"{name} {rule} {layer}: least space beside lines wider than {wider:g} um over a run above "
                  f"{run:g} um {least:.3f} um (at least {limit:g}), {under} under: {verdict}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failures = 0
    try:
        for path in args.gds:
            failures += check(path)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"rules: {failures} violations in {len(args.gds)} files")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
