# ==================================================================================================
# make_cases.py
# Synthetic MIM layouts for the MIM area tests
# ==================================================================================================

import argparse
import os
import sys

import klayout.db as db

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

# GDS layer and datatype
MIM        = (36, 0)
TOPMETAL1  = (126, 0)
METAL5     = (67, 0)

# Cells. In hierarchy.gds, mim_case holds the MIM area summed below from its drawn boxes:
#   mim_mid twice (once turned by 90 degrees), each two mim_leaf (2 x 100) and a 5 x 4 um box  2 x 220 um2
#   mim_leaf as a 3 x 2 array of references                                                    6 x 100 um2
#   a 2 x 3 um box of its own                                                                          6 um2
#                                                                                              = 1046 um2
# and beside it other_top, placed nowhere, with a 50 x 50 um box (2500 um2) that mim_case must not count.
# In overlap.gds, overlap_case holds two 10 x 10 um boxes overlapping by half and mim_leaf on the first,
# 300 um2 drawn and 150 um2 merged.
LEAF_CELL    = "mim_leaf"
MID_CELL     = "mim_mid"
CASE_CELL    = "mim_case"
OTHER_CELL   = "other_top"
OVERLAP_CELL = "overlap_case"
BARE_CELL    = "bare_case"


def fail(message):
    sys.stderr.write(f"make_cases.py: error: {message}\n")
    sys.exit(2)


def box(cell, layer, x1, y1, x2, y2):
    """A box in um."""
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def leaf_cell(layout):
    """A 10 x 10 um MIM box under a larger TopMetal1 plate, which must not count."""
    leaf = layout.create_cell(LEAF_CELL)
    box(leaf, MIM, 0, 0, 10, 10)
    box(leaf, TOPMETAL1, -1, -1, 11, 11)
    return leaf


def place(parent, child, x, y, rotation=0):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


def draw_hierarchy(path):
    layout = new_layout()
    leaf = leaf_cell(layout)
    mid = layout.create_cell(MID_CELL)
    place(mid, leaf, 0, 0)
    place(mid, leaf, 20, 0)
    box(mid, MIM, 40, 0, 45, 4)

    top = layout.create_cell(CASE_CELL)
    place(top, mid, 0, 0)
    place(top, mid, 100, 0, rotation=90)
    columns, rows, pitch = 3, 2, 20
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(0, 100), db.DVector(pitch, 0),
                                 db.DVector(0, pitch), columns, rows))
    box(top, MIM, 0, 200, 2, 203)

    other = layout.create_cell(OTHER_CELL)
    box(other, MIM, 0, 0, 50, 50)
    layout.write(path)


def draw_overlap(path):
    layout = new_layout()
    leaf = leaf_cell(layout)
    top = layout.create_cell(OVERLAP_CELL)
    box(top, MIM, 0, 0, 10, 10)
    box(top, MIM, 5, 0, 15, 10)
    place(top, leaf, 0, 0)
    layout.write(path)


def draw_bare(path, with_other):
    """A cell with metal and no MIM; with another top cell holding MIM, or with no MIM layer in the file."""
    layout = new_layout()
    bare = layout.create_cell(BARE_CELL)
    box(bare, METAL5, 0, 0, 10, 10)
    if with_other:
        other = layout.create_cell(OTHER_CELL)
        box(other, MIM, 0, 0, 50, 50)
    layout.write(path)


def main():
    parser = argparse.ArgumentParser(
        description="Write the MIM area check's GDS cases into FOLDER.",
        epilog=f"hierarchy.gds holds {CASE_CELL} (1046 um2 of MIM through two levels of references and an array "
               f"reference) and {OTHER_CELL} (2500 um2); overlap.gds holds {OVERLAP_CELL} (150 um2 merged); "
               f"no_mim.gds holds {BARE_CELL} without MIM beside {OTHER_CELL}; no_mim_layer.gds holds "
               f"{BARE_CELL} alone, with no MIM layer at all; garbled.gds is hierarchy.gds cut in half.")
    parser.add_argument("folder", metavar="FOLDER", help="output folder outside the repository")
    folder = os.path.abspath(parser.parse_args().folder)

    # GDS is never committed, so the cases are written outside the repository alone.
    if os.path.commonpath([folder, REPO]) == REPO:
        fail(f"{folder} lies inside the repository")
    os.makedirs(folder, exist_ok=True)

    draw_hierarchy(os.path.join(folder, "hierarchy.gds"))
    draw_overlap(os.path.join(folder, "overlap.gds"))
    draw_bare(os.path.join(folder, "no_mim.gds"), with_other=True)
    draw_bare(os.path.join(folder, "no_mim_layer.gds"), with_other=False)

    with open(os.path.join(folder, "hierarchy.gds"), "rb") as handle:
        whole = handle.read()
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(whole[: len(whole) // 2])


if __name__ == "__main__":
    main()
