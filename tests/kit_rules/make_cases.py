#!/usr/bin/env python3
"""Test layouts for the kit-rule script."""

import os
import sys

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

FIGURES = ["lu_b", "metal1_wide_space", "metal1_very_wide_space", "metal2_5_wide_space",
           "metal2_5_very_wide_space", "topmetal2_wide_space"]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def ring(self, layer, x1, y1, x2, y2, width):
        index = self.layout.layer(*layer)
        outer = db.DPolygon(db.DBox(x1, y1, x2, y2))
        outer.insert_hole(db.DBox(x1 + width, y1 + width, x2 - width, y2 - width))
        self.top.shapes(index).insert(outer)

    def tie(self, x, y, size=2.0):
        self.box(ACTIV, x, y, x + size, y + size)
        self.box(PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)

    def nplus(self, x, y, width=2.0, height=2.0):
        self.box(ACTIV, x, y, x + width, y + height)

    def pair(self, layer, wide, gap, narrow, run, x=0.0, y=0.0, length=None):
        # a wide line and a neighbour above it, overlapping over the run
        length = length if length is not None else run
        self.box(layer, x, y, x + length, y + wide)
        self.box(layer, x, y + wide + gap, x + run, y + wide + gap + narrow)

    def write(self, path):
        self.layout.write(path)


# clean content, shared by every drawn case; each case adds its own piece far from it
def clean(drawing):
    drawing.tie(0, 0)
    drawing.nplus(12, 0)
    drawing.box(NWELL, 30, -2, 40, 6)
    drawing.box(ACTIV, 32, 0, 34, 2)
    drawing.box(PSD, 31.8, -0.2, 34.2, 2.2)
    drawing.pair(METAL1, 0.5, 0.3, 0.2, 5, y=10)
    drawing.pair(METAL1, 12, 0.6, 0.2, 12, y=15)
    drawing.pair(METAL3, 0.5, 0.3, 0.2, 5, y=10)
    drawing.pair(METAL2, 12, 0.6, 0.2, 12, y=15)
    drawing.pair(TOPMETAL2, 6, 5, 2, 60, y=40)

    # a narrow stub and a narrow extension on a wide line, alone
    drawing.box(METAL1, 0, 30, 4, 30.5)
    drawing.box(METAL1, 1, 30.5, 1.16, 33)
    drawing.box(METAL1, 4, 30.1, 8, 30.26)


X = 300.0


def lu_b_far(d):
    d.tie(X, 0)
    d.nplus(X + 27, 0)


def lu_b_inside(d):
    # far edge 19 um off the tie
    d.tie(X, 0)
    d.nplus(X + 19, 0)


def lu_b_diagonal(d):
    # 15 um in x and y: 21.2 um apart, though within 20 um along each axis
    d.tie(X, 0)
    d.nplus(X + 17, 17)


def lu_b_diagonal_inside(d):
    # far corner 14 um off in x and y: 19.8 um apart
    d.tie(X, 0)
    d.nplus(X + 14, 14)


def lu_b_part(d):
    # one strip from 10 to 30 um off the tie
    d.tie(X, 0)
    d.nplus(X + 12, 0, width=20)


def lu_b_two(d):
    d.tie(X, 0)
    d.nplus(X + 27, 0)
    d.nplus(X - 27, 0)


def lu_b_well_tap(d):
    # P+ in NWell 5 um off the N+ is no tie; the real one is 25 um off
    d.tie(X, 0)
    d.nplus(X + 27, 0)
    d.box(NWELL, X + 33, -2, X + 40, 4)
    d.box(ACTIV, X + 34, 0, X + 36, 2)
    d.box(PSD, X + 33.8, -0.2, X + 36.2, 2.2)


def lu_b_ntap(d):
    # N+ in NWell is a well tap, no latch-up site
    d.tie(X, 0)
    d.box(NWELL, X + 38, -2, X + 44, 4)
    d.nplus(X + 40, 0)


def lu_b_ring(d):
    # guard ring 60 um inside, 1 um wide: the centre is 29 um from it
    d.ring(ACTIV, X, 0, X + 62, 62, 1)
    d.ring(PSD, X - 0.2, -0.2, X + 62.2, 62.2, 1.4)
    d.nplus(X + 30, 30)


def lu_b_ring_inside(d):
    d.ring(ACTIV, X, 0, X + 42, 42, 1)
    d.ring(PSD, X - 0.2, -0.2, X + 42.2, 42.2, 1.4)
    d.nplus(X + 20, 20)


def m1_wide_space(d):
    d.pair(METAL1, 0.5, 0.2, 0.2, 2, x=X)


def m1_wide_space_inside(d):
    d.pair(METAL1, 0.5, 0.22, 0.2, 2, x=X)


def m1_width_inside(d):
    # 0.30 um is not wider than 0.30 um
    d.pair(METAL1, 0.3, 0.2, 0.2, 2, x=X)


def m1_run_inside(d):
    # run of exactly 1 um beside a longer wide line
    d.pair(METAL1, 0.5, 0.2, 0.2, 1, x=X, length=4)


def m1_both_sides(d):
    d.pair(METAL1, 0.5, 0.2, 0.2, 2, x=X)
    d.box(METAL1, X, -0.4, X + 2, -0.2)


def m1_both_wide(d):
    d.pair(METAL1, 0.5, 0.2, 0.5, 2, x=X)


def m1_notch(d):
    # one U-shaped piece: a wide arm 0.2 um from its own narrow arm
    d.box(METAL1, X, 0, X + 3, 0.5)
    d.box(METAL1, X + 3, 0, X + 3.5, 0.9)
    d.box(METAL1, X, 0.7, X + 3, 0.9)


def m1_jog(d):
    # one neighbour in two steps, 0.20 and 0.21 um off: two edge pairs, one pair of lines
    d.box(METAL1, X, 0, X + 6, 0.5)
    d.box(METAL1, X, 0.7, X + 3, 0.9)
    d.box(METAL1, X + 3, 0.71, X + 6, 0.91)
    d.box(METAL1, X + 2.9, 0.7, X + 3.1, 0.91)


def m1_step(d, wide_length=2.0):
    # a line 0.5 um wide, then 0.2 um, on one straight lower edge; the neighbour runs beneath both
    d.box(METAL1, X, 0, X + wide_length, 0.5)
    d.box(METAL1, X + wide_length, 0, X + 6, 0.2)
    d.box(METAL1, X, -0.4, X + 6, -0.2)


def m1_step_inside(d):
    # only 0.8 um of the run is along the wide part
    m1_step(d, 0.8)


def m1_shielded(d):
    # a 12 um line, a 0.16 um line 0.2 um off it and another 0.2 um beyond: the far one is
    # 0.56 um from the wide line but shielded by the near one
    d.pair(METAL1, 12, 0.2, 0.16, 12, x=X)
    d.box(METAL1, X, 12.56, X + 12, 12.72)


def m1_very_wide(d):
    d.pair(METAL1, 12, 0.4, 0.2, 12, x=X)


def m1_hierarchy(d):
    # one violation in a subcell placed twice
    sub = d.layout.create_cell("pair")
    d.box(METAL1, 0, 0, 2, 0.5, cell=sub)
    d.box(METAL1, 0, 0.7, 2, 0.9, cell=sub)
    d.top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(X, 0))))
    d.top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(X, 10))))


def m3_wide_space(d):
    d.pair(METAL3, 0.5, 0.2, 0.2, 2, x=X)


def m3_wide_space_inside(d):
    d.pair(METAL3, 0.5, 0.24, 0.2, 2, x=X)


def m5_wide_space(d):
    d.pair(METAL5, 0.5, 0.2, 0.2, 2, x=X)


def m2_very_wide(d):
    d.pair(METAL2, 12, 0.4, 0.2, 12, x=X)


def m2_very_wide_inside(d):
    d.pair(METAL2, 12, 0.6, 0.2, 12, x=X)


def m2_very_wide_run_inside(d):
    d.pair(METAL2, 12, 0.4, 0.2, 10, x=X, length=20)


def tm2_wide_space(d):
    d.pair(TOPMETAL2, 6, 4, 2, 60, x=X)


def tm2_wide_space_inside(d):
    d.pair(TOPMETAL2, 6, 5, 2, 60, x=X)


def tm2_run_inside(d):
    d.pair(TOPMETAL2, 6, 4, 2, 50, x=X, length=70)


def every_rule(d):
    lu_b_far(d)
    for index, case in enumerate([m1_wide_space, m1_very_wide, m3_wide_space, m2_very_wide, tm2_wide_space]):
        shifted = Drawing()
        case(shifted)
        sub = d.layout.create_cell(case.__name__)
        sub.copy_tree(shifted.top)
        d.top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(0, 100 + 100 * index))))


# name, drawing, expected counts (others zero)
DRAWN = [
    ("clean", None, {}),
    ("lu_b_far", lu_b_far, {"lu_b": 1}),
    ("lu_b_inside", lu_b_inside, {}),
    ("lu_b_diagonal", lu_b_diagonal, {"lu_b": 1}),
    ("lu_b_diagonal_inside", lu_b_diagonal_inside, {}),
    ("lu_b_part", lu_b_part, {"lu_b": 1}),
    ("lu_b_two", lu_b_two, {"lu_b": 2}),
    ("lu_b_well_tap", lu_b_well_tap, {"lu_b": 1}),
    ("lu_b_ntap", lu_b_ntap, {}),
    ("lu_b_ring", lu_b_ring, {"lu_b": 1}),
    ("lu_b_ring_inside", lu_b_ring_inside, {}),
    ("m1_wide_space", m1_wide_space, {"metal1_wide_space": 1}),
    ("m1_wide_space_inside", m1_wide_space_inside, {}),
    ("m1_width_inside", m1_width_inside, {}),
    ("m1_run_inside", m1_run_inside, {}),
    ("m1_both_sides", m1_both_sides, {"metal1_wide_space": 2}),
    ("m1_both_wide", m1_both_wide, {"metal1_wide_space": 1}),
    ("m1_notch", m1_notch, {"metal1_wide_space": 1}),
    ("m1_jog", m1_jog, {"metal1_wide_space": 1}),
    ("m1_step", m1_step, {"metal1_wide_space": 1}),
    ("m1_step_inside", m1_step_inside, {}),
    ("m1_shielded", m1_shielded, {"metal1_wide_space": 1, "metal1_very_wide_space": 1}),
    ("m1_very_wide", m1_very_wide, {"metal1_very_wide_space": 1}),
    ("m1_hierarchy", m1_hierarchy, {"metal1_wide_space": 2}),
    ("m3_wide_space", m3_wide_space, {"metal2_5_wide_space": 1}),
    ("m3_wide_space_inside", m3_wide_space_inside, {}),
    ("m5_wide_space", m5_wide_space, {"metal2_5_wide_space": 1}),
    ("m2_very_wide", m2_very_wide, {"metal2_5_very_wide_space": 1}),
    ("m2_very_wide_inside", m2_very_wide_inside, {}),
    ("m2_very_wide_run_inside", m2_very_wide_run_inside, {}),
    ("tm2_wide_space", tm2_wide_space, {"topmetal2_wide_space": 1}),
    ("tm2_wide_space_inside", tm2_wide_space_inside, {}),
    ("tm2_run_inside", tm2_run_inside, {}),
    ("every_rule", every_rule, {"lu_b": 1, "metal1_wide_space": 1, "metal1_very_wide_space": 1,
                                "metal2_5_wide_space": 1, "metal2_5_very_wide_space": 1,
                                "topmetal2_wide_space": 1}),
]

# name, extra arguments; each must fail to run (exit 2)
BROKEN = [
    ("missing", []),
    ("garbled", []),
    ("truncated", []),
    ("two_tops", []),
    ("no_such_top", ["--top", "absent"]),
    ("no_shapes", []),
]

# the two-top layout is checked once more with its top named
NAMED = [("two_tops_named", "two_tops", ["--top", "top"], {})]


def path(folder, name):
    return os.path.join(folder, f"kit_rules_{name}.gds")


def write_all(folder):
    os.makedirs(folder, exist_ok=True)
    for name, case, _ in DRAWN:
        drawing = Drawing()
        clean(drawing)
        if case:
            case(drawing)
        drawing.write(path(folder, name))

    missing = path(folder, "missing")
    if os.path.exists(missing):
        os.remove(missing)
    with open(path(folder, "garbled"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 4)
    drawing = Drawing()
    clean(drawing)
    drawing.layout.create_cell("spare")
    drawing.box(METAL1, 0, 0, 1, 1, cell=drawing.layout.cell("spare"))
    drawing.write(path(folder, "two_tops"))
    drawing = Drawing()
    drawing.box((63, 0), 0, 0, 5, 5)
    drawing.write(path(folder, "no_shapes"))
    drawing = Drawing()
    clean(drawing)
    drawing.write(path(folder, "no_such_top"))
    with open(path(folder, "clean"), "rb") as handle:
        whole = handle.read()
    with open(path(folder, "truncated"), "wb") as handle:
        handle.write(whole[:len(whole) // 2])


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
