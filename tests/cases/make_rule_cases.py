#!/usr/bin/env python3
# ============================================================================
# make_rule_cases.py    Small layouts with known tie distances and spaces
# ============================================================================
#
# $PYTHON_EXE tests/cases/make_rule_cases.py OUTPUT_FOLDER

import os
import sys

import klayout.db as db

ACTIV      = (1, 0)
GATPOLY    = (5, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
METAL2     = (10, 0)
PSD        = (14, 0)
NWELL      = (31, 0)
METAL4     = (50, 0)
METAL5     = (67, 0)
TOPMETAL2  = (134, 0)


class Case:
    def __init__(self, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        target = cell if cell is not None else self.top
        target.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1, cell)
        self.contact(left, bottom, cell)

    def contact(self, left, bottom, cell=None):
        self.box(CONT, left + 0.07, bottom + 0.07, left + 0.23, bottom + 0.23, cell)

    def n_active(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# ----------------------------------------------------------------------------
# Tie distance
# ----------------------------------------------------------------------------

def tie_cases(folder):
    # The far end of the N+ strip sets the distance
    for name, far_end in (("tie_19p5", 20.5), ("tie_20p5", 21.5)):
        case = Case()
        case.tie(0.0, 0.0, 1.0, 2.0)
        case.n_active(5.0, 0.5, far_end, 1.5)
        case.write(folder, name)

    # Diagonal 3-4-5 triangles from the tie's corner at (1, 1)
    for name, scale in (("tie_diagonal_19p5", 3.9), ("tie_diagonal_20p5", 4.1)):
        case = Case()
        case.tie(0.0, 0.0, 1.0, 1.0)
        corner_x = 1.0 + 3.0 * scale
        corner_y = 1.0 + 4.0 * scale
        case.n_active(corner_x - 4.0, corner_y - 6.0, corner_x, corner_y)
        case.write(folder, name)

    # Between two ties the farthest point lies mid-strip, not at a corner
    case = Case()
    case.tie(0.0, 0.0, 1.0, 1.0)
    case.tie(40.0, 0.0, 41.0, 1.0)
    case.n_active(2.0, 0.0, 39.0, 1.0)
    case.write(folder, "tie_between_19p5")

    # Two N+ areas at 19.5 and 12.2 um, in both orders and in subcells
    for name, order in (("tie_two_far_first", (0, 1)), ("tie_two_near_first", (1, 0))):
        case = Case()
        case.tie(0.0, 0.0, 1.0, 1.0)
        areas = [(5.0, 0.0, 20.5, 1.0), (2.0, 8.0, 8.0, 11.0)]
        for index in order:
            cell = case.layout.create_cell("area%d" % index)
            case.n_active(*areas[index], cell=cell)
            case.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        case.write(folder, name)

    # A single near area, 12.2 um, for the worst over files
    case = Case()
    case.tie(0.0, 0.0, 1.0, 1.0)
    case.n_active(2.0, 8.0, 8.0, 11.0)
    case.write(folder, "tie_near_12p2")

    # Decoys 4 um from the N+ strip, with the real tie 24 um from its far end
    for name in ("tie_decoy_ntap", "tie_decoy_pdiff_in_nwell", "tie_decoy_uncontacted"):
        case = Case()
        case.tie(-15.0, 0.0, -14.0, 1.0)
        case.n_active(5.0, 0.0, 10.0, 1.0)
        if name == "tie_decoy_ntap":
            case.box(NWELL, -0.5, -0.5, 1.5, 1.5)
            case.n_active(0.0, 0.0, 1.0, 1.0)
            case.contact(0.0, 0.0)
        elif name == "tie_decoy_pdiff_in_nwell":
            case.box(NWELL, -0.5, -0.5, 1.5, 1.5)
            case.tie(0.0, 0.0, 1.0, 1.0)
        else:
            case.box(ACTIV, 0.0, 0.0, 1.0, 1.0)
            case.box(PSD, -0.1, -0.1, 1.1, 1.1)
        case.write(folder, name)

    # N+ inside NWell needs no substrate tie
    case = Case()
    case.tie(0.0, 0.0, 1.0, 1.0)
    case.box(NWELL, 29.0, -1.0, 42.0, 2.0)
    case.n_active(30.0, 0.0, 41.0, 1.0)
    case.n_active(3.0, 0.0, 6.0, 1.0)
    case.write(folder, "tie_nwell_n_5")

    # Two gates on one N+ area, for the netlist comparison
    case = Case()
    case.tie(0.0, 0.0, 1.0, 1.0)
    case.n_active(3.0, 0.0, 6.0, 2.0)
    case.box(GATPOLY, 3.8, -0.2, 3.93, 2.2)
    case.box(GATPOLY, 4.8, -0.2, 4.93, 2.2)
    case.write(folder, "gates_two")

    # No tie anywhere
    case = Case()
    case.n_active(0.0, 0.0, 5.0, 1.0)
    case.write(folder, "tie_none")


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def spacing_case(folder, name, layer, wide, narrow, gap, run, wide_length=None):
    """A wide line from x = 0 and a narrow one beside it, both from y = 0."""
    case = Case()
    case.tie(-20.0, -20.0, -19.0, -19.0)
    length = wide_length if wide_length is not None else max(run, 2.0)
    case.box(layer, 0.0, 0.0, wide, length)
    case.box(layer, wide + gap, 0.0, wide + gap + narrow, run)
    case.write(folder, name)


def spacing_cases(folder):
    spacing_case(folder, "m1_wide_0p21",   METAL1, 0.31, 0.16, 0.21, 2.0)
    spacing_case(folder, "m1_wide_0p23",   METAL1, 0.31, 0.16, 0.23, 2.0)
    spacing_case(folder, "m1_narrow_0p21", METAL1, 0.29, 0.16, 0.21, 2.0)
    spacing_case(folder, "m1_run_0p9",     METAL1, 0.31, 0.16, 0.21, 0.9)
    spacing_case(folder, "m1_run_1p1",     METAL1, 0.31, 0.16, 0.21, 1.1)
    spacing_case(folder, "m2_wide_0p23",   METAL2, 0.40, 0.20, 0.23, 2.0)
    spacing_case(folder, "m2_wide_0p25",   METAL2, 0.40, 0.20, 0.25, 2.0)
    spacing_case(folder, "m2_narrow_0p23", METAL2, 0.38, 0.20, 0.23, 2.0)
    spacing_case(folder, "m5_wide_0p23",   METAL5, 0.40, 0.20, 0.23, 2.0)
    spacing_case(folder, "m5_wide_0p25",   METAL5, 0.40, 0.20, 0.25, 2.0)
    spacing_case(folder, "m1_huge_0p59",   METAL1, 10.1, 0.30, 0.59, 11.0)
    spacing_case(folder, "m1_huge_0p61",   METAL1, 10.1, 0.30, 0.61, 11.0)
    spacing_case(folder, "m1_huge_run_9",  METAL1, 10.1, 0.30, 0.59, 9.0, wide_length=11.0)
    spacing_case(folder, "m4_huge_0p59",   METAL4, 10.1, 0.30, 0.59, 11.0)
    spacing_case(folder, "m4_huge_0p61",   METAL4, 10.1, 0.30, 0.61, 11.0)
    spacing_case(folder, "tm2_4p9",        TOPMETAL2, 5.1, 2.0, 4.9, 51.0)
    spacing_case(folder, "tm2_5p1",        TOPMETAL2, 5.1, 2.0, 5.1, 51.0)
    spacing_case(folder, "tm2_run_49",     TOPMETAL2, 5.1, 2.0, 4.9, 49.0, wide_length=51.0)

    # Two wide lines, one gap and one violation
    spacing_case(folder, "m1_both_wide_0p21", METAL1, 0.31, 0.31, 0.21, 2.0)


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def broken_cases(folder):
    case = Case()
    case.write(folder, "empty")

    layout = db.Layout()
    layout.write(os.path.join(folder, "no_cells.gds"))

    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is a text file, not a GDS stream\n" * 20)

    with open(os.path.join(folder, "tie_19p5.gds"), "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(data[:len(data) // 2])

    # Two top cells, picked by name
    case = Case("near")
    case.tie(0.0, 0.0, 1.0, 1.0)
    case.n_active(2.0, 8.0, 8.0, 11.0)
    far = case.layout.create_cell("far")
    case.tie(0.0, 0.0, 1.0, 2.0, cell=far)
    case.n_active(5.0, 0.5, 20.5, 1.5, cell=far)
    case.write(folder, "two_tops")


def main():
    if len(sys.argv) != 2:
        print("usage: make_rule_cases.py OUTPUT_FOLDER", file=sys.stderr)
        return 1
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    tie_cases(folder)
    spacing_cases(folder)
    broken_cases(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
