# ==================================================================================================
# make_cases.py
# Synthetic gm arrays and guard rings for the centroid tests
# ==================================================================================================

import argparse
import json
import os
import sys

import klayout.db as db

REPO     = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
SITE_MAP = os.path.join(REPO, "tests", "cases", "site_map", "small.json")

# GDS layer and datatype
ACTIV        = (1, 0)
CONT         = (6, 0)
PSD          = (14, 0)
METAL1       = (8, 0)
METAL1_PIN   = (8, 2)
METAL1_LABEL = (8, 25)
VIA1         = (19, 0)
METAL2       = (10, 0)
VIA2         = (29, 0)
METAL3       = (30, 0)
METAL3_PIN   = (30, 2)
METAL3_LABEL = (30, 25)
VIA3         = (49, 0)
METAL4       = (50, 0)
METAL4_LABEL = (50, 25)
VIA4         = (66, 0)
METAL5       = (67, 0)
METAL5_PIN   = (67, 2)
METAL5_LABEL = (67, 25)
BOUNDARY     = (189, 0)

UNIT_CELL   = "gm_unit"
LOAD_CELL   = "gm_load"
DUMMY_CELL  = "gm_dummy"
ARRAY_CELL  = "hr_gm_array"
RING_TOP    = "ring_case"
RING_CELL   = "switch_ring"
SWITCH_CELL = "mixer_switch"
NESTED_TOP  = "nested_case"
GUARD_CELL  = "guard_ring"
PATH_CELL   = "mixer_path"
UNIT_PORTS  = ("inp", "inn", "outp", "outn", "tail", "vb", "vdd")
LOAD_PORTS  = ("inp", "inn", "vdd")
TAIL_NETS   = ("tail_a", "tail_b", "tail_c")

# Buses bottom to top, the load's nets first, as the tiler orders them for the shorter load
ARRAY_NETS  = ("vdd", "bb0", "bb4", "bb1", "bb5", "bb7", "bb3", "bb2", "bb6", "vb", *TAIL_NETS, "outp", "outn")

# Site and wiring geometry in nm (database unit 1 nm). The straps' pitch keeps a site nudged a quarter
# site (1.5 um) clear of the next site's straps.
SITE_WIDTH   = 6000
SITE_HEIGHT  = 8000
LOAD_HEIGHT  = 6000
STRAP_WIDTH  = 300
STRAP_PITCH  = 650
STRAP_FIRST  = 600
STRAP_MARGIN = 300
BUS_HEIGHT   = 300
BUS_PITCH    = 480
BUS_FIRST    = 400
VIA_SIDE     = 200
SPINE_WIDTH  = 400
SPINE_PITCH  = 800
SPINE_GAP    = 1000
PIN_LENGTH   = 1000

# Ring geometry in nm
RING_SIDE    = 16000
RING_WIDTH   = 800
RING_GAP     = 600
PSD_MARGIN   = 100
CONT_SIDE    = 160
CONT_PITCH   = 2000
PAD_SIDE     = 700
SWITCH_SIDE  = 4000
SWITCH_AT    = 6000
RING_SPACE   = 6000
PATHS_AT     = (2000, 10000)

# Offset of the array in the nested case, in nm, off any round figure of the site grid
NESTED_AT    = (37300, 411900)


def fail(message):
    sys.stderr.write(f"make_cases.py: error: {message}\n")
    sys.exit(2)


# --------------------------------------------------------------------------------------------------
# Stand-in cells
# --------------------------------------------------------------------------------------------------

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(x1, y1, x2, y2))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Text(text, db.Trans(x, y)))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def strap_centre(port):
    return STRAP_FIRST + UNIT_PORTS.index(port) * STRAP_PITCH + STRAP_WIDTH // 2


def bus_centre(row, net):
    return row * SITE_HEIGHT + BUS_FIRST + ARRAY_NETS.index(net) * BUS_PITCH + BUS_HEIGHT // 2


def draw_straps(cell, ports, labels, height):
    # Straps stop short of the site edges, so that the straps of units stacked in one column stay apart.
    for port in ports:
        left = strap_centre(port) - STRAP_WIDTH // 2
        for layer in (METAL3, METAL3_PIN):
            box(cell, layer, left, STRAP_MARGIN, left + STRAP_WIDTH, height - STRAP_MARGIN)
        if port in labels:
            label(cell, METAL3_LABEL, port, strap_centre(port), height // 2)


def draw_site_cells(layout, load_height=LOAD_HEIGHT, load_labels=LOAD_PORTS):
    """gm_unit with seven labelled Metal3 straps, gm_dummy of the same size, and the shorter gm_load
    with its straps on the unit's tracks."""
    unit = layout.create_cell(UNIT_CELL)
    load = layout.create_cell(LOAD_CELL)
    dummy = layout.create_cell(DUMMY_CELL)
    for cell in (unit, dummy):
        box(cell, BOUNDARY, 0, 0, SITE_WIDTH, SITE_HEIGHT)
    box(load, BOUNDARY, 0, 0, SITE_WIDTH, load_height)
    draw_straps(unit, UNIT_PORTS, UNIT_PORTS, SITE_HEIGHT)
    draw_straps(load, LOAD_PORTS, load_labels, load_height)
    return {UNIT_CELL: unit, LOAD_CELL: load, DUMMY_CELL: dummy}


# --------------------------------------------------------------------------------------------------
# Array
# --------------------------------------------------------------------------------------------------

def read_plan():
    """Sites of the small map by (column, row): cell name and the ties of a unit or load."""
    try:
        with open(SITE_MAP) as handle:
            site_map = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"cannot read the site map {SITE_MAP}: {error}")
    cells = {"unit": (UNIT_CELL, UNIT_PORTS), "load": (LOAD_CELL, LOAD_PORTS)}
    plan = {}
    for site in site_map["sites"]:
        cell, ports = cells.get(site["role"], (DUMMY_CELL, ()))
        plan[(site["column"], site["row"])] = {
            "role": site["role"],
            "cell": cell,
            "group": site.get("group"),
            "ties": {port: site["ties"][port] for port in ports} or None,
            "nudge": (0, 0),
            "mirrored": False,
        }
    return site_map["columns"], site_map["rows"], plan


def draw_array(layout, top, columns, rows, plan, **load_cell):
    """Sites, Metal4 buses, Via3 onto the unit and load straps, Metal5 spines with Via4 and pins."""
    cells = draw_site_cells(layout, **load_cell)

    # Sites
    for (column, row), site in sorted(plan.items()):
        x = column * SITE_WIDTH + site["nudge"][0]
        y = row * SITE_HEIGHT + site["nudge"][1]
        if site["mirrored"]:
            # Mirrored about the x axis and lifted by one site, so that it still fills its site
            trans = db.Trans(db.Trans.M0, x, y + SITE_HEIGHT)
        else:
            trans = db.Trans(x, y)
        top.insert(db.CellInstArray(cells[site["cell"]].cell_index(), trans))

    # Buses, reaching any site drawn past the spines
    spine_left = columns * SITE_WIDTH + SPINE_GAP
    bus_right = spine_left + len(ARRAY_NETS) * SPINE_PITCH
    site_right = max(((column + 1) * SITE_WIDTH + site["nudge"][0] for (column, _), site in plan.items()),
                     default=0)
    for row in range(rows):
        for net in ARRAY_NETS:
            centre = bus_centre(row, net)
            box(top, METAL4, 0, centre - BUS_HEIGHT // 2, max(bus_right, site_right), centre + BUS_HEIGHT // 2)

    # Straps onto the buses. The vias follow a nudged site, so that it keeps its nets.
    for (column, row), site in sorted(plan.items()):
        for port, net in (site["ties"] or {}).items():
            x = column * SITE_WIDTH + site["nudge"][0] + strap_centre(port)
            square(top, VIA3, x, bus_centre(row, net), VIA_SIDE)

    # Spines and pins. The tail spines join each group's rows and carry no pin, as in the tiler.
    top_edge = rows * SITE_HEIGHT
    for index, net in enumerate(ARRAY_NETS):
        left = spine_left + index * SPINE_PITCH
        centre = left + SPINE_WIDTH // 2
        box(top, METAL5, left, 0, left + SPINE_WIDTH, top_edge)
        for row in range(rows):
            square(top, VIA4, centre, bus_centre(row, net), VIA_SIDE)
        if net not in TAIL_NETS:
            box(top, METAL5_PIN, left, top_edge - PIN_LENGTH, left + SPINE_WIDTH, top_edge)
            label(top, METAL5_LABEL, net, centre, top_edge - PIN_LENGTH // 2)
    return bus_right


def shifted_group(plan, group):
    """The group one column to the right, the sites it lands on taking the sites it leaves."""
    moved = {place: dict(site) for place, site in plan.items()}
    members = {place for place, site in plan.items() if site["group"] == group}
    targets = {(column + 1, row) for column, row in members}
    for row in sorted({row for _, row in members}):
        left = sorted(place for place in members - targets if place[1] == row)
        landed = sorted(place for place in targets - members if place[1] == row)
        for place in landed:
            if place not in plan:
                fail(f"group {group} cannot move one column: no site at {place}")
        for vacated, displaced in zip(left, landed):
            moved[vacated] = dict(plan[displaced])
    for column, row in members:
        moved[(column + 1, row)] = dict(plan[(column, row)])
    return moved


def units_of(plan, group):
    return sorted(place for place, site in plan.items() if site["group"] == group)


def inner_dummies(plan):
    return sorted(place for place, site in plan.items() if site["role"] == "inner_dummy")


def nudged(plan, nudges):
    """Sites moved by (dx, dy) nm, each named by its (column, row)."""
    moved = {place: dict(site) for place, site in plan.items()}
    for place, offset in nudges.items():
        moved[place]["nudge"] = offset
    return moved


def copied(plan):
    return {place: dict(site) for place, site in plan.items()}


def traded(plan, first, second):
    """The sites at two places swapped."""
    moved = copied(plan)
    moved[first], moved[second] = dict(plan[second]), dict(plan[first])
    return moved


def array_cases(columns, rows, plan):
    """Each array case by file name: its site plan."""
    cases = {"clean": plan}
    for group in ("A", "B", "C"):
        cases[f"group_{group.lower()}_moved"] = shifted_group(plan, group)

    # Edge dummy (0, 2) beside the C unit at (1, 2)
    removed = {place: site for place, site in plan.items() if place != (0, 2)}
    if plan[(0, 2)]["cell"] != DUMMY_CELL or plan[(1, 2)]["cell"] != UNIT_CELL:
        fail("the site map no longer has an edge dummy at (0, 2) beside a unit")
    cases["edge_dummy_removed"] = removed

    # Group A has two units, so moving one by 2 d moves its centroid by d.
    first_a, first_c = units_of(plan, "A")[0], units_of(plan, "C")[0]
    for offset in (4, 5, 6):
        cases[f"nudge_{offset}nm"] = nudged(plan, {first_a: (2 * offset, 0)})
    cases["a_8nm_c_6nm"] = nudged(plan, {first_a: (16, 0), first_c: (-12, 0)})
    cases["a_6nm_c_8nm"] = nudged(plan, {first_a: (12, 0), first_c: (-16, 0)})

    # An inner dummy moved by 25 d moves the centroid of all 25 sites by d and no group's.
    if len(plan) != 25:
        fail(f"the site map has {len(plan)} sites, where the dummy cases need 25")
    for offset in (4, 6):
        cases[f"dummy_{offset}nm"] = nudged(plan, {inner_dummies(plan)[0]: (25 * offset, 0)})

    # A quarter of the 6 um site width off the grid, and 1 nm more
    for offset in (1500, 1501):
        cases[f"off_grid_{offset}nm"] = nudged(plan, {first_a: (offset, 0)})
    cases["no_site"] = {}

    # Wrong gate pairs on the first unit of group A
    for name, pair in (("mixed_pair", ("bb1", "bb4")), ("swapped_pair", ("bb5", "bb1"))):
        wrong = {place: dict(site) for place, site in plan.items()}
        wrong[first_a]["ties"] = dict(plan[first_a]["ties"], inp=pair[0], inn=pair[1])
        cases[name] = wrong

    mirrored = {place: dict(site) for place, site in plan.items()}
    mirrored[first_a]["mirrored"] = True
    cases["mirrored_unit"] = mirrored
    return cases


def load_cases(columns, plan):
    """Each load case by file name: its site plan."""
    cases = {}
    load, dummy, unit = (1, 0), (0, 1), (1, 1)
    ties = plan[load]["ties"] or {}
    if (ties.get("inp"), ties.get("inn")) != ("bb1", "bb5") or plan[dummy]["role"] != "edge_dummy" \
            or plan[unit]["role"] != "unit":
        fail("the site map no longer has a load on bb1 bb5 at (1, 0) beside edge dummy (0, 1) and unit (1, 1)")

    # Five copies of the (bb1, bb5) load in row 2, 17 sites (102 um) right of the array and wired to
    # bb1 and bb5, so that a check grouping by gate nets would count them in group A.
    far = copied(plan)
    for step in range(5):
        far[(columns + 17 + step, 2)] = dict(plan[load])
    cases["loads_far"] = far

    cases["load_on_dummy_site"] = traded(plan, load, dummy)
    cases["load_on_unit_site"] = traded(plan, load, unit)
    cases["load_missing"] = {place: site for place, site in plan.items() if place != load}

    # Gates moved to another pair, and the pair in the other order
    for name, gates in (("load_wrong_pair", ("bb7", "bb3")), ("load_reversed_pair", ("bb5", "bb1"))):
        wrong = copied(plan)
        wrong[load]["ties"] = dict(plan[load]["ties"], inp=gates[0], inn=gates[1])
        cases[name] = wrong

    # A quarter of the 6 um site width off the grid, and 1 nm more
    for offset in (1500, 1501):
        cases[f"load_off_grid_{offset}nm"] = nudged(plan, {load: (offset, 0)})
    return cases


# Clean arrays drawn with another gm_load: as tall as a site, 1 nm taller, and without its inn label
LOAD_CELL_CASES = {
    "load_full_height": {"load_height": SITE_HEIGHT},
    "load_1nm_taller":  {"load_height": SITE_HEIGHT + 1},
    "load_unlabelled":  {"load_labels": ("inp", "vdd")},
}


# --------------------------------------------------------------------------------------------------
# Ring
# --------------------------------------------------------------------------------------------------

def draw_ring_cell(layout, with_gap, name=RING_CELL):
    """A square p+ tap ring: Activ in pSD, contacts and a Metal1 loop."""
    ring = layout.create_cell(name)
    outer, inner = RING_SIDE, RING_SIDE - RING_WIDTH
    bands = [(0, 0, outer, RING_WIDTH), (0, inner, outer, outer),
             (0, 0, RING_WIDTH, outer), (inner, 0, outer, outer)]
    for x1, y1, x2, y2 in bands:
        box(ring, METAL1, x1, y1, x2, y2)
        box(ring, PSD, x1 - PSD_MARGIN, y1 - PSD_MARGIN, x2 + PSD_MARGIN, y2 + PSD_MARGIN)

    # Activ, with the gap cut from the top band
    middle = outer // 2
    activ = [bands[0], bands[2], bands[3]]
    if with_gap:
        activ += [(0, inner, middle - RING_GAP // 2, outer), (middle + RING_GAP // 2, inner, outer, outer)]
    else:
        activ.append(bands[1])
    for x1, y1, x2, y2 in activ:
        box(ring, ACTIV, x1, y1, x2, y2)

    # Contacts along the middle of each band
    band_middle = RING_WIDTH // 2
    for along in range(CONT_PITCH, outer - CONT_PITCH + 1, CONT_PITCH):
        for x, y in ((along, band_middle), (along, outer - band_middle),
                     (band_middle, along), (outer - band_middle, along)):
            square(ring, CONT, x, y, CONT_SIDE)
    return ring


def draw_switch_cell(layout, name=SWITCH_CELL):
    switch = layout.create_cell(name)
    for layer in (METAL1, METAL1_PIN):
        box(switch, layer, 0, 0, SWITCH_SIDE, SWITCH_SIDE)
    label(switch, METAL1_LABEL, "rf", SWITCH_SIDE // 2, SWITCH_SIDE // 2)
    return switch


def draw_ring_case(path, columns, rows, plan, net="vss", with_gap=False, switch_inside=True):
    """The clean array with a tap ring beside it around a stand-in switch, the ring tied to NET on Metal5."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(RING_TOP)
    array_right = draw_array(layout, top, columns, rows, plan)

    # Ring and switch
    ring_x = array_right + RING_SPACE
    ring = draw_ring_cell(layout, with_gap)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans(ring_x, 0)))
    switch = draw_switch_cell(layout)
    switch_x = ring_x + (SWITCH_AT if switch_inside else RING_SIDE + RING_SPACE)
    top.insert(db.CellInstArray(switch.cell_index(), db.Trans(switch_x, SWITCH_AT)))

    # Via stack from the ring's left band up to a Metal5 pin
    x, y = ring_x + RING_WIDTH // 2, RING_SIDE // 2
    for via in (VIA1, VIA2, VIA3, VIA4):
        square(top, via, x, y, VIA_SIDE)
    for metal in (METAL2, METAL3, METAL4, METAL5, METAL5_PIN):
        square(top, metal, x, y, PAD_SIDE)
    label(top, METAL5_LABEL, net, x, y)
    layout.write(path)


def draw_nested_case(path, columns, rows, plan, with_gap=False, array_places=(NESTED_AT,)):
    """The array one level down, as in rx_i: the array cell placed at ARRAY_PLACES in the top, and beside it a
    guard ring cell around two stand-in paths, its Metal1 joined through Via1, Metal2 and Via2 to a Metal3
    strap that runs down to a Metal4 bus labelled vss in the top. The array's labels stay in the array cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NESTED_TOP)
    array = layout.create_cell(ARRAY_CELL)
    array_right = draw_array(layout, array, columns, rows, plan)
    for x, y in array_places:
        top.insert(db.CellInstArray(array.cell_index(), db.Trans(x, y)))

    # Ring and paths
    ring_x, ring_y = NESTED_AT[0] + array_right + RING_SPACE, NESTED_AT[1]
    ring = draw_ring_cell(layout, with_gap, GUARD_CELL)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans(ring_x, ring_y)))
    path_cell = draw_switch_cell(layout, PATH_CELL)
    for path_x in PATHS_AT:
        top.insert(db.CellInstArray(path_cell.cell_index(), db.Trans(ring_x + path_x, ring_y + SWITCH_AT)))

    # Via1 and Via2 on the ring's left band, a Metal3 strap down past the ring, Via3 onto the vss bus
    x, y = ring_x + RING_WIDTH // 2, ring_y + RING_SIDE // 2
    bus_y = ring_y - RING_SPACE // 2
    for via in (VIA1, VIA2):
        square(top, via, x, y, VIA_SIDE)
    square(top, METAL2, x, y, PAD_SIDE)
    box(top, METAL3, x - PAD_SIDE // 2, bus_y - PAD_SIDE // 2, x + PAD_SIDE // 2, y + PAD_SIDE // 2)
    square(top, VIA3, x, bus_y, VIA_SIDE)
    box(top, METAL4, ring_x, bus_y - PAD_SIDE // 2, ring_x + RING_SIDE, bus_y + PAD_SIDE // 2)
    label(top, METAL4_LABEL, "vss", ring_x + RING_SIDE // 2, bus_y)
    layout.write(path)


# --------------------------------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------------------------------

def draw_array_case(path, columns, rows, plan, **load_cell):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ARRAY_CELL)
    draw_array(layout, top, columns, rows, plan, **load_cell)
    layout.write(path)


def main():
    parser = argparse.ArgumentParser(
        description="Write the centroid check's GDS cases, drawn from the small site map, into FOLDER.",
        epilog="Each array case holds the top cell hr_gm_array under a file name of its own (clean.gds, "
               "group_a_moved.gds, ...). Each ring case holds the top cell ring_case, the clean array "
               "beside a tap ring (ring_closed.gds, ...). Each nested case holds the top cell nested_case, "
               "hr_gm_array placed one level down beside a guard_ring cell around two mixer_path cells "
               "(nested_clean.gds, ...). garbled.gds is clean.gds cut in half.")
    parser.add_argument("folder", metavar="FOLDER", help="output folder outside the repository")
    folder = os.path.abspath(parser.parse_args().folder)

    # GDS is never committed, so the cases are written outside the repository alone.
    if os.path.commonpath([folder, REPO]) == REPO:
        fail(f"{folder} lies inside the repository")
    os.makedirs(folder, exist_ok=True)

    # Array cases
    columns, rows, plan = read_plan()
    cases = dict(array_cases(columns, rows, plan), **load_cases(columns, plan))
    for name, case_plan in cases.items():
        draw_array_case(os.path.join(folder, name + ".gds"), columns, rows, case_plan)
    for name, load_cell in LOAD_CELL_CASES.items():
        draw_array_case(os.path.join(folder, name + ".gds"), columns, rows, plan, **load_cell)

    # Ring cases
    draw_ring_case(os.path.join(folder, "ring_closed.gds"), columns, rows, plan)
    draw_ring_case(os.path.join(folder, "ring_gap.gds"), columns, rows, plan, with_gap=True)
    draw_ring_case(os.path.join(folder, "ring_other_net.gds"), columns, rows, plan, net="vdd")
    draw_ring_case(os.path.join(folder, "ring_cell_outside.gds"), columns, rows, plan, switch_inside=False)

    # Nested cases: the array at an offset in the top, and the array cell unplaced or placed twice
    draw_nested_case(os.path.join(folder, "nested_clean.gds"), columns, rows, plan)
    draw_nested_case(os.path.join(folder, "nested_ring_gap.gds"), columns, rows, plan, with_gap=True)
    draw_nested_case(os.path.join(folder, "nested_group_a_moved.gds"), columns, rows, shifted_group(plan, "A"))
    draw_nested_case(os.path.join(folder, "nested_array_unplaced.gds"), columns, rows, plan, array_places=())
    above = (NESTED_AT[0], NESTED_AT[1] + rows * SITE_HEIGHT + RING_SPACE)
    draw_nested_case(os.path.join(folder, "nested_array_twice.gds"), columns, rows, plan,
                     array_places=(NESTED_AT, above))

    # Garbled file
    with open(os.path.join(folder, "clean.gds"), "rb") as handle:
        whole = handle.read()
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(whole[: len(whole) // 2])


if __name__ == "__main__":
    main()
