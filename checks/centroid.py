# ==================================================================================================
# centroid.py
# Common-centroid and guard-ring check of the gm array
# ==================================================================================================

import argparse
import json
import os
import sys
from fractions import Fraction

import klayout.db as db

UNIT_CELL   = "gm_unit"
DUMMY_CELL  = "gm_dummy"
GATE_PORTS  = ("inp", "inn")
GROUPS      = ("A", "B", "C")
PAIR_GROUPS = {("bb1", "bb5"): "A", ("bb0", "bb4"): "B", ("bb7", "bb3"): "C"}
RING_NET    = "vss"
LIMIT_NM    = 5
MAP_KEYS    = ("columns", "rows", "units_outer", "units_centre")

# A GDS file opens with its HEADER record: length 6, record type 0x00, data type 0x02.
GDS_HEADER = b"\x00\x06\x00\x02"

# GDS layer and datatype
ACTIV = (1, 0)
CONT  = (6, 0)
PSD   = (14, 0)
NWELL = (31, 0)

# Metals from Metal1 up with their text layers, and the via above each metal
METALS = (((8, 0), (8, 25)), ((10, 0), (10, 25)), ((30, 0), (30, 25)), ((50, 0), (50, 25)),
          ((67, 0), (67, 25)), ((126, 0), (126, 25)), ((134, 0), (134, 25)))
VIAS   = ((19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0))

# Share of a site's size that a site may sit off its grid point
GRID_SLACK = Fraction(1, 4)

# Reason text
REASONS_SHOWN    = 4
REASON_MAX_CHARS = 600

SIDES = (("on its left", -1, 0), ("on its right", 1, 0), ("below it", 0, -1), ("above it", 0, 1))


class CheckFailure(Exception):
    """An input that cannot be judged, with the reason as its text."""


class Site:
    """One reference to gm_unit or gm_dummy in the top cell."""

    def __init__(self, cell_name, trans, box):
        self.cell_name = cell_name
        self.trans = trans
        self.box = box
        self.column = None
        self.row = None
        self.group = None

    @property
    def is_unit(self):
        return self.cell_name == UNIT_CELL

    @property
    def point(self):
        """Centre of the reference's bounding box, in database units."""
        return (Fraction(self.box.left + self.box.right, 2), Fraction(self.box.bottom + self.box.top, 2))

    @property
    def key(self):
        return (self.trans.disp.x, self.trans.disp.y, self.trans.is_mirror(), round(self.trans.angle))

    def name(self):
        kind = "unit" if self.is_unit else "dummy"
        return f"{kind} ({self.column}, {self.row})"


# --------------------------------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------------------------------

def read_gds(path):
    if not os.path.isfile(path):
        raise CheckFailure(f"no GDS file {path}")
    with open(path, "rb") as handle:
        head = handle.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise CheckFailure(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        detail = str(error).split(", in file:")[0].split(" in Layout.read")[0]
        raise CheckFailure(f"cannot read {path}: {detail}")
    return layout


def read_site_map(path):
    """Columns, rows and unit counts of the gm array, from sizing.json or a bare site map."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except OSError as error:
        raise CheckFailure(f"cannot read the sizing file {path}: {error.strerror}")
    except ValueError as error:
        raise CheckFailure(f"the sizing file {path} is not JSON: {error}")
    if isinstance(document, dict) and "gm_array" in document:
        site_map = document["gm_array"]
    elif isinstance(document, dict) and "columns" in document:
        site_map = document
    else:
        raise CheckFailure(f"the sizing file {path} has no gm_array object")
    if not isinstance(site_map, dict):
        raise CheckFailure(f"gm_array in {path} is not an object")

    counts = {}
    for key in MAP_KEYS:
        value = site_map.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise CheckFailure(f"gm_array in {path} has no whole {key} of 1 or more")
        counts[key] = value
    return counts


def layer_index(layout, layer):
    return layout.layer(db.LayerInfo(*layer))


def flat_region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layer_index(layout, layer)))


def connect_stack(l2n, metals, texts, vias):
    """Metals joined through the vias between them, each named by its labels."""
    for metal, text in zip(metals, texts):
        l2n.connect(metal)
        l2n.connect(metal, text)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(via)
        l2n.connect(lower, via)
        l2n.connect(via, upper)


def nm_per_unit(layout):
    return Fraction(repr(layout.dbu)) * 1000


def nm_text(value):
    text = f"{float(value):.1f}"
    return "0.0" if text == "-0.0" else text


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


# --------------------------------------------------------------------------------------------------
# Sites and grid
# --------------------------------------------------------------------------------------------------

def find_sites(layout, top, reasons):
    # Site cells
    site_cells = {}
    for name in (UNIT_CELL, DUMMY_CELL):
        cell = layout.cell(name)
        if cell is None:
            continue
        if cell.bbox().empty():
            raise CheckFailure(f"{name} is empty")
        for parent in cell.each_parent_cell():
            if parent != top.cell_index():
                raise CheckFailure(f"{name} is placed in {layout.cell(parent).name}, not in {top.name}")
        site_cells[cell.cell_index()] = cell
    sizes = {(cell.bbox().width(), cell.bbox().height()) for cell in site_cells.values()}
    if len(sizes) > 1:
        shown = ", ".join(f"{cell.name} {cell.dbbox().width():g} x {cell.dbbox().height():g} um"
                          for cell in site_cells.values())
        raise CheckFailure(f"the site cells differ in size: {shown}")

    # References in the top
    sites = []
    for instance in top.each_inst():
        cell = site_cells.get(instance.cell_index)
        if cell is None:
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            site = Site(cell.name, trans, cell.bbox().transformed(trans))
            if trans.angle != 0 or trans.is_mirror() or trans.mag != 1:
                corner = site.box.p1 * layout.dbu
                reasons.append(f"{cell.name} at ({corner.x:g}, {corner.y:g}) um "
                               "is rotated, mirrored or scaled")
            sites.append(site)
    if not sites:
        raise CheckFailure(f"{top.name} holds no site ({UNIT_CELL} or {DUMMY_CELL} reference)")
    return sites


def axis_indices(positions, size):
    """Grid start, pitch and index by position on one axis. Positions within half a site share a line."""
    ordered = sorted(positions)
    lines = [[ordered[0]]]
    for value in ordered[1:]:
        if value - lines[-1][-1] > size // 2:
            lines.append([value])
        else:
            lines[-1].append(value)

    # Line anchor: the position most sites share, the lower one on a tie
    anchors = [max(set(line), key=lambda value: (line.count(value), -value)) for line in lines]
    pitch = min((upper - lower for lower, upper in zip(anchors, anchors[1:])), default=size)
    index_of = {}
    for line, anchor in zip(lines, anchors):
        for value in line:
            index_of[value] = round(Fraction(anchor - anchors[0], pitch))
    return anchors[0], pitch, index_of


def place_on_grid(layout, sites, reasons):
    """Column and row of every site, and a map from (column, row) to site."""
    width, height = sites[0].box.width(), sites[0].box.height()
    x_start, x_pitch, columns = axis_indices([site.box.left for site in sites], width)
    y_start, y_pitch, rows = axis_indices([site.box.bottom for site in sites], height)
    nm = nm_per_unit(layout)

    at = {}
    for site in sites:
        site.column, site.row = columns[site.box.left], rows[site.box.bottom]
        off_x = site.box.left - (x_start + site.column * x_pitch)
        off_y = site.box.bottom - (y_start + site.row * y_pitch)
        if abs(off_x) > width * GRID_SLACK or abs(off_y) > height * GRID_SLACK:
            reasons.append(f"{site.name()} lies {nm_text(off_x * nm)}, {nm_text(off_y * nm)} nm "
                           "off its grid point")
        if (site.column, site.row) in at:
            reasons.append(f"two sites at ({site.column}, {site.row})")
        at.setdefault((site.column, site.row), site)
    return at


# --------------------------------------------------------------------------------------------------
# Groups from the gate nets
# --------------------------------------------------------------------------------------------------

def read_groups(layout, top, sites, reasons):
    """Each unit's group, from the top-level nets that its inp and inn straps reach."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.include_floating_subcircuits = True
    metals = [l2n.make_polygon_layer(layer_index(layout, metal), f"metal{index}")
              for index, (metal, _) in enumerate(METALS)]
    texts = [l2n.make_text_layer(layer_index(layout, text), f"text{index}")
             for index, (_, text) in enumerate(METALS)]
    vias = [l2n.make_polygon_layer(layer_index(layout, via), f"via{index}") for index, via in enumerate(VIAS)]
    connect_stack(l2n, metals, texts, vias)
    l2n.extract_netlist()
    netlist = l2n.netlist()

    # Pins of the gate nets. A label inside gm_unit names the unit's own net, so the group is read
    # from the net on the other side of the pin, in the top.
    unit_circuit = netlist.circuit_by_name(UNIT_CELL)
    pins = {}
    for port in GATE_PORTS:
        nets = [net for net in unit_circuit.each_net() if net.name == port] if unit_circuit else []
        if len(nets) != 1:
            raise CheckFailure(f"{UNIT_CELL} has {len(nets)} nets labelled {port} on its metals, not one")
        pin_refs = list(nets[0].each_pin())
        pins[port] = pin_refs[0].pin_id() if pin_refs else None

    # Unit references in the top circuit
    top_circuit = netlist.circuit_by_name(top.name)
    placed = {}
    for subcircuit in top_circuit.each_subcircuit() if top_circuit else []:
        if subcircuit.circuit_ref().name == UNIT_CELL:
            trans = subcircuit.trans
            key = (round(trans.disp.x / layout.dbu), round(trans.disp.y / layout.dbu),
                   trans.is_mirror(), round(trans.angle))
            placed.setdefault(key, subcircuit)

    for site in (site for site in sites if site.is_unit):
        subcircuit = placed.get(site.key)
        if subcircuit is None:
            reasons.append(f"{site.name()} is missing from the extracted netlist")
            continue
        names = []
        for port in GATE_PORTS:
            net = subcircuit.net_for_pin(pins[port]) if pins[port] is not None else None
            names.append(net.name if net is not None and net.name else "")
        site.group = PAIR_GROUPS.get(tuple(names))
        if site.group is None:
            shown = ", ".join(f"{port} on {name or 'no labelled net'}"
                              for port, name in zip(GATE_PORTS, names))
            reasons.append(f"{site.name()} has {shown}, which is no group's pair")


# --------------------------------------------------------------------------------------------------
# Counts, neighbours and centroids
# --------------------------------------------------------------------------------------------------

def judge_array(layout, sites, at, counts, reasons):
    """Report lines of the counts and centroids."""
    lines = []
    nm = nm_per_unit(layout)

    # Counts against the site map
    for group in GROUPS:
        want = counts["units_centre"] if group == "B" else counts["units_outer"]
        have = sum(1 for site in sites if site.group == group)
        if have != want:
            reasons.append(f"group {group} has {counted(have, 'unit')}, the site map {want}")
    want_sites = counts["columns"] * counts["rows"]
    if len(sites) != want_sites:
        reasons.append(f"the array has {len(sites)} sites, the site map "
                       f"{counts['columns']} x {counts['rows']} = {want_sites}")

    # Four neighbours of every unit
    for site in (site for site in sites if site.is_unit):
        for side, step_x, step_y in SIDES:
            if (site.column + step_x, site.row + step_y) not in at:
                reasons.append(f"{site.name()} has no site {side}")

    # Array centre from the bounding box of all sites
    bounds = db.Box()
    for site in sites:
        bounds += site.box
    centre = (Fraction(bounds.left + bounds.right, 2), Fraction(bounds.bottom + bounds.top, 2))

    # Centroid offsets
    members_by_name = [(f"group {group}", "unit", [site for site in sites if site.group == group])
                       for group in GROUPS]
    members_by_name.append(("all sites", "site", sites))
    offsets = []
    for name, noun, members in members_by_name:
        if not members:
            lines.append(f"{name}: {counted(0, noun)}")
            continue
        dx = (sum(site.point[0] for site in members) / len(members) - centre[0]) * nm
        dy = (sum(site.point[1] for site in members) / len(members) - centre[1]) * nm
        lines.append(f"{name}: {counted(len(members), noun)}, "
                     f"centroid offset dx = {nm_text(dx)} nm, dy = {nm_text(dy)} nm")
        offsets.append((name, dx * dx + dy * dy))

    # Worst offset, the largest distance from the centre. Squared distances keep the comparison exact.
    offsets.sort(key=lambda offset: -offset[1])
    lines.append(f"worst offset: {offsets[0][0]}, {offsets[0][1] ** 0.5:.1f} nm")
    beyond = [f"{name} at {square ** 0.5:.1f} nm" for name, square in offsets if square > LIMIT_NM ** 2]
    if beyond:
        reasons.append(f"centroid more than {LIMIT_NM} nm from the array centre: worst {', '.join(beyond)}")
    return lines


# --------------------------------------------------------------------------------------------------
# Guard ring
# --------------------------------------------------------------------------------------------------

def placements(layout, top, cell):
    """Every placement of CELL under the top, as transformations into the top."""
    if cell.cell_index() == top.cell_index():
        return [db.ICplxTrans()]
    target = cell.cell_index()
    found = []

    def walk(parent, outer):
        for instance in parent.each_inst():
            child = instance.cell_index
            calls_target = child == target or target in set(layout.cell(child).called_cells())
            if not calls_target:
                continue
            for trans in instance.cell_inst.each_cplx_trans():
                if child == target:
                    found.append(outer * trans)
                else:
                    walk(layout.cell(child), outer * trans)

    walk(top, db.ICplxTrans())
    return found


def named_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise CheckFailure(f"the layout has no cell {name}")
    return cell


def ring_net_probe(layout, top):
    """Flat connectivity from the substrate taps up through every metal of the top."""
    l2n = db.LayoutToNetlist(top.name, layout.dbu)

    # p+ Activ in an n-well is a pmos diffusion, not a substrate tap, so the n-well is taken out.
    tap = (flat_region(layout, top, ACTIV) & flat_region(layout, top, PSD)) - flat_region(layout, top, NWELL)
    contacts = flat_region(layout, top, CONT)
    l2n.register(tap, "tap")
    l2n.register(contacts, "cont")
    metals, texts, vias = [], [], []
    for index, (metal, text) in enumerate(METALS):
        metals.append(flat_region(layout, top, metal))
        texts.append(db.Texts(top.begin_shapes_rec(layer_index(layout, text))))
        l2n.register(metals[-1], f"metal{index}")
        l2n.register(texts[-1], f"text{index}")
    for index, via in enumerate(VIAS):
        vias.append(flat_region(layout, top, via))
        l2n.register(vias[-1], f"via{index}")

    l2n.connect(tap)
    l2n.connect(contacts)
    l2n.connect(tap, contacts)
    l2n.connect(contacts, metals[0])
    connect_stack(l2n, metals, texts, vias)
    l2n.extract_netlist()
    return lambda point: l2n.probe_net(tap, point)


def judge_ring(layout, top, ring_name, around_names, reasons):
    """Report lines of the ring's loop and net and of the cells it must hold."""
    lines = []
    ring_cell = named_cell(layout, ring_name)
    ring_places = placements(layout, top, ring_cell)
    if not ring_places:
        raise CheckFailure(f"{top.name} holds no {ring_name}")

    # Loop in the ring cell's own coordinates
    tap = (flat_region(layout, ring_cell, ACTIV) & flat_region(layout, ring_cell, PSD)).merged()
    if tap.is_empty():
        raise CheckFailure(f"{ring_name} holds no Activ inside pSD")
    pieces = list(tap.each())
    holes = sum(piece.holes() for piece in pieces)
    closed = len(pieces) == 1 and holes == 1
    if not closed:
        reasons.append(f"the p+ tap of {ring_name} is not one closed loop: "
                       f"{counted(len(pieces), 'piece')} with {counted(holes, 'hole')}")

    # Net of each placement, probed inside the first trapezoid of the ring
    probe = ring_net_probe(layout, top)
    inside = pieces[0].decompose_trapezoids()[0].bbox().center()
    hole = db.Region(db.Polygon(list(pieces[0].each_point_hole(0)))) if closed else None
    nets = []
    for trans in ring_places:
        corner = ring_cell.bbox().transformed(trans).p1 * layout.dbu
        where = f"{ring_name} at ({corner.x:g}, {corner.y:g}) um"
        net = probe(trans * inside)
        if net is None:
            reasons.append(f"{where} has no substrate tap at its probe point (p+ in an n-well is no tap)")
            nets.append("none")
            continue
        nets.append(net.name or "unlabelled")
        if net.name != RING_NET:
            reasons.append(f"{where} is on net {net.name or 'without a label'}, not {RING_NET}")
    lines.append(f"ring {ring_name}: {len(ring_places)} placed, {counted(len(pieces), 'piece')} with "
                 f"{counted(holes, 'hole')}, net {', '.join(nets)}")

    # Cells inside the hole
    for name in around_names:
        cell = named_cell(layout, name)
        if cell.bbox().empty():
            raise CheckFailure(f"{name} is empty")
        around_places = placements(layout, top, cell)
        if not around_places:
            raise CheckFailure(f"{top.name} holds no {name}")
        if hole is None:
            lines.append(f"around {name}: {len(around_places)} placed, not judged without a closed ring")
            continue
        holes_in_top = [hole.transformed(trans) for trans in ring_places]
        outside = 0
        for trans in around_places:
            extent = db.Region(cell.bbox().transformed(trans))
            if not any((extent - hole_in_top).is_empty() for hole_in_top in holes_in_top):
                outside += 1
                corner = cell.bbox().transformed(trans).p1 * layout.dbu
                reasons.append(f"{name} at ({corner.x:g}, {corner.y:g}) um lies outside the ring's hole")
        lines.append(f"around {name}: {len(around_places) - outside} of {len(around_places)} inside the ring")
    return lines


# --------------------------------------------------------------------------------------------------
# Verdict
# --------------------------------------------------------------------------------------------------

def check(options):
    """Report lines and the reasons for failing. Raises CheckFailure when the inputs cannot be judged."""
    layout = read_gds(options.gds)
    top = layout.cell(options.top)
    if top is None:
        raise CheckFailure(f"{options.gds} has no cell {options.top}")
    counts = read_site_map(options.sizing)

    reasons = []
    sites = find_sites(layout, top, reasons)
    at = place_on_grid(layout, sites, reasons)
    read_groups(layout, top, sites, reasons)
    lines = judge_array(layout, sites, at, counts, reasons)
    if options.ring:
        lines += judge_ring(layout, top, options.ring, options.ring_around, reasons)
    return lines, reasons


def single_line(text):
    text = " ".join(str(text).split())
    if len(text) > REASON_MAX_CHARS:
        text = text[: REASON_MAX_CHARS - 3] + "..."
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Common-centroid check of the gm array cell, with an optional guard-ring check.",
        usage="%(prog)s --gds GDS --top CELL --sizing JSON [--ring CELL [--ring-around CELL ...]]",
        epilog="Example: python3 checks/centroid.py --gds build/gds/hr_gm_array.gds --top hr_gm_array "
               "--sizing build/size/sizing.json. The sites are the gm_unit and gm_dummy references in the "
               "top cell. A unit's group comes from the top-level nets on its inp and inn straps: "
               "A (bb1, bb5), B (bb0, bb4), C (bb7, bb3). The check fails when a group's centroid or "
               f"the centroid of all sites lies more than {LIMIT_NM} nm from the centre of the sites' "
               "bounding box, when a unit has no site on one of its four sides, or when the counts "
               "differ from the site map. With --ring, every placement of that cell must hold one "
               "closed loop of Activ inside pSD on net vss, and every placement of each --ring-around "
               "cell must lie inside the loop's hole. It prints each group's count and centroid offset, "
               "then 'centroid CELL = pass' or 'centroid CELL = FAIL (reason)'. It exits with 1 on a "
               "failure and with 2 on a usage error.")
    parser.add_argument("--gds", required=True, help="GDS file holding the array")
    parser.add_argument("--top", required=True, metavar="CELL", help="array cell, whose references are the sites")
    parser.add_argument("--sizing", required=True, metavar="JSON",
                        help="sizing.json with a gm_array object, or a site map file of its own")
    parser.add_argument("--ring", metavar="CELL", help="cell holding the p+ substrate-tap ring")
    parser.add_argument("--ring-around", metavar="CELL", action="append", default=[],
                        help="cell that must lie inside the ring (repeatable, needs --ring)")
    options = parser.parse_args(argv)
    if options.ring_around and not options.ring:
        parser.error("--ring-around needs --ring")

    try:
        lines, reasons = check(options)
    except CheckFailure as failure:
        lines, reasons = [], [str(failure)]
    except Exception as error:  # a check that breaks must fail, never pass
        lines, reasons = [], [f"checker error: {error!r}"]

    for line in lines:
        print(line)
    if not reasons:
        print(f"centroid {options.top} = pass")
        return 0
    if len(reasons) > 1:
        for reason in reasons:
            print(f"fail: {single_line(reason)}")
    shown = reasons[:REASONS_SHOWN]
    if len(reasons) > REASONS_SHOWN:
        shown.append(f"+{len(reasons) - REASONS_SHOWN} more")
    print(f"centroid {options.top} = FAIL ({single_line('; '.join(shown))})")
    return 1


if __name__ == "__main__":
    sys.exit(main())
