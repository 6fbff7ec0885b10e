"""LU.b of the SG13G2 layout rules, read as written: every part of N+Activ outside NWell lies within
20 um of a pSD substrate tie. The kit's KLayout deck keeps only N+Activ shapes that touch no tie
grown by 20 um, so the far end of a long diffusion passes there; this check takes what is left of
each shape once every tie's 20 um disc is taken away.

    python3 layout/latchup.py build/layout/preamp.gds [...]

Prints each part left over, with its place in the cell's own um, and exits 1 if there is any.
"""

import math
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
REACH = 20.0  # um, LU.b
SIDES = 64  # the disc is a polygon inside the circle, so the check errs to the strict side by 0.12 %


def disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * n / SIDES)),
                                round(radius * math.sin(2 * math.pi * n / SIDES))) for n in range(SIDES)])


def far_diffusion(path):
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    activ, nwell = region(ACTIV), region(NWELL)
    n_diffusion = activ - region(PSD) - region(NSD_BLOCK) - nwell
    ties = (activ & region(PSD)) - nwell
    reach = ties.minkowski_sum(disc(REACH / layout.dbu))
    return cell.name, layout.dbu, list((n_diffusion - reach).merged().each()), ties.count()


def main(paths):
    if not paths:
        print("usage: latchup.py GDS [...]")
        return 2
    bad = 0
    for path in paths:
        name, dbu, parts, ties = far_diffusion(path)
        for part in parts:
            box = part.bbox()
            print(f"{name}: LU.b: N+Activ {box.width() * dbu:.2f} x {box.height() * dbu:.2f} um "
                  f"farther than {REACH:g} um from a substrate tie at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
        print(f"{name}: {len(parts)} part(s) of N+Activ beyond {REACH:g} um of the {ties} substrate ties")
        bad += len(parts)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
