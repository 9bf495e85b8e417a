# Layouts with known rule figures

import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "ind": (27, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}


class Sheet:
    def __init__(self, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    # Place a substrate tie (P+ active under pSD) with its lower left corner at x, y
    def tie(self, x, y, cell=None):
        self.box("activ", x, y, x + 1, y + 1, cell)
        self.box("psd", x - 0.2, y - 0.2, x + 1.2, y + 1.2, cell)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, f"{name}.gds"))


# Draw a wide line with a neighbour on its right and optionally one on its left
def lines(sheet, layer, width, length, right_gap, run, neighbour, left_gap=None):
    sheet.box(layer, 0, 0, width, length)
    start = (length - run) / 2
    right = width + right_gap
    sheet.box(layer, right, start, right + neighbour, start + run)
    if left_gap is not None:
        left = -left_gap
        sheet.box(layer, left - neighbour, start, left, start + run)


def latchup_cases():
    cases = {}

    # Straight reach from the tie corner at 1, 1
    for name, far in (("lub_19p5", 20.5), ("lub_20p5", 21.5)):
        sheet = Sheet()
        sheet.tie(0, 0)
        sheet.box("activ", 5, 0, far, 1)
        cases[name] = sheet

    # Diagonal reach on a 3-4-5 triangle
    for name, scale in (("lub_diagonal_19p5", 3.9), ("lub_diagonal_20p5", 4.1)):
        sheet = Sheet()
        sheet.tie(0, 0)
        sheet.box("activ", 6, 6, 1 + 3 * scale, 1 + 4 * scale)
        cases[name] = sheet

    # Two N+ areas, 14 and 22 um out, drawn in either order
    for name, order in (("lub_two_near_first", (0, 1)), ("lub_two_far_first", (1, 0))):
        sheet = Sheet()
        areas = [(3, 0, 15, 1), (0, 3, 1, 23)]
        for index in order:
            sheet.box("activ", *areas[index])
        sheet.tie(0, 0)
        cases[name] = sheet

    # N+ inside an NWell is a well tie, not subject to LU.b
    sheet = Sheet()
    sheet.tie(0, 0)
    sheet.box("activ", 3, 0, 10, 1)
    sheet.box("nwell", 20, 0, 40, 5)
    sheet.box("activ", 22, 1, 38, 2)
    cases["lub_nwell"] = sheet

    # P+ active inside an NWell is no substrate tie
    sheet = Sheet()
    sheet.tie(0, 0)
    sheet.box("activ", 24, 0, 26, 1)
    sheet.box("nwell", 26.5, -1, 29, 2)
    sheet.tie(27, 0)
    cases["lub_tie_in_nwell"] = sheet

    # N+ with no tie at all
    sheet = Sheet()
    sheet.box("activ", 5, 0, 10, 1)
    cases["lub_no_tie"] = sheet

    # N+ in a rotated child cell reaching 20.5 um
    sheet = Sheet()
    sheet.tie(0, 0)
    leaf = sheet.layout.create_cell("nplus_leaf")
    sheet.box("activ", 0, 0, 16.5, 1, leaf)
    placement = db.DCplxTrans(1.0, 180.0, False, db.DVector(21.5, 1))
    sheet.top.insert(db.DCellInstArray(leaf.cell_index(), placement))
    cases["lub_hierarchy"] = sheet

    return cases


def spacing_cases():
    cases = {}

    # Metal1 around M1.e
    for name, width, gap, run in (("m1_wide_0p21", 0.31, 0.21, 1.2), ("m1_wide_0p23", 0.31, 0.23, 1.2),
                                  ("m1_narrow_0p21", 0.29, 0.21, 1.2), ("m1_short_0p21", 0.31, 0.21, 0.9)):
        sheet = Sheet()
        lines(sheet, "metal1", width, 5, gap, run, 0.2)
        cases[name] = sheet

    # Two wide Metal1 lines facing each other
    sheet = Sheet()
    lines(sheet, "metal1", 0.31, 5, 0.21, 1.2, 0.31)
    cases["m1_both_wide_0p21"] = sheet

    # Unequal gaps on either side of one wide line, in either order
    for name, right, left in (("m1_gaps_right_near", 0.19, 0.26), ("m1_gaps_left_near", 0.26, 0.19),
                              ("m1_two_gaps_right_near", 0.19, 0.21), ("m1_two_gaps_left_near", 0.21, 0.19)):
        sheet = Sheet()
        lines(sheet, "metal1", 0.31, 5, right, 1.2, 0.2, left_gap=left)
        cases[name] = sheet

    # Metal2 to Metal5 around Mn.e
    for number in (2, 3, 4, 5):
        for gap in (0.23, 0.25):
            sheet = Sheet()
            lines(sheet, f"metal{number}", 0.4, 5, gap, 1.2, 0.2)
            cases[f"m{number}_wide_{gap:.2f}".replace("0.", "0p")] = sheet

    # Lines and runs past 10 um, M1.f and Mn.f
    for layer, short in (("metal1", "m1"), ("metal3", "m3")):
        for gap in (0.55, 0.65):
            sheet = Sheet()
            lines(sheet, layer, 10.1, 12, gap, 10.5, 0.3)
            cases[f"{short}_very_wide_{gap:.2f}".replace("0.", "0p")] = sheet
    sheet = Sheet()
    lines(sheet, "metal1", 10.1, 12, 0.55, 9.5, 0.3)
    cases["m1_very_wide_short_0p55"] = sheet

    # TopMetal2 around TM2.bR
    for gap in (4.9, 5.1):
        sheet = Sheet()
        lines(sheet, "topmetal2", 5.1, 60, gap, 51, 2.0)
        cases[f"tm2_wide_{gap:.1f}".replace(".", "p")] = sheet

    # An inductor's wide TopMetal2 is exempt
    sheet = Sheet()
    lines(sheet, "topmetal2", 5.1, 60, 4.9, 51, 2.0)
    sheet.box("ind", -1, -1, 6.1, 61)
    cases["tm2_inductor_4p9"] = sheet

    return cases


def input_cases():
    cases = {}

    # Two top cells
    sheet = Sheet()
    lines(sheet, "metal1", 0.31, 5, 0.23, 1.2, 0.2)
    other = sheet.layout.create_cell("other")
    sheet.box("metal1", 0, 0, 0.2, 1, other)
    cases["two_tops"] = sheet

    # A cell with no shapes
    cases["empty"] = Sheet()
    return cases


def main(arguments):
    if len(arguments) != 1:
        print("usage: rules_cases.py FOLDER", file=sys.stderr)
        return 1
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)

    cases = {**latchup_cases(), **spacing_cases(), **input_cases()}
    for name, sheet in cases.items():
        sheet.write(folder, name)

    # Write a stream header followed by junk, and a file of junk alone
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58\x13\x37junk")
    with open(os.path.join(folder, "junk.gds"), "wb") as handle:
        handle.write(b"elkarb")

    # Remove any file at the path that must stay missing
    missing = os.path.join(folder, "missing.gds")
    if os.path.exists(missing):
        os.remove(missing)

    print(f"rules_cases: wrote {len(cases) + 2} layouts in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
