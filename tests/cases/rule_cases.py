"""Small drawn layouts for the rule script's tests, each with the violations it must report."""

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def box(cell, layout, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def nmos_and_tie(distance):
    """A 2 um N+ square and a p+ tie `distance` um to its right (edge to edge)."""
    def draw(cell, layout):
        box(cell, layout, ACTIV, 0, 0, 2, 2)
        box(cell, layout, ACTIV, 2 + distance, 0, 3 + distance, 2)
        box(cell, layout, PSD, 1.8 + distance, -0.2, 3.2 + distance, 2.2)
    return draw


def long_nplus(cell, layout):
    # 40 um of N+ with a tie at its left end: the right 20 um or so is out of reach
    box(cell, layout, ACTIV, 0, 0, 40, 1)
    box(cell, layout, ACTIV, -2, 0, -1, 1)
    box(cell, layout, PSD, -2.2, -0.2, -0.8, 1.2)


def ntap_far(cell, layout):
    # N+ inside a well is no latch-up source, however far the tie
    box(cell, layout, NWELL, -1, -1, 3, 3)
    box(cell, layout, ACTIV, 0, 0, 2, 2)
    box(cell, layout, ACTIV, 60, 0, 61, 2)
    box(cell, layout, PSD, 59.8, -0.2, 61.2, 2.2)


def no_tie(cell, layout):
    box(cell, layout, ACTIV, 0, 0, 2, 2)


def tie(cell, layout):
    box(cell, layout, ACTIV, -3, -3, -2, -2)
    box(cell, layout, PSD, -3.2, -3.2, -1.8, -1.8)


def pair(layer, width, space, run, other_width=None):
    """A line `width` wide and `run` long, and a parallel one `space` beside it over the same run."""
    def draw(cell, layout):
        tie(cell, layout)
        box(cell, layout, layer, 0, 0, run, width)
        box(cell, layout, layer, 0, width + space, run, width + space + (other_width or width))
    return draw


def short_overlap(cell, layout):
    # wide Metal1 lines 0.20 um apart but side by side for only 0.8 um
    tie(cell, layout)
    box(cell, layout, M1, 0, 0, 5, 0.5)
    box(cell, layout, M1, 4.2, 0.7, 9.2, 1.2)


# name: (drawing, LU.b violations, wide-spacing violations)
CASES = {
    "tie_at_15um": (nmos_and_tie(15), 0, 0),
    "tie_at_25um": (nmos_and_tie(25), 1, 0),
    "long_nplus": (long_nplus, 1, 0),
    "ntap_far": (ntap_far, 0, 0),
    "no_tie": (no_tie, 1, 0),
    "m1_wide_at_0p20": (pair(M1, 0.5, 0.20, 5), 0, 1),
    "m1_wide_at_0p23": (pair(M1, 0.5, 0.23, 5), 0, 0),
    "m1_narrow_at_0p20": (pair(M1, 0.28, 0.20, 5), 0, 0),
    "m1_wide_beside_narrow": (pair(M1, 0.5, 0.20, 5, other_width=0.2), 0, 1),
    "m1_short_overlap": (short_overlap, 0, 0),
    "m2_wide_at_0p23": (pair(M2, 0.5, 0.23, 5), 0, 1),
    "m2_wide_at_0p25": (pair(M2, 0.5, 0.25, 5), 0, 0),
    "m3_very_wide_at_0p5": (pair(M3, 12, 0.5, 12), 0, 1),
    "m3_very_wide_at_0p61": (pair(M3, 12, 0.61, 12), 0, 0),
    "m3_very_wide_short_run": (pair(M3, 12, 0.5, 9), 0, 0),
    "tm2_wide_at_4p5": (pair(TM2, 6, 4.5, 60), 0, 1),
    "tm2_wide_at_5p1": (pair(TM2, 6, 5.1, 60), 0, 0),
    "tm2_wide_short_run": (pair(TM2, 6, 4.5, 40), 0, 0),
}


def write(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    CASES[name][0](cell, layout)
    layout.write(str(path))
    return path
