# ===========================================================================
# rule_layouts.py         Small GDS layouts for the layout rule tests
# ===========================================================================

from pathlib import Path

import klayout.db as db

# Numbers from the kit's layer table, written out here so that a swapped
# layer in the rule script's lookup shows up as a failed case
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
MIM         = (36, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)

# A layer the kit does not name
UNKNOWN     = (250, 0)

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4,
          "Metal5": METAL5, "TopMetal2": TOPMETAL2}

NPLUS_UM = 2.0
TAP_UM   = 2.0


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, numbers, left, bottom, right, top, cell=None):
        index = self.layout.layer(*numbers)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def place(self, name, x, y, angle=0):
        cell = self.layout.create_cell(name)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, angle, False, x, y)))
        return cell

    def write(self, path):
        self.layout.write(str(path))
        return path


def nplus(sketch, left=0.0, bottom=0.0, length=NPLUS_UM, cell=None):
    sketch.box(ACTIV, left, bottom, left + length, bottom + NPLUS_UM, cell)


def tap(sketch, left, bottom):
    sketch.box(ACTIV, left, bottom, left + TAP_UM, bottom + TAP_UM)
    sketch.box(PSD, left - 0.3, bottom - 0.3, left + TAP_UM + 0.3, bottom + TAP_UM + 0.3)


# ---------------------------------------------------------------------------
# LU.b cases, N+ at the origin
# ---------------------------------------------------------------------------

# The distance is from the far edge of the N+ area to the tap, because every
# part of the area must be in reach
def lu_tap_right(distance):
    def build(sketch):
        nplus(sketch)
        tap(sketch, distance, 0.0)
    return build


def lu_tap_diagonal(offset):
    def build(sketch):
        nplus(sketch)
        tap(sketch, offset, offset)
    return build


# Ties off the axes and diagonals, where the kit's octagon reach runs up to
# 21.6 um. The far corner of the N+ area is 19.8 um from the tie at (18.5, 7)
# and 20.6 um at (19, 8).
def lu_tap_at(x, y):
    def build(sketch):
        nplus(sketch)
        tap(sketch, x, y)
    return build


# Square ring tie of the given inner side, N+ at its centre
def lu_ring(inner):
    def build(sketch):
        outer = inner + 2 * TAP_UM
        low = NPLUS_UM / 2 - outer / 2
        high = low + outer
        nplus(sketch)
        for left, bottom, right, top in [(low, low, high, low + TAP_UM),
                                         (low, high - TAP_UM, high, high),
                                         (low, low, low + TAP_UM, high),
                                         (high - TAP_UM, low, high, high)]:
            sketch.box(ACTIV, left, bottom, right, top)
            sketch.box(PSD, left - 0.3, bottom - 0.3, right + 0.3, top + 0.3)
    return build


# N+ in a rotated subcell, tie in the top cell, far edge 21 um from the tie
def lu_tap_21_subcell(sketch):
    cell = sketch.place("NPLUS", NPLUS_UM, 0.0, angle=90)
    nplus(sketch, cell=cell)
    tap(sketch, 21.0, 0.0)


def lu_long_strip(sketch):
    nplus(sketch, length=30.0)
    tap(sketch, -2.0 - TAP_UM, 0.0)


def lu_tap_in_nwell(sketch):
    nplus(sketch)
    tap(sketch, NPLUS_UM + 5.0, 0.0)
    sketch.box(NWELL, NPLUS_UM + 4.0, -1.0, NPLUS_UM + 6.0 + TAP_UM, TAP_UM + 1.0)


def lu_tap_under_pwell_block(sketch):
    nplus(sketch)
    tap(sketch, NPLUS_UM + 5.0, 0.0)
    sketch.box(PWELL_BLOCK, NPLUS_UM + 4.0, -1.0, NPLUS_UM + 6.0 + TAP_UM, TAP_UM + 1.0)


def lu_tap_without_psd(sketch):
    nplus(sketch)
    sketch.box(ACTIV, NPLUS_UM + 5.0, 0.0, NPLUS_UM + 5.0 + TAP_UM, TAP_UM)


def lu_nplus_in_nwell(sketch):
    nplus(sketch)
    tap(sketch, NPLUS_UM + 5.0, 0.0)
    nplus(sketch, left=60.0)
    sketch.box(NWELL, 59.0, -1.0, 61.0 + NPLUS_UM, NPLUS_UM + 1.0)


def lu_nplus_under_nsd_block(sketch):
    nplus(sketch)
    tap(sketch, NPLUS_UM + 5.0, 0.0)
    nplus(sketch, left=60.0)
    sketch.box(NSD_BLOCK, 59.5, -0.5, 60.5 + NPLUS_UM, NPLUS_UM + 0.5)


def lu_tap_only(sketch):
    tap(sketch, 0.0, 0.0)


# ---------------------------------------------------------------------------
# Wide-metal cases, a wide line and a narrow one beside it over a given run
# ---------------------------------------------------------------------------

def wide_pair(layer, width, space, run, narrow=0.2, other_layer=None):
    def build(sketch):
        length = run + 4.0
        sketch.box(METALS[layer], 0.0, 0.0, width, length)
        left = width + space
        sketch.box(METALS[other_layer or layer], left, 2.0, left + narrow, 2.0 + run)
    return build


# A 0.4 um Metal2 line drawn as two abutting 0.2 um halves
def m2_split_wide_line(sketch):
    sketch.box(METAL2, 0.0, 0.0, 0.2, 9.0)
    sketch.box(METAL2, 0.2, 0.0, 0.4, 9.0)
    sketch.box(METAL2, 0.62, 2.0, 0.82, 7.0)


# Two wide Metal2 lines side by side
def m2_two_wide(space):
    def build(sketch):
        sketch.box(METAL2, 0.0, 0.0, 0.5, 6.0)
        sketch.box(METAL2, 0.5 + space, 0.0, 1.0 + space, 6.0)
    return build


# One Metal3 polygon folded into a U, the arms 0.5 um wide
def m3_notch(gap):
    def build(sketch):
        sketch.box(METAL3, 0.0, 0.0, 0.5, 6.0)
        sketch.box(METAL3, 0.5 + gap, 0.0, 1.0 + gap, 6.0)
        sketch.box(METAL3, 0.0, 0.0, 1.0 + gap, 0.5)
    return build


def tm2_over_inductor(sketch):
    wide_pair("TopMetal2", 6.0, 4.0, 60.0, narrow=2.0)(sketch)
    sketch.box(IND, -1.0, -1.0, 7.0, 65.0)


# ---------------------------------------------------------------------------
# Whole-cell cases, both checks at once
# ---------------------------------------------------------------------------

def cell_clean(sketch):
    lu_tap_right(19.0)(sketch)
    wide_pair("Metal2", 1.00, 0.24, 5.0)(sketch)


def cell_with_both(sketch):
    lu_tap_right(21.0)(sketch)
    wide_pair("Metal2", 1.00, 0.23, 5.0)(sketch)


def cell_unknown_layer(sketch):
    cell_clean(sketch)
    sketch.box(UNKNOWN, 0.0, 0.0, 1.0, 1.0)


# ---------------------------------------------------------------------------
# Plot case, every drawn layer the layout picture shows
# ---------------------------------------------------------------------------

def plot_sample(sketch):
    sketch.box(NWELL, -1.0, -1.0, 6.0, 5.0)
    sketch.box(ACTIV, 0.0, 0.0, 5.0, 2.0)
    sketch.box(GATPOLY, 2.0, -0.5, 2.5, 2.5)
    for index, numbers in enumerate([METAL1, METAL2, METAL3, METAL4, METAL5]):
        sketch.box(numbers, 8.0 + 2.0 * index, 0.0, 9.0 + 2.0 * index, 12.0)
    sketch.box(MIM, 0.0, 6.0, 6.0, 12.0)
    sketch.box(TOPMETAL1, -0.5, 5.5, 6.5, 12.5)


#   name                               builder
CASES = {
    "lu_tap_19":                       lu_tap_right(19.0),
    "lu_tap_21":                       lu_tap_right(21.0),
    "lu_tap_diagonal_13":              lu_tap_diagonal(13.0),
    "lu_tap_diagonal_15":              lu_tap_diagonal(15.0),
    "lu_tap_at_185_7":                 lu_tap_at(18.5, 7.0),
    "lu_tap_at_19_8":                  lu_tap_at(19.0, 8.0),
    "lu_ring_38":                      lu_ring(38.0),
    "lu_ring_42":                      lu_ring(42.0),
    "lu_tap_21_subcell":               lu_tap_21_subcell,
    "lu_long_strip":                   lu_long_strip,
    "lu_tap_in_nwell":                 lu_tap_in_nwell,
    "lu_tap_under_pwell_block":        lu_tap_under_pwell_block,
    "lu_tap_without_psd":              lu_tap_without_psd,
    "lu_nplus_in_nwell":               lu_nplus_in_nwell,
    "lu_nplus_under_nsd_block":        lu_nplus_under_nsd_block,
    "lu_tap_only":                     lu_tap_only,
    "m1_space_022":                    wide_pair("Metal1",    0.50, 0.22,  5.0),
    "m1_space_021":                    wide_pair("Metal1",    0.50, 0.21,  5.0),
    "m1_width_030":                    wide_pair("Metal1",    0.30, 0.20,  5.0),
    "m1_width_032":                    wide_pair("Metal1",    0.32, 0.20,  5.0),
    "m1_width_035_space_023":          wide_pair("Metal1",    0.35, 0.23,  5.0),
    "m2_space_024":                    wide_pair("Metal2",    1.00, 0.24,  5.0),
    "m2_space_023":                    wide_pair("Metal2",    1.00, 0.23,  5.0),
    "m2_width_035":                    wide_pair("Metal2",    0.35, 0.22,  5.0),
    "m2_width_039":                    wide_pair("Metal2",    0.39, 0.22,  5.0),
    "m2_width_040":                    wide_pair("Metal2",    0.40, 0.22,  5.0),
    "m2_run_100":                      wide_pair("Metal2",    1.00, 0.22,  1.0),
    "m2_run_110":                      wide_pair("Metal2",    1.00, 0.22,  1.1),
    "m2_split_wide_line":              m2_split_wide_line,
    "m2_two_wide_024":                 m2_two_wide(0.24),
    "m2_two_wide_023":                 m2_two_wide(0.23),
    "m2_beside_m3":                    wide_pair("Metal2",    1.00, 0.10,  5.0, other_layer="Metal3"),
    "m3_space_023":                    wide_pair("Metal3",    1.00, 0.23,  5.0),
    "m4_space_023":                    wide_pair("Metal4",    1.00, 0.23,  5.0),
    "m5_space_023":                    wide_pair("Metal5",    1.00, 0.23,  5.0),
    "m3_notch_024":                    m3_notch(0.24),
    "m3_notch_023":                    m3_notch(0.23),
    "m3_huge_space_050":               wide_pair("Metal3",   12.00, 0.50, 12.0),
    "m3_huge_space_060":               wide_pair("Metal3",   12.00, 0.60, 12.0),
    "m3_huge_width_10":                wide_pair("Metal3",   10.00, 0.50, 12.0),
    "m3_huge_run_10":                  wide_pair("Metal3",   12.00, 0.50, 10.0),
    "m1_huge_space_050":               wide_pair("Metal1",   12.00, 0.50, 12.0),
    "tm2_space_49":                    wide_pair("TopMetal2", 6.00, 4.90, 60.0, narrow=2.0),
    "tm2_space_50":                    wide_pair("TopMetal2", 6.00, 5.00, 60.0, narrow=2.0),
    "tm2_width_5":                     wide_pair("TopMetal2", 5.00, 4.00, 60.0, narrow=2.0),
    "tm2_run_50":                      wide_pair("TopMetal2", 6.00, 4.00, 50.0, narrow=2.0),
    "tm2_over_inductor":               tm2_over_inductor,
    "cell_clean":                      cell_clean,
    "cell_with_both":                  cell_with_both,
    "cell_unknown_layer":              cell_unknown_layer,
    "plot_sample":                     plot_sample,
}


def build(name, folder):
    sketch = Sketch()
    CASES[name](sketch)
    return sketch.write(Path(folder) / f"{name}.gds")
