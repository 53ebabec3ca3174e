#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rule_layouts.py  Known-answer layouts for check_rules.py
# ----------------------------------------------------------------------------
#
# Usage: rule_layouts.py FOLDER  writes CASE.gds for every case below.
# Boxes are (layer, x0, y0, x1, y1) in um on the kit's layer numbers.

import os
import sys

import klayout.db as db

LAYER = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "Metal1": (8, 0), "Metal2": (10, 0), "TopMetal2": (134, 0)}

# ---- Substrate tie and N+ areas -------------------------------------------------
# The tie is 1 um square at the origin, so an N+ strip from x = 5 to x = X at
# y = 0 to 1 has its farthest point X - 1 um from the tie.

TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("Cont", 0.42, 0.42, 0.58, 0.58)]

CASES = {
    # worst 14 um: pass
    "tie_near": TIE + [("Activ", 5, 0, 15, 1)],
    # worst 29 um: fail
    "tie_far": TIE + [("Activ", 5, 0, 30, 1)],
    # two strips, worst is the corner (20, 5) at 19.4 um, in both orders
    "tie_two_far_first": TIE + [("Activ", 5, 4, 20, 5), ("Activ", 5, 0, 13, 1)],
    "tie_two_near_first": TIE + [("Activ", 5, 0, 13, 1), ("Activ", 5, 4, 20, 5)],
    # N+ 30 um away but inside NWell: not judged
    "tie_far_in_well": TIE + [("Activ", 5, 0, 30, 1), ("NWell", 4, -1, 31, 2)],
    # a pSD area without a contact is no tie
    "tie_without_contact": TIE[:2] + [("Activ", 5, 0, 15, 1)],

    # Metal1 0.5 um wide, neighbour 0.25 um away over 5 um: pass
    "m1_wide_space_ok": [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.75, 5, 0.91)],
    # the same at 0.20 um: fail (0.22 um beside a line wider than 0.3 um)
    "m1_wide_space_bad": [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.70, 5, 0.86)],
    # 0.20 um but a parallel run of only 0.8 um: pass
    "m1_wide_short_run": [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.70, 0.8, 0.86)],
    # two 0.2 um lines 0.19 um apart: neither is wide, pass
    "m1_narrow_lines": [("Metal1", 0, 0, 5, 0.2), ("Metal1", 0, 0.39, 5, 0.59)],
    # 12 um square with a line 0.5 um away over 12 um: fail (0.6 um)
    "m1_huge_space_bad": [("Metal1", 0, 0, 12, 12), ("Metal1", 0, 12.5, 12, 12.7)],
    # Metal2 0.5 um wide, neighbour 0.23 um away: fail (0.24 um)
    "m2_wide_space_bad": [("Metal2", 0, 0, 5, 0.5), ("Metal2", 0, 0.73, 5, 0.93)],
    # the same at 0.25 um: pass
    "m2_wide_space_ok": [("Metal2", 0, 0, 5, 0.5), ("Metal2", 0, 0.75, 5, 0.95)],
    # TopMetal2 6 um wide, 60 um long, neighbour 4 um away: fail (5 um)
    "tm2_wide_space_bad": [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10, 60, 12)],
    # the same at 5.5 um: pass
    "tm2_wide_space_ok": [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 11.5, 60, 13.5)],
}


def write(folder, name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x0, y0, x1, y1 in boxes:
        index = layout.layer(*LAYER[layer])
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    os.makedirs(sys.argv[1], exist_ok=True)
    for name, boxes in CASES.items():
        write(sys.argv[1], name, boxes)
