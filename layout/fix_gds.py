# GDS fix for rppd

"""Add what Magic leaves out of an IHP rppd in the GDS.

Magic writes an rppd without EXTBlock (111/0). This adds EXTBlock and pSD
(14/0) over each resistor's body (PolyRes) and poly heads, and closes any gap
under the pSD spacing to pSD nearby so that the two merge.

    $PYTHON_EXE layout/fix_gds.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

POLY = (5, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Enclosure of the resistor's poly, as the kit's PCell draws it (Rppd_b)
ENCLOSURE = 0.18

# pSD space or notch (pSD.b); narrower gaps are closed
PSD_SPACE = 0.31


def region(layout, cell, pair):
    """Return one layer of a cell, flattened and merged."""
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"fix_gds: {source} has {len(tops)} top cells, expected one")
    top = tops[0]
    dbu = layout.dbu

    # Find each resistor, its body on PolyRes and its heads on GatPoly
    marker = region(layout, top, POLYRES)
    poly = region(layout, top, POLY)
    heads = poly.interacting(marker.sized(1))
    bodies = (marker + heads).merged()
    print(f"fix_gds: {top.name}: {marker.count()} rppd body shape(s), {heads.count()} head(s)")
    if heads.count() != 2 * marker.count() or bodies.count() != marker.count():
        raise SystemExit("fix_gds: an rppd body does not have exactly two poly heads")

    # Cover each resistor with EXTBlock and pSD
    grow = int(round(ENCLOSURE / dbu))
    cover = db.Region()
    for polygon in bodies.each():
        cover.insert(polygon.bbox().enlarged(grow, grow))
    cover.merge()

    # Merge the new pSD with pSD that lies closer than the spacing rule
    psd = region(layout, top, PSD)
    reach = int(round(PSD_SPACE / dbu))
    nearby = psd.interacting(cover.sized(reach))
    half = (reach + 1) // 2
    merged = (nearby + cover).merged().sized(half).sized(-half)
    added = merged - psd

    layout_extblock = layout.layer(*EXTBLOCK)
    layout_psd = layout.layer(*PSD)
    top.shapes(layout_extblock).insert(cover)
    top.shapes(layout_psd).insert(added)
    print(f"fix_gds: added {cover.count()} EXTBlock and {added.count()} pSD shape(s)")

    layout.write(target)
    print(f"fix_gds: wrote {target}")


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: fix_gds.py IN.gds OUT.gds")
    fix(argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv)
