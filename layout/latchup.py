"""Latch-up tie distance of drawn cells, part by part.

The kit's layout rules (SG13G2 layout rules, section 7.2 Latch-up) ask that every part of an
N+ active area outside an NWell lie within 20 um of a substrate tie (LU.b), and every part of a
P+ active area inside an NWell within 20 um of that well's tie (LU.a). The kit's KLayout deck
flags LU.b only where a whole active area is out of reach, so a tall device whose near end
touches the reach passes there. This script flags the parts themselves: it grows the ties by
the distance in 0.5 um octagonal steps, as the deck's LU.b does (its LU.a grows in 0.1 um steps),
keeps the growth of a well's ties inside that well, and prints what of each active area is left
outside.

    python3 layout/latchup.py build/gds/ota.gds build/gds/int1_sc.gds

Exits 1 if any part is out of reach, 2 if a file can't be read. Runs in a Python with KLayout's
module (klayout.db).
"""

import sys

import klayout.db as db

REACH = 20.0     # LU.a and LU.b, um
STEP = 0.5       # growth step, um, as in the kit's deck
OCTAGON = 1      # klayout.db size mode of the deck's octagon_limit

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)


def grow(ties, inside=None):
    reach = ties.dup()
    steps = round(REACH / STEP)
    for _ in range(steps):
        reach = reach.sized(round(STEP * 1000), OCTAGON)
        if inside is not None:
            reach &= inside
    return reach


def out_of_reach(path):
    """{rule: [(x0, y0, x1, y1) of each part out of reach, um]} for the top cell of a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    top = tops[0]

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    activ, psd, nsd_block, nwell = region(ACTIV), region(PSD), region(NSD_BLOCK), region(NWELL).merged()
    pwell = db.Region(top.bbox().enlarged(1000, 1000)) - nwell
    nact = activ - (psd + nsd_block)
    pact = activ & psd
    found = {
        "LU.b": (nact & pwell) - grow(pact & pwell),
        "LU.a": (pact & nwell) - grow(nact & nwell, inside=nwell),
    }
    um = layout.dbu
    return {rule: [(b.left * um, b.bottom * um, b.right * um, b.top * um) for b in (p.bbox() for p in parts.each())]
            for rule, parts in found.items()}


def main(paths):
    if not paths:
        print(__doc__)
        return 2
    bad = 0
    for path in paths:
        try:
            found = out_of_reach(path)
        except Exception as error:  # an unreadable file is a failure, never a pass
            print(f"{path}: can't be read: {error}")
            return 2
        for rule, parts in found.items():
            print(f"{path}: {rule}: {len(parts)} part(s) more than {REACH:g} um from a tie")
            for x0, y0, x1, y1 in parts:
                print(f"  ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
            bad += len(parts)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
