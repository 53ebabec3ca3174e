#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kit_rules.py  LU.b and wide-line spacing measured on a GDS
# ----------------------------------------------------------------------------

import math
import sys

import klayout.db as db

# ---- Layers (IHP SG13G2 layer map) ------------------------------------------
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# ---- Rules ------------------------------------------------------------------
LU_B_UM = 20.0

# layer: (wider than um, over a run above um, space um)
WIDE_SPACING = {
    "Metal1": [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

# The reach of a tie is the Minkowski sum with a 64-gon inscribed in the
# circle of the rule, so a covered point is never farther than the rule and
# at most 0.12 % nearer.
CIRCLE_SIDES = 64


class RuleError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")
    if not layout.top_cells():
        raise RuleError(f"{path} holds no cell")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected 1")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def lu_b(layout, top):
    """N+ active outside every well that lies farther than 20 um from a tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    contact = region(layout, top, CONT)

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(contact)
    radius = LU_B_UM / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(circle, False))
    uncovered = nplus - reach.merged()
    return uncovered.area() * dbu * dbu, sum(1 for _ in uncovered.each())


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def wide_parts(metal, width, dbu):
    """Parts of metal wider than width: a square just over width fits there."""
    half = round(width / dbu / 2) + 1
    return metal.sized(-half, -half, 2).sized(half, half, 2) & metal


def wide_spacing(layout, top, name):
    dbu = layout.dbu
    metal = region(layout, top, METALS[name])
    found = []
    for width, run, space in WIDE_SPACING[name]:
        wide = wide_parts(metal, width, dbu)
        if wide.is_empty():
            continue
        touching = wide.sized(1)
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Euclidian, None,
                                  round(run / dbu), None)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                inside = db.Edges([edge]).inside_part(touching)
                if inside.length() * dbu > run:
                    found.append((width, run, space, pair.distance() * dbu))
                    break
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        print("usage: kit_rules.py FILE.gds", file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[0])
        area, count = lu_b(layout, top)
        lines = [f"lu_b_uncovered_um2 = {area:.6g}", f"lu_b_violations = {count}"]
        total = count
        for name in METALS:
            found = wide_spacing(layout, top, name)
            total += len(found)
            lines.append(f"wide_space_{name.lower()}_violations = {len(found)}")
            for width, run, space, distance in found:
                lines.append(f"  {name}: {distance:.3f} um beside a line wider than {width} um"
                             f" over a run above {run} um, needs {space} um")
    except RuleError as error:
        print(f"kit_rules.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
