#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_rules.py  Latch-up tie distance and wide-line spacing on a GDS
# ----------------------------------------------------------------------------
#
# Usage: check_rules.py LAYOUT.gds [TOPCELL]
# Needs the klayout Python module ($PYTHON_EXE) and $PDK_ROOT.

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    sys.exit("check_rules.py: the klayout module is missing (run it with $PYTHON_EXE)")

# ---- Rules ---------------------------------------------------------------------
# Values in um, from the kit's layout rules (LU.b, M1.e, M1.f, Mn.e, Mn.f,
# TM2.bR). A line is wide when it is wider than the width, and the space
# applies where the parallel run is longer than the run.

TIE_DISTANCE = 20.0

WIDE_RULES = [
    # name     layer        width  run   space
    ("M1.e",  "Metal1",     0.30,  1.0,  0.22),
    ("M1.f",  "Metal1",    10.00, 10.0,  0.60),
    ("M2.e",  "Metal2",     0.39,  1.0,  0.24),
    ("M2.f",  "Metal2",    10.00, 10.0,  0.60),
    ("M3.e",  "Metal3",     0.39,  1.0,  0.24),
    ("M3.f",  "Metal3",    10.00, 10.0,  0.60),
    ("M4.e",  "Metal4",     0.39,  1.0,  0.24),
    ("M4.f",  "Metal4",    10.00, 10.0,  0.60),
    ("M5.e",  "Metal5",     0.39,  1.0,  0.24),
    ("M5.f",  "Metal5",    10.00, 10.0,  0.60),
    ("TM2.bR", "TopMetal2", 5.00, 50.0,  5.00),
]

LAYERS = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4",
          "Metal5", "TopMetal2"]


# ---- Kit layer map -------------------------------------------------------------

def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("check_rules.py: PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        sys.exit("check_rules.py: can't read the kit's layer map %s: %s" % (path, error))
    found = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0]
        if name.endswith(".drawing") and "/" in source:
            number, datatype = source.split("/")
            found[name[:-len(".drawing")]] = (int(number), int(datatype))
    missing = [layer for layer in LAYERS if layer not in found]
    if missing:
        sys.exit("check_rules.py: layers missing from %s: %s" % (path, " ".join(missing)))
    return found


def read_layout(path, top_name):
    if not os.path.isfile(path):
        sys.exit("check_rules.py: no layout at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit("check_rules.py: can't read %s: %s" % (path, error))
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            sys.exit("check_rules.py: no cell %s in %s" % (top_name, path))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit("check_rules.py: %s has %d top cells, name one" % (path, len(tops)))
        top = tops[0]
    return layout, top


# ---- LU.b ----------------------------------------------------------------------
# Ties are pSD Activ with a contact outside NWell. The distance is grown
# with a 64-gon inside the circle, so a reach is never overstated.

def grown(region, distance, dbu):
    if distance <= 0:
        return region.dup()
    radius = distance / dbu
    sides = 64
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return region.minkowski_sum(db.Polygon(points)).merged()


def tie_distance(regions, dbu):
    nplus = (regions["Activ"] - regions["pSD"] - regions["NWell"]).merged()
    ties = ((regions["Activ"] & regions["pSD"]) - regions["NWell"]).interacting(regions["Cont"]).merged()
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()
    far = nplus - grown(ties, TIE_DISTANCE, dbu)
    low, high = 0.0, 400.0
    if not (nplus - grown(ties, high, dbu)).is_empty():
        return math.inf, far.count()
    while high - low > 0.01:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high, far.count()


# ---- Wide-line spacing ---------------------------------------------------------

def wide_spacing(metal, width, run, space, dbu):
    half = int(round(width / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None, 0
    near = metal.separation_check(wide, int(round(2 * space / dbu)), False, db.Region.Euclidian,
                                  None, int(round(run / dbu)) + 1, None)
    distances = [pair.distance() * dbu for pair in near.each()]
    closest = min(distances) if distances else None
    violations = sum(1 for distance in distances if distance < space - 1e-6)
    return wide.count(), closest, violations


# ---- Main ----------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: check_rules.py LAYOUT.gds [TOPCELL]")
    numbers = kit_layers()
    layout, top = read_layout(argv[1], argv[2] if len(argv) == 3 else None)
    dbu = layout.dbu
    regions = {}
    for name in LAYERS:
        index = layout.find_layer(*numbers[name])
        regions[name] = (db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()).merged()
    if regions["Activ"].is_empty() and all(regions[name].is_empty() for name in LAYERS[4:]):
        sys.exit("check_rules.py: %s holds no Activ and no metal on the kit's layers" % argv[1])

    failed = False
    worst, count = tie_distance(regions, dbu)
    verdict = "pass" if worst <= TIE_DISTANCE else "FAIL"
    failed |= verdict == "FAIL"
    print("LU.b    worst N+ to tie %8.2f um  limit %.1f um  regions beyond %d  %s"
          % (worst, TIE_DISTANCE, count, verdict))

    for name, layer, width, run, space in WIDE_RULES:
        lines, closest, violations = wide_spacing(regions[layer], width, run, space, dbu)
        verdict = "pass" if violations == 0 else "FAIL"
        failed |= violations > 0
        shown = "%8.3f um" % closest if closest is not None else "    none   "
        print("%-7s wide lines %4d  closest %s  limit %.2f um  violations %d  %s"
              % (name, lines, shown, space, violations, verdict))
    print("check_rules: %s" % ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
