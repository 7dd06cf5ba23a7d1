# ==================================================================================================
# stack_test.py
# Abutment test layout of the written leaves
# ==================================================================================================

import glob
import json
import os
import sys

import pya

KINDS  = ["ptap", "nmos", "pmos", "ntap", "cmim", "rppd"]
TIE_OF = {"nmos": "ptap", "pmos": "ntap"}

# Abutments the tiler relies on (bottom, top)
REQUIRED_PAIRS = [("ptap", "nmos"), ("nmos", "pmos"), ("pmos", "nmos"), ("pmos", "pmos"),
                  ("pmos", "ntap"), ("ntap", "pmos"), ("nmos", "nmos"), ("ntap", "cmim"),
                  ("cmim", "cmim"), ("ptap", "rppd"), ("rppd", "nmos")]

# Columns and groups stand this far apart so that only the abutments meet.
COLUMN_GAP_NM = 5000
GROUP_GAP_NM  = 10000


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

            # Two MOS leaves of one kind get a tie at both ends, because with 10 um fingers the far
            # Activ lies beyond the 20 um of LU.a and LU.b from a single tie. A group without a tie
            # leaf borrows the one of the nearest width, which abuts left-aligned.
            if tie_below is not None and tie_below != top:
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
        names = [name for name in sorted(leaves) if leaves[name]["kind"] == tie]
        if names:
            ties[tie] = min(names, key=lambda name: abs(leaves[name]["width"] - width))
    return ties


def place_column(top, leaves, names, x, y, copies, width):
    """Stacks names bottom first at (x, y), copies times side by side, and returns the height."""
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
        fail("usage: klayout -zz -r leaf/stack_test.py -rd leaves=DIR -rd out=FILE.gds")

    layout = pya.Layout()
    layout.dbu = 0.001
    leaves = load_leaves(folder, layout)
    top = layout.create_cell("stack_test")

    # Groups of one width
    groups = {}
    for name in sorted(leaves):
        groups.setdefault(leaves[name]["width"], []).append(name)

    y_group = 0
    for width in sorted(groups):
        # One leaf of each kind, the first by name
        by_kind = {}
        for name in groups[width]:
            by_kind.setdefault(leaves[name]["kind"], name)
        ties = nearest_ties(leaves, width)
        columns = [("%s over %s (%s)" % (pair[1], pair[0],
                                         "required" if pair in REQUIRED_PAIRS else "extra"), names)
                   for pair, names in columns_for(by_kind, ties)]

        # Other MOS leaves with their ties
        for name in groups[width]:
            kind = leaves[name]["kind"]
            tie = TIE_OF.get(kind)
            if tie is None or by_kind[kind] == name:
                continue
            tie_name = by_kind.get(tie) or ties.get(tie)
            if tie_name is not None:
                names = [tie_name, name] if kind == "nmos" else [name, tie_name]
                columns.append(("%s with its tie" % name, names))

        # Place each column twice side by side, or once when it holds a tie of another width,
        # which cannot abut its copy.
        x = 0
        group_height = 0
        for title, names in columns:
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
