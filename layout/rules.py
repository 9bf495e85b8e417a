# Latch-up tie distance and wide-metal spacing

import math
import os
import sys

import klayout.db as db

# Drawing layers as numbered in the kit's KLayout layer table
LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "digisub": (60, 0),
    "ind": (27, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# LU.b of the kit's DRC deck, section 7.2 Latch-up
TIE_DISTANCE_UM = 20.0

# Wide-line spacing of the kit's DRC deck, sections 5.16 Metal1, 5.17 Metaln and
# 5.25 TopMetal2. Each row gives the rule, the layer, the figure name, the width
# and run that must both be exceeded, and the least space allowed. TM2.bR is a
# recommended rule that the deck checks only on request, and it is always counted here.
SPACING = [("M1.e", "metal1", "wide", 0.30, 1.0, 0.22), ("M1.f", "metal1", "very_wide", 10.0, 10.0, 0.60)]
for number in (2, 3, 4, 5):
    SPACING += [(f"M{number}.e", f"metal{number}", "wide", 0.39, 1.0, 0.24),
                (f"M{number}.f", f"metal{number}", "very_wide", 10.0, 10.0, 0.60)]
SPACING += [("TM2.bR", "topmetal2", "wide", 5.0, 50.0, 5.0)]

GDS_HEADER = b"\x00\x06\x00\x02"

# Figures are held back until the end, so a run that stops early prints none
REPORT = []


class Unmeasurable(Exception):
    pass


def progress(message):
    print(f"rules: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    if isinstance(value, float):
        text = "inf" if math.isinf(value) else f"{value:.3f}"
    else:
        text = str(value)
    REPORT.append(f"{name} = {text}")


# Read the GDS and pick the cell
def load(path, cell_name):
    if not os.path.isfile(path):
        raise Unmeasurable(f"no GDS file at {path}")
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise Unmeasurable(f"cannot read {path}: {error}")
    if head != GDS_HEADER:
        raise Unmeasurable(f"{path} is not a GDS stream")

    # Send the reader's warnings to stderr, because stdout carries only figures
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasurable(f"cannot read {path}: {error}")
    finally:
        os.dup2(saved, 1)
        os.close(saved)

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise Unmeasurable(f"{path} needs one top cell, it has: {names}")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unmeasurable(f"no cell {cell_name} in {path}")
    return layout, cell


# Flatten every layer of the cell into merged regions
def flatten(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
            region.merge()
        regions[name] = region
    if all(region.is_empty() for region in regions.values()):
        raise Unmeasurable(f"cell {cell.name} has no shapes on the measured layers")
    return regions


# Inscribed polygon of a disc, within half a grid step of the circle
def disc(radius):
    count = min(4096, max(16, math.ceil(math.pi / math.acos(1.0 - 0.5 / radius))))
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / count)),
                       round(radius * math.sin(2 * math.pi * step / count))) for step in range(count)]
    return db.Polygon(points)


# N+ area out of the ties' reach
def uncovered(nplus, ties, radius):
    reach = ties.minkowski_sum(disc(radius)) if radius > 0 else ties.dup()
    return nplus - reach


# Measure LU.b on N+ active and substrate ties outside every well
# The deck grows the ties by 20 um in octagon steps and flags only the N+ pieces
# that the grown ties do not touch. Here the distance is Euclidean and a piece
# fails when any part of it is out of reach, as the rule text reads, so an N+
# strip that starts near a tie and ends beyond 20 um fails here but not in the deck.
def latchup(regions, dbu):
    # Derive PWell, N+ active and substrate ties as the deck's common derivations
    # pwell, nactiv, pactiv, ptap and nact_fet do
    digisub = regions["digisub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    not_pwell = regions["nwell"] + regions["pwell_block"] + digisub_gap
    nactiv = regions["activ"] - (regions["psd"] + regions["nsd_block"])
    pactiv = regions["activ"] & regions["psd"]
    nplus = (nactiv - not_pwell).merged()
    ties = (pactiv - not_pwell).merged()
    progress(f"LU.b over {nplus.count()} N+ pieces and {ties.count()} substrate ties")
    figure("lub_nplus_pieces", nplus.count())
    figure("lub_ties", ties.count())

    if nplus.is_empty():
        progress("LU.b has no N+ active outside a well, so there is no worst distance")
        figure("lub_violations", 0)
        return 0
    if ties.is_empty():
        progress("LU.b finds N+ active outside a well but no substrate tie")
        figure("lub_worst_um", math.inf)
        figure("lub_violations", nplus.count())
        return nplus.count()

    # Bound the distance by the farthest N+ corner from one tie vertex
    anchor = next(next(ties.each()).each_point_hull())
    box = nplus.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    outer = math.ceil(max(corner.distance(anchor) for corner in corners)) + 1
    inner = 0
    if not uncovered(nplus, ties, outer).is_empty():
        raise Unmeasurable(f"LU.b reach of {outer * dbu:.3f} um leaves N+ area uncovered")

    # Bisect the radius at which the ties' reach covers all N+ area
    while outer - inner > 1:
        middle = (inner + outer) // 2
        if uncovered(nplus, ties, middle).is_empty():
            outer = middle
        else:
            inner = middle
    worst = outer * dbu

    # Count N+ pieces with any part beyond the limit
    beyond = uncovered(nplus, ties, round(TIE_DISTANCE_UM / dbu))
    violations = nplus.interacting(beyond).count()
    figure("lub_worst_um", worst)
    figure("lub_violations", violations)
    progress(f"LU.b worst {worst:.3f} um, {violations} pieces beyond {TIE_DISTANCE_UM} um")
    return violations


# Measure one wide-line spacing rule on one layer
def spacing(regions, dbu, rule, layer, label, width, run, limit):
    metal = regions[layer]
    source = metal - regions["ind"] if layer == "topmetal2" else metal

    # Keep the parts wider than the width by an opening, as the deck does
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)

    # Check spaces to twice the limit for the figure and to the limit for the count.
    # The deck checks only to the limit, so a layer whose wide lines stand further
    # off than twice the limit reports no least space here.
    # Shielding is off, unlike the deck, because the wide part lies exactly on the
    # metal it came from and would otherwise hide a gap between two wide lines.
    least_run = round((run + 0.001) / dbu)
    figure_name = f"{layer}_{label}_space"
    pairs = {}
    for reach in (limit, 2 * limit):
        pairs[reach] = metal.separation_check(wide, round(reach / dbu), False, db.Region.Projection,
                                              None, least_run, None, False)
    spaces = [pair.distance() * dbu for found in pairs.values() for pair in found.each()]

    # Merge the markers so that a gap between two wide lines counts once
    markers = pairs[limit].polygons(1)
    markers.merge()
    violations = markers.count()
    if spaces:
        figure(f"{figure_name}_min_um", min(spaces))
        progress(f"{rule} least space {min(spaces):.3f} um, {violations} below {limit} um")
    else:
        progress(f"{rule} finds no space within {2 * limit:.2f} um beside a line wider than {width} um")
    figure(f"{figure_name}_violations", violations)
    return violations


def main(arguments):
    if len(arguments) not in (1, 2):
        raise Unmeasurable("usage: rules.py GDS [CELL]")
    path = arguments[0]
    cell_name = arguments[1] if len(arguments) == 2 else None

    progress(f"reading {path}")
    layout, cell = load(path, cell_name)
    progress(f"flattening cell {cell.name}")
    regions = flatten(layout, cell)
    dbu = layout.dbu

    lub_violations = latchup(regions, dbu)

    spacing_violations = 0
    for row in SPACING:
        spacing_violations += spacing(regions, dbu, *row)
    figure("spacing_violations", spacing_violations)
    print("\n".join(REPORT), flush=True)

    if lub_violations or spacing_violations:
        progress(f"FAIL {lub_violations} LU.b and {spacing_violations} spacing violations in {cell.name}")
        return 1
    progress(f"pass, no violations in {cell.name}")
    return 0


# Exit 1 on a violation and 2 when the layout cannot be measured
if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Unmeasurable as error:
        progress(f"ERROR {error}")
        status = 2
    except Exception as error:
        progress(f"ERROR measurement failed: {type(error).__name__}: {error}")
        status = 2
    sys.exit(status)
