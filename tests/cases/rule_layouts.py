# ----------------------------------------------------------------------------
# rule_layouts.py  Small layouts with a known answer for kit_rules.py
# ----------------------------------------------------------------------------
# Each case is drawn into a GDS at test time, because the project commits no
# GDS. Sizes are in um. The answer is the number of violations of each rule.

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)


def draw(path, boxes):
    """boxes: (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for (layer, datatype), left, bottom, right, top_edge in boxes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x, y, width=2.0):
    return [(ACTIV, x, y, x + width, y + 1)]


# name: (boxes, {figure: violations})
CASES = {
    # N+ whose far end is 19 um from the tie, then 21 um
    "lu_b_near": (tie(0, 0) + nplus(15, 0, 5), {"lu_b_violations": 0}),
    "lu_b_far": (tie(0, 0) + nplus(15, 0, 7), {"lu_b_violations": 1}),
    # N+ inside an NWell needs no substrate tie
    "lu_b_in_well": (tie(0, 0) + nplus(40, 0) + [(NWELL, 38, -2, 45, 3)], {"lu_b_violations": 0}),
    # a p+ area with no contact is no tie
    "lu_b_no_contact": ([(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2)] + nplus(30, 0),
                        {"lu_b_violations": 1}),

    # Metal1 0.5 um wide, a neighbour 0.20 um away over 2 um, then 0.23 um
    "m1_wide_close": ([(METAL1, 0, 0, 0.5, 3), (METAL1, 0.7, 0, 0.9, 2)],
                      {"wide_space_metal1_violations": 1}),
    "m1_wide_clear": ([(METAL1, 0, 0, 0.5, 3), (METAL1, 0.73, 0, 0.93, 2)],
                      {"wide_space_metal1_violations": 0}),
    # the same space over a run of 0.8 um only
    "m1_wide_short_run": ([(METAL1, 0, 0, 0.5, 3), (METAL1, 0.7, 0, 0.9, 0.8)],
                          {"wide_space_metal1_violations": 0}),
    # a 0.25 um line is not wide, so 0.20 um beside it passes this rule
    "m1_narrow": ([(METAL1, 0, 0, 0.25, 3), (METAL1, 0.45, 0, 0.65, 2)],
                  {"wide_space_metal1_violations": 0}),

    # Metal3 0.5 um wide: 0.23 um fails, 0.25 um passes
    "m3_wide_close": ([(METAL3, 0, 0, 0.5, 3), (METAL3, 0.73, 0, 0.93, 2)],
                      {"wide_space_metal3_violations": 1}),
    "m3_wide_clear": ([(METAL3, 0, 0, 0.5, 3), (METAL3, 0.75, 0, 0.95, 2)],
                      {"wide_space_metal3_violations": 0}),

    # Metal3 12 um wide over a 12 um run: 0.5 um fails, 0.65 um passes
    "m3_very_wide_close": ([(METAL3, 0, 0, 12, 12), (METAL3, 12.5, 0, 13, 12)],
                           {"wide_space_metal3_violations": 1}),
    "m3_very_wide_clear": ([(METAL3, 0, 0, 12, 12), (METAL3, 12.65, 0, 13.15, 12)],
                           {"wide_space_metal3_violations": 0}),

    # TopMetal2 6 um wide over a 60 um run: 4 um fails, 5.5 um passes
    "tm2_wide_close": ([(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10, 0, 12, 60)],
                       {"wide_space_topmetal2_violations": 1}),
    "tm2_wide_clear": ([(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 11.5, 0, 13.5, 60)],
                       {"wide_space_topmetal2_violations": 0}),
}
