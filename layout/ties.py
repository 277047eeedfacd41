"""Distance from N+Activ outside NWell to the nearest substrate tie.

The kit's LU.b asks every part of N+Activ in the P-well to lie within 20 um of a pSD tie in the
P-well. Its KLayout deck flags an N+ region only when no part of it comes that close, so a long
device with ties at its two ends passes there while its middle is too far. far_from_tie() gives the
farthest part's distance, by the kit's derivations of the layers:

    pwell   = chip - PWell:block - NWell
    n_activ = Activ - pSD - nSD:block, inside pwell
    tie     = Activ and pSD, inside pwell

The kit's pwell also leaves out a 1 nm ring at the edge of DigiSub, which is not read here.

The distance is the least radius r for which the tie, grown by a disc of radius r, covers every
n_activ. The disc is a 128-gon on that radius, which lies inside the circle, so the figure is never
below the true one and at most 0.03 % above it.
"""
import math
import sys

import klayout.db as db

ACTIV, PSD, NSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 0), (7, 21), (31, 0), (46, 21)
SIDES = 128
RESOLUTION = 0.005  # um, the bisection stops this close to the figure


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def layers(layout, cell):
    """(n_activ, tie) of cell, merged, as the kit's deck derives them."""
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    n_activ = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    tie = activ & psd & pwell
    return n_activ.merged(), tie.merged()


def disc(radius_dbu):
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * k / SIDES)),
                                round(radius_dbu * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])


def covered(n_activ, tie, radius_dbu):
    return (n_activ - tie.minkowski_sum(disc(radius_dbu))).is_empty()


def far_from_tie(layout, cell):
    """Farthest distance in um from any part of N+Activ outside NWell to a substrate tie."""
    n_activ, tie = layers(layout, cell)
    if n_activ.is_empty():
        raise ValueError(f"{cell.name} has no N+Activ outside NWell to measure")
    if tie.is_empty():
        raise ValueError(f"{cell.name} has N+Activ outside NWell and no substrate tie")
    box = n_activ.bbox() + tie.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / SIDES)) + 1
    step = max(1, round(RESOLUTION / layout.dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covered(n_activ, tie, middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


def main(path):
    layout = db.Layout()
    layout.read(path)
    cells = list(layout.each_top_cell())
    if len(cells) != 1:
        raise ValueError(f"{path} has {len(cells)} top cells, not one")
    cell = layout.cell(cells[0])
    print(f"{cell.name}: farthest N+Activ outside NWell from a substrate tie {far_from_tie(layout, cell):.2f} um")


if __name__ == "__main__":
    main(sys.argv[1])
