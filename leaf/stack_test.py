# Abutment test GDS for the leaves written by leaf/leaves.py.
#
# Run:
#   klayout -zz -r leaf/stack_test.py -rd leaves=build/leaf -rd out=build/leaf_test/stack_test.gds
#
# Reads every NAME.ports.json and NAME.gds in the leaves folder. Leaves of the
# same width form a group; in each group one leaf stands for each kind (the
# first by name). For every ordered pair of kinds (bottom, top) the group
# offers, a column stacks the two leaves with abutting boxes. A column that
# holds a MOS leaf without its tie (ptap for nmos, ntap for pmos) gets that
# tie leaf abutted below its bottom MOS leaf, above its top MOS leaf, or both
# for two MOS leaves of one kind, so the latch-up rules LU.a and LU.b see a
# tie (from the nearest width when its group has none). Every column
# is placed twice, side by side with abutting boxes, except one with a
# borrowed tie, which could not abut its copy.
# Columns stand 5 um apart, groups 10 um apart, so only the abutments meet.
# The top cell is "stack_test"; a summary of the columns is printed.

import glob
import json
import os
import sys

import pya

KINDS = ["ptap", "nmos", "pmos", "ntap"]
TIE_OF = {"nmos": "ptap", "pmos": "ntap"}
# The abutments the tiler relies on (bottom, top); the other pairs are tried too.
REQUIRED_PAIRS = [("ptap", "nmos"), ("nmos", "pmos"), ("pmos", "nmos"), ("pmos", "pmos"),
                  ("pmos", "ntap"), ("ntap", "pmos"), ("nmos", "nmos")]
COLUMN_GAP_NM = 5000
GROUP_GAP_NM = 10000


def fail(message):
    sys.stderr.write("stack_test.py: error: %s\n" % message)
    sys.exit(2)


def load_leaves(folder, layout):
    leaves = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.ports.json"))):
        with open(path, "r", encoding="utf-8") as handle:
            ports = json.load(handle)
        name = ports["leaf"]
        source = pya.Layout()
        source.read(os.path.join(folder, name + ".gds"))
        source_cell = source.cell(name)
        if source_cell is None:
            fail("%s.gds has no cell %s" % (name, name))
        cell = layout.create_cell(name)
        cell.copy_tree(source_cell)
        box = ports["box"]
        leaves[name] = {"kind": ports["kind"], "cell": cell,
                        "width": int(round(box[2] * 1000)), "height": int(round(box[3] * 1000))}
    if not leaves:
        fail("no *.ports.json in %s" % folder)
    return leaves


def columns_for(by_kind, ties):
    """Columns of leaf names, bottom first, for every ordered pair of kinds."""
    columns = []
    for bottom in KINDS:
        for top in KINDS:
            if bottom not in by_kind or top not in by_kind:
                continue
            column = [by_kind[bottom], by_kind[top]]
            tie_below = TIE_OF.get(bottom)
            tie_above = TIE_OF.get(top)
            # Two MOS leaves of one kind get a tie at both ends: with 10 um
            # fingers the far Activ of two stacked leaves is beyond the 20 um
            # of LU.a / LU.b from a single tie.
            if tie_below is not None and tie_below != top:
                # A group without its own tie leaf borrows one of the nearest
                # width; it abuts left-aligned, so the box edges step.
                name = by_kind.get(tie_below) or ties.get(tie_below)
                if name is not None:
                    column.insert(0, name)
            if tie_above is not None and tie_above != bottom:
                name = by_kind.get(tie_above) or ties.get(tie_above)
                if name is not None:
                    column.append(name)
            columns.append(((bottom, top), column))
    return columns


def nearest_ties(leaves, width):
    ties = {}
    for tie in TIE_OF.values():
        names = [n for n in sorted(leaves) if leaves[n]["kind"] == tie]
        if names:
            ties[tie] = min(names, key=lambda n: abs(leaves[n]["width"] - width))
    return ties


def place_column(top, leaves, names, x, y, copies, width):
    """Stacks names bottom first at (x, y), copies times side by side; returns the height."""
    for copy in range(copies):
        y_leaf = y
        for name in names:
            top.insert(pya.CellInstArray(leaves[name]["cell"].cell_index(),
                                         pya.Trans(x + copy * width, y_leaf)))
            y_leaf += leaves[name]["height"]
    return sum(leaves[name]["height"] for name in names)


def main():
    folder = globals().get("leaves")
    out_path = globals().get("out")
    if not folder or not out_path:
        fail("use -rd leaves=DIR -rd out=FILE.gds")
    layout = pya.Layout()
    layout.dbu = 0.001
    leaves = load_leaves(folder, layout)
    top = layout.create_cell("stack_test")

    groups = {}
    for name in sorted(leaves):
        groups.setdefault(leaves[name]["width"], []).append(name)

    y_group = 0
    for width in sorted(groups):
        by_kind = {}
        for name in groups[width]:
            by_kind.setdefault(leaves[name]["kind"], name)
        ties = nearest_ties(leaves, width)
        columns = [("%s over %s (%s)" % (pair[1], pair[0],
                                         "required" if pair in REQUIRED_PAIRS else "extra"), names)
                   for pair, names in columns_for(by_kind, ties)]
        # Every other MOS leaf of the group abuts its tie, so that each leaf
        # is checked once with the tie that makes the latch-up rules hold.
        for name in groups[width]:
            kind = leaves[name]["kind"]
            tie = TIE_OF.get(kind)
            if tie is None or by_kind[kind] == name:
                continue
            tie_name = by_kind.get(tie) or ties.get(tie)
            if tie_name is not None:
                names = [tie_name, name] if kind == "nmos" else [name, tie_name]
                columns.append(("%s with its tie" % name, names))

        x = 0
        group_height = 0
        for title, names in columns:
            # A borrowed tie of another width cannot abut its own copy.
            borrowed = any(leaves[name]["width"] != width for name in names)
            copies = 1 if borrowed else 2
            height = place_column(top, leaves, names, x, y_group, copies, width)
            group_height = max(group_height, height)
            print("stack_test.py: width %.3f um, %s: column %s at (%.3f, %.3f) um, %s"
                  % (width / 1000.0, title, " / ".join(names), x / 1000.0, y_group / 1000.0,
                     "once (borrowed tie)" if borrowed else "twice side by side"))
            x += copies * width + COLUMN_GAP_NM
        y_group += group_height + GROUP_GAP_NM

    out_dir = os.path.dirname(out_path)
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
    layout.write(out_path)
    print("stack_test.py: wrote %s" % out_path)


main()
