# ==================================================================================================
# centroid.py
# Common-centroid and guard-ring check of the gm array
# ==================================================================================================

import argparse
import json
import os
import sys
from collections import Counter
from fractions import Fraction

import klayout.db as db

from gds_file import CheckFailure, read_gds

UNIT_CELL   = "gm_unit"
LOAD_CELL   = "gm_load"
DUMMY_CELL  = "gm_dummy"
GATE_PORTS  = ("inp", "inn")
GROUPS      = ("A", "B", "C")
PAIR_GROUPS = {("bb1", "bb5"): "A", ("bb0", "bb4"): "B", ("bb7", "bb3"): "C"}
LOAD_PAIRS  = (("bb0", "bb4"), ("bb1", "bb5"), ("bb7", "bb3"), ("bb2", "bb6"))
RING_NET    = "vss"
LIMIT_NM    = 5
MAP_KEYS    = ("columns", "rows", "units_outer", "units_centre")
MAP_ROLES   = {"unit": "a unit", "load": "a load", "inner_dummy": "an inner dummy", "edge_dummy": "an edge dummy"}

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


class Site:
    """One reference to gm_unit, gm_load or gm_dummy in the array cell, with the site box it fills."""

    def __init__(self, cell_name, trans, box):
        self.cell_name = cell_name
        self.trans = trans
        self.box = box
        self.column = None
        self.row = None
        self.group = None
        self.pair = None

    @property
    def is_unit(self):
        return self.cell_name == UNIT_CELL

    @property
    def is_load(self):
        return self.cell_name == LOAD_CELL

    @property
    def point(self):
        """Centre of the site box, in database units."""
        return (Fraction(self.box.left + self.box.right, 2), Fraction(self.box.bottom + self.box.top, 2))

    @property
    def key(self):
        return (self.trans.disp.x, self.trans.disp.y, self.trans.is_mirror(), round(self.trans.angle))

    def name(self):
        kind = "unit" if self.is_unit else "load" if self.is_load else "dummy"
        return f"{kind} ({self.column}, {self.row})"


# --------------------------------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------------------------------

def read_site_map(path):
    """Columns, rows, unit counts and sites of the gm array, from sizing.json or a bare site map."""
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

    entries = site_map.get("sites")
    if not isinstance(entries, list) or not entries:
        raise CheckFailure(f"gm_array in {path} has no list of sites")
    places = {}
    for index, entry in enumerate(entries):
        place, role, pair = map_site(f"site {index} of gm_array in {path}", entry)
        if place in places:
            raise CheckFailure(f"gm_array in {path} gives site {place_text(place)} twice")
        places[place] = (role, pair)
    counts["sites"] = places
    return counts


def map_site(where, entry):
    """Place, role and load pair of one site of the map."""
    if not isinstance(entry, dict):
        raise CheckFailure(f"{where} is not an object")
    place = []
    for key in ("column", "row"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise CheckFailure(f"{where} has no whole {key} of 0 or more")
        place.append(value)
    role = entry.get("role")
    if role not in MAP_ROLES:
        raise CheckFailure(f"{where} has role {role!r}, not one of {', '.join(MAP_ROLES)}")
    if role != "load":
        return tuple(place), role, None
    pair = entry.get("phase_pair")
    if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(net, str) and net for net in pair):
        raise CheckFailure(f"{where} is a load without a phase_pair of two nets")
    return tuple(place), role, tuple(pair)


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


def place_text(place):
    return f"({place[0]}, {place[1]})"


def pair_text(pair):
    return "(" + ", ".join(net or "unlabelled" for net in pair) + ")"


# --------------------------------------------------------------------------------------------------
# Sites and grid
# --------------------------------------------------------------------------------------------------

def site_cell(layout, array, name):
    cell = layout.cell(name)
    if cell is None:
        return None
    if cell.bbox().empty():
        raise CheckFailure(f"{name} is empty")
    for parent in cell.each_parent_cell():
        if parent != array.cell_index():
            raise CheckFailure(f"{name} is placed in {layout.cell(parent).name}, not in {array.name}")
    return cell


def array_cell(layout, top, name):
    """The array cell, placed exactly once under the top. The array is judged in its own coordinates."""
    if name is None:
        return top
    array = named_cell(layout, name)
    count = len(placements(layout, top, array))
    if count == 0:
        raise CheckFailure(f"{top.name} holds no {name}")
    if count > 1:
        raise CheckFailure(f"{name} is placed {count} times under {top.name}, not once")
    return array


def find_sites(layout, array, reasons):
    # Site cells
    site_cells = {}
    for name in (UNIT_CELL, DUMMY_CELL):
        cell = site_cell(layout, array, name)
        if cell is not None:
            site_cells[cell.cell_index()] = cell
    sizes = {(cell.bbox().width(), cell.bbox().height()) for cell in site_cells.values()}
    if len(sizes) > 1:
        shown = ", ".join(f"{cell.name} {cell.dbbox().width():g} x {cell.dbbox().height():g} um"
                          for cell in site_cells.values())
        raise CheckFailure(f"the site cells differ in size: {shown}")

    # A load may be shorter than a site and is drawn from the site's origin. Every reference is taken as the
    # box of a whole site, so that the grid and centroids see sites, not the load's own extent.
    site_box = next(iter(site_cells.values())).bbox() if site_cells else None
    load = site_cell(layout, array, LOAD_CELL)
    if load is not None and site_box is not None:
        if not load.bbox().inside(site_box):
            raise CheckFailure(f"{LOAD_CELL} spans {load.dbbox()} um, outside the site box "
                               f"{site_box.to_dtype(layout.dbu)} um")
        site_cells[load.cell_index()] = load

    # References in the array
    sites = []
    for instance in array.each_inst():
        cell = site_cells.get(instance.cell_index)
        if cell is None:
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            site = Site(cell.name, trans, site_box.transformed(trans))
            if trans.angle != 0 or trans.is_mirror() or trans.mag != 1:
                corner = site.box.p1 * layout.dbu
                reasons.append(f"{cell.name} at ({corner.x:g}, {corner.y:g}) um "
                               "is rotated, mirrored or scaled")
            sites.append(site)
    if not any(not site.is_load for site in sites):
        raise CheckFailure(f"{array.name} holds no site ({UNIT_CELL} or {DUMMY_CELL} reference)")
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

    # The grid comes from the units and dummies alone and the loads are placed on it, so that a load
    # far off the array cannot move the grid's origin and renumber every site.
    frame = [site for site in sites if not site.is_load]
    x_start, x_pitch, columns = axis_indices([site.box.left for site in frame], width)
    y_start, y_pitch, rows = axis_indices([site.box.bottom for site in frame], height)
    nm = nm_per_unit(layout)

    at = {}
    for site in sites:
        if site.is_load:
            site.column = round(Fraction(site.box.left - x_start, x_pitch))
            site.row = round(Fraction(site.box.bottom - y_start, y_pitch))
        else:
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
# Groups and load pairs from the gate nets
# --------------------------------------------------------------------------------------------------

def gate_pins(netlist, cell_name):
    """Pin of each gate port of a site cell. A label inside the cell names the cell's own net, so
    the net that the site joins is read on the other side of the pin, in the array."""
    circuit = netlist.circuit_by_name(cell_name)
    pins = {}
    for port in GATE_PORTS:
        nets = [net for net in circuit.each_net() if net.name == port] if circuit else []
        if len(nets) != 1:
            raise CheckFailure(f"{cell_name} has {len(nets)} nets labelled {port} on its metals, not one")
        pin_refs = list(nets[0].each_pin())
        pins[port] = pin_refs[0].pin_id() if pin_refs else None
    return pins


def read_groups(layout, array, sites, reasons):
    """Each unit's group and each load's pair, from the array-level nets that their inp and inn straps reach."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, array, []))
    l2n.include_floating_subcircuits = True
    metals = [l2n.make_polygon_layer(layer_index(layout, metal), f"metal{index}")
              for index, (metal, _) in enumerate(METALS)]
    texts = [l2n.make_text_layer(layer_index(layout, text), f"text{index}")
             for index, (_, text) in enumerate(METALS)]
    vias = [l2n.make_polygon_layer(layer_index(layout, via), f"via{index}") for index, via in enumerate(VIAS)]
    connect_stack(l2n, metals, texts, vias)
    l2n.extract_netlist()
    netlist = l2n.netlist()

    # Gate pins of each cell in use
    gated = [site for site in sites if site.is_unit or site.is_load]
    pins = {name: gate_pins(netlist, name) for name in sorted({site.cell_name for site in gated})}

    # Unit and load references in the array circuit
    array_circuit = netlist.circuit_by_name(array.name)
    placed = {}
    for subcircuit in array_circuit.each_subcircuit() if array_circuit else []:
        name = subcircuit.circuit_ref().name
        if name in pins:
            trans = subcircuit.trans
            key = (round(trans.disp.x / layout.dbu), round(trans.disp.y / layout.dbu),
                   trans.is_mirror(), round(trans.angle))
            placed.setdefault((name, key), subcircuit)

    for site in gated:
        subcircuit = placed.get((site.cell_name, site.key))
        if subcircuit is None:
            reasons.append(f"{site.name()} is missing from the extracted netlist")
            continue
        names = []
        for port in GATE_PORTS:
            pin = pins[site.cell_name][port]
            net = subcircuit.net_for_pin(pin) if pin is not None else None
            names.append(net.name if net is not None and net.name else "")
        if site.is_load:
            site.pair = tuple(names)
            continue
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

    # Array centre from the bounding box of the units and dummies, so that a misplaced load moves the
    # centroid of all sites but no group's
    bounds = db.Box()
    for site in sites:
        if not site.is_load:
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
# Loads against the site map
# --------------------------------------------------------------------------------------------------

def judge_loads(sites, counts, reasons):
    """Report lines of the loads on each pair."""
    lines = []
    places = counts["sites"]
    loads = sorted((site for site in sites if site.is_load), key=lambda site: (site.row, site.column))

    # Each drawn load on a load site of its own pair
    for site in (site for site in loads if site.pair is not None):
        name = f"{site.name()} on {pair_text(site.pair)}"
        inside = 0 <= site.column < counts["columns"] and 0 <= site.row < counts["rows"]
        role, pair = places.get((site.column, site.row), (None, None))
        if role is None and not inside:
            reasons.append(f"{name} lies outside the {counts['columns']} x {counts['rows']} grid of the site map")
        elif role is None:
            reasons.append(f"{name} lies on no site of the site map")
        elif role != "load":
            reasons.append(f"{name} sits on {MAP_ROLES[role]} site of the site map")
        elif pair != site.pair:
            reasons.append(f"{name} sits on a load site of {pair_text(pair)}")

    # A load on every load site of the map
    held = {}
    for site in sites:
        held.setdefault((site.column, site.row), []).append(site)
    for place, (role, pair) in sorted(places.items(), key=lambda item: (item[0][1], item[0][0])):
        here = held.get(place, [])
        if role == "load" and not any(site.is_load for site in here):
            what = here[0].cell_name if here else "no site"
            reasons.append(f"load site {place_text(place)} of the site map, on {pair_text(pair)}, holds {what}")

    # Loads on each pair
    drawn = Counter(site.pair for site in loads if site.pair is not None)
    planned = Counter(pair for role, pair in places.values() if role == "load")
    pairs = list(LOAD_PAIRS) + sorted((set(drawn) | set(planned)) - set(LOAD_PAIRS))
    for pair in pairs:
        lines.append(f"loads on {pair_text(pair)}: {drawn[pair]}, the site map {planned[pair]}")
        if drawn[pair] != planned[pair]:
            reasons.append(f"pair {pair_text(pair)} has {counted(drawn[pair], 'load')}, "
                           f"the site map {planned[pair]}")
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

    # The sites, groups and loads are judged in the array cell's own coordinates, the ring in the top's.
    array = array_cell(layout, top, options.array)
    reasons = []
    sites = find_sites(layout, array, reasons)
    at = place_on_grid(layout, sites, reasons)
    read_groups(layout, array, sites, reasons)

    # Loads are judged first, so that the verdict names a misplaced load ahead of the centroid it moves.
    load_lines = judge_loads(sites, counts, reasons)
    lines = judge_array(layout, sites, at, counts, reasons) + load_lines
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
        usage="%(prog)s --gds GDS --top CELL [--array CELL] --sizing JSON "
              "[--ring CELL [--ring-around CELL ...]]",
        epilog="Example: python3 checks/centroid.py --gds build/gds/hr_gm_array.gds --top hr_gm_array "
               "--sizing build/size/sizing.json, or for the array inside the channel: --gds build/gds/rx_i.gds "
               "--top rx_i --array hr_gm_array --sizing build/size/sizing.json --ring guard_ring "
               "--ring-around mixer_path. The sites are the gm_unit, gm_load and gm_dummy references in the "
               "array cell: the --array cell, which must be placed exactly once anywhere under the top, or the "
               "top itself without --array. The array is judged in its own coordinates, so that where it sits "
               "in the top moves nothing. A unit's group comes from the array cell's nets on its inp and inn "
               "straps: A (bb1, bb5), B (bb0, bb4), C (bb7, bb3). A load's pair is read the same way, and a "
               "load counts in no group. The check fails when a group's centroid or "
               f"the centroid of all sites lies more than {LIMIT_NM} nm from the centre of the units' and "
               "dummies' bounding box, when a unit has no site on one of its four sides, when a load is not on a "
               "load site of its own pair in the site map or a load site holds no load, or when the counts "
               "differ from the site map. With --ring, every placement of that cell under the top must hold "
               "one closed loop of Activ inside pSD on net vss, and every placement of each --ring-around "
               "cell under the top must lie inside the loop's hole. It prints each group's count and centroid "
               "offset and the loads on each pair, then 'centroid TOP = pass' or 'centroid TOP = FAIL (reason)', "
               "naming the --top cell. It exits with 1 on a failure and with 2 on a usage error.")
    parser.add_argument("--gds", required=True, help="GDS file holding the top cell")
    parser.add_argument("--top", required=True, metavar="CELL",
                        help="top cell, holding the ring; the array cell too without --array")
    parser.add_argument("--array", metavar="CELL",
                        help="array cell, whose references are the sites, placed once anywhere under the top")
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
