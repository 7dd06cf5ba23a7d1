# Leaf generator for the mako-tiles array compiler, IHP SG13G2.
#
# Run:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r leaf/leaves.py -rd sizing=build/size/sizing.json -rd out=build/leaf
#
# Reads the sizing JSON and writes, for each entry of "leaves", OUT/NAME.gds
# (one flat top cell NAME) and OUT/NAME.ports.json. Each leaf is one SG13_dev
# PCell device (nmos, pmos, ptap1 or ntap1) plus the local wiring the leaf adds.
# The whole input is checked and every leaf is built in memory before the
# first file is written, so a bad input writes nothing.
#
# Leaf form (all lengths in um, 5 nm grid, origin at the lower-left corner):
#   box [0, W] x [0, H]; W = max(width_um, device need) rounded up to
#   track_pitch_um.
#   MOS leaf, from the bottom: GatPoly bar joining all gates, its contacts,
#   a Metal1 bar and Via1s up to the Metal2 bar "g"; then the device, fingers
#   vertical, with Metal2 bars "s" (at 1/4 of the finger width) and "d" (at
#   3/4) over the active area, each with a Via1 on every source or drain
#   Metal1 strip. S/D regions alternate S D S ... from the left; the ports
#   JSON lists them under device "regions". H = 0.61 + w_finger_um + 0.31.
#   Activ stays 0.31 from every box edge (NW.c, NW.d).
#   Tap leaf: one ptap1 or ntap1 strip 1 um tall along x, Via1s up to the
#   Metal2 bar "b" over its middle. A ptap leaf is 1.8 tall (NW.b1); an ntap
#   leaf is 3.0 tall, so that its nBuLay keeps NBL.b, NBL.e and NBL.f to any
#   neighbour.
#   pmos and ntap leaves cover the whole box with NWell; pmos and ptap leaves
#   cover the whole box with pSD; ntap leaves run nBuLay across the full
#   width. Abutting leaves then merge these layers instead of leaving a notch
#   or a narrow gap.
#   Texts and pin shapes of the PCells are removed: the tiler labels the top
#   cell. Every layer is merged, so no two shapes overlap.
#   Nothing on Metal3 or Via2: the tiler draws the vertical Metal3 straps and
#   the Via2s onto the Metal2 bars.
#   A leaf holds no tie of its own: LU.a / LU.b (20 um to a tie) hold only
#   once the tiler abuts tap leaves.

import json
import math
import os
import re
import sys

import pya

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU_UM = 0.001
GRID_NM = 5

# Layers (GDS layer, datatype).
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
SUBSTRATE = (40, 0)
PIN_DATATYPE = 2

# Rule values in nm, named as in the kit's "SG13G2 Layout Rules".
CONT_SIZE = 160             # Cnt.a
CONT_SPACE = 180            # Cnt.b
ACTIV_ENCL_CONT = 70        # Cnt.c
CONT_SPACE_GATE = 110       # Cnt.f
POLY_ENCL_CONT = 70         # Cnt.d
M1_ENDCAP_CONT = 50         # M1.c1
M1_SPACE = 180              # M1.b
VIA1_SIZE = 190             # V1.a
VIA1_SPACE = 220            # V1.b
M1_ENCL_VIA1 = 10           # V1.c
M1_ENDCAP_VIA1 = 50         # V1.c1
NWELL_ENCL_PACTIV = 310     # NW.c
NWELL_SPACE_NACTIV = 310    # NW.d
PWELL_WIDTH_NWELLS = 1800   # NW.b1

# Leaf form constants in nm.
BAR_HEIGHT = 300            # Metal2 port bars
BAR_INSET = 150             # port bars span x from 150 nm to W - 150 nm
# Every MOS Activ keeps NW.c / NW.d from the box edge, so an NWell of the
# neighbour that reaches its own box edge is far enough.
MOS_ACTIV_EDGE = max(NWELL_ENCL_PACTIV, NWELL_SPACE_NACTIV)
TAP_ACROSS = 1000           # ntap1 1 um wide for NBL.a; ptap1 alike
TAP_ACTIV_EDGE_X = 310      # tap Activ to the left and right box edges
# A ptap leaf is at least NW.b1 tall: it may part the NWells of two leaves.
PTAP_ACTIV_EDGE_Y = (PWELL_WIDTH_NWELLS - TAP_ACROSS) // 2
# ntap1 draws nBuLay 240 nm around its Activ. 1000 nm from Activ to the y edges
# keeps that nBuLay 760 nm inside the box: NBL.b (1.5 um) to the nBuLay of an
# ntap leaf above or below, NBL.e (1.0 um) to nmos Activ 310 nm inside its box,
# NBL.f (0.5 um) to ptap Activ.
NTAP_ACTIV_EDGE_Y = 1000
TAP_MIN_LENGTH = 1000
GATE_BAR_BOTTOM = 150       # GatPoly bar and "g" bar bottom edge
VIA1_PITCH = 480            # loose Via1 rows, more than V1.a + V1.b
CONT_PITCH = CONT_SIZE + CONT_SPACE

MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TAP_CELLS = {"ptap": "ptap1", "ntap": "ntap1"}
MIN_W_FINGER_NM = 2000      # s and d bars must both fit over the active area
MIN_L_NM = 130
NAME_PATTERN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class SizingError(Exception):
    pass


# ---------------------------------------------------------------- input checks

def require(table, key, where):
    if not isinstance(table, dict):
        raise SizingError("%s: expected a JSON object" % where)
    if key not in table:
        raise SizingError("%s: missing key '%s'" % (where, key))
    return table[key]


def number(table, key, where):
    value = require(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError("%s: '%s' must be a number, got %r" % (where, key, value))
    if not math.isfinite(value):
        raise SizingError("%s: '%s' must be finite" % (where, key))
    return float(value)


def to_nm(value_um, step_nm, what):
    """Converts um to nm, requiring a multiple of step_nm."""
    nm = value_um * 1000.0
    rounded = int(round(nm / step_nm)) * step_nm
    if abs(nm - rounded) > 1e-6:
        raise SizingError("%s = %r um is not a multiple of %d nm" % (what, value_um, step_nm))
    return rounded


def um(nm):
    return round(nm / 1000.0, 3)


def round_up(value_nm, step_nm):
    return -(-value_nm // step_nm) * step_nm


def read_sizing(path):
    if not path:
        raise SizingError("no sizing file given (use -rd sizing=FILE)")
    try:
        with open(path, "r", encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise SizingError("cannot read sizing file '%s': %s" % (path, error.strerror or error))
    try:
        data = json.loads(text)
    except ValueError as error:
        raise SizingError("sizing file '%s' is not valid JSON: %s" % (path, error))
    if not isinstance(data, dict):
        raise SizingError("sizing file '%s': top level must be a JSON object" % path)
    return data


def parse_leaf(name, entry, pitch_nm):
    where = "leaf '%s'" % name
    if not NAME_PATTERN.match(name):
        raise SizingError("%s: name must match %s (it names a cell and files)"
                          % (where, NAME_PATTERN.pattern))
    kind = require(entry, "kind", where)
    if kind not in MOS_MODELS and kind not in TAP_CELLS:
        raise SizingError("%s: unknown leaf kind %r (known: nmos, pmos, ptap, ntap)" % (where, kind))
    width_um = number(entry, "width_um", where)
    if width_um <= 0:
        raise SizingError("%s: width_um must be positive" % where)
    spec = {"name": name, "kind": kind, "pitch": pitch_nm,
            "min_width": round_up(int(math.ceil(width_um * 1000.0 - 1e-6)), GRID_NM)}
    if kind in MOS_MODELS:
        model = require(entry, "model", where)
        if model != MOS_MODELS[kind]:
            raise SizingError("%s: model %r does not fit kind '%s' (expected '%s')"
                              % (where, model, kind, MOS_MODELS[kind]))
        w_finger = to_nm(number(entry, "w_finger_um", where), 10, where + " w_finger_um")
        length = to_nm(number(entry, "l_um", where), GRID_NM, where + " l_um")
        ng = require(entry, "ng", where)
        if isinstance(ng, float) and ng.is_integer():
            ng = int(ng)
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise SizingError("%s: ng must be an integer >= 1, got %r" % (where, ng))
        if w_finger < MIN_W_FINGER_NM:
            raise SizingError("%s: w_finger_um must be >= %.1f um (s and d bars lie over the "
                              "active area)" % (where, MIN_W_FINGER_NM / 1000.0))
        if length < MIN_L_NM:
            raise SizingError("%s: l_um must be >= %.2f um" % (where, MIN_L_NM / 1000.0))
        spec.update(model=model, ws=w_finger, l=length, ng=ng)
    return spec


def parse_sizing(data):
    kit = require(data, "kit", "sizing")
    if kit != KIT:
        raise SizingError("sizing: kit %r is not '%s'" % (kit, KIT))
    pitch_um = number(data, "track_pitch_um", "sizing")
    if pitch_um <= 0:
        raise SizingError("sizing: track_pitch_um must be positive")
    pitch_nm = to_nm(pitch_um, GRID_NM, "sizing track_pitch_um")
    leaves = require(data, "leaves", "sizing")
    if not isinstance(leaves, dict) or not leaves:
        raise SizingError("sizing: 'leaves' must be a non-empty JSON object")
    return [parse_leaf(name, entry, pitch_nm) for name, entry in leaves.items()]


# ---------------------------------------------------------------- drawing

def um_string(nm):
    return "%.3fu" % (nm / 1000.0)


def new_layout():
    layout = pya.Layout()
    layout.dbu = DBU_UM
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout, spec):
    return layout.layer(spec[0], spec[1])


def place_pcell(layout, cell, pcell_name, params, trans):
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise SizingError("KLayout library %s not found: set KLAYOUT_PATH to "
                          "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" % LIBRARY)
    device = layout.create_cell(pcell_name, LIBRARY, params)
    if device is None:
        raise SizingError("PCell %s.%s not available" % (LIBRARY, pcell_name))
    cell.insert(pya.CellInstArray(device.cell_index(), trans))
    # Flat leaf: no child cell whose name could clash with another leaf's
    # when the tiler reads several leaves into one layout.
    cell.flatten(True)


def strip_annotations(layout, cell, drop_layers):
    """Removes texts, pin shapes and drop_layers: the tiler labels the top cell."""
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == PIN_DATATYPE or (info.layer, info.datatype) in drop_layers:
            cell.shapes(index).clear()
            continue
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)


def merge_layers(layout, cell):
    """Merges every layer so that no two shapes overlap."""
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        if shapes.is_empty():
            continue
        region = pya.Region(shapes).merged()
        shapes.clear()
        for polygon in region.each():
            if polygon.is_box():
                shapes.insert(polygon.bbox())
            else:
                shapes.insert(polygon)


def boxes_of(layout, cell, spec):
    region = pya.Region(cell.shapes(layer(layout, spec))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda b: (b.left, b.bottom))


def row_positions(start, end, size, pitch):
    """Left edges of equal squares spread over [start, end], as many as fit at pitch."""
    count = (end - start - size) // pitch + 1
    if count < 1:
        return []
    used = (count - 1) * pitch + size
    first = start + ((end - start - used) // 2) // GRID_NM * GRID_NM
    return [first + i * pitch for i in range(count)]


def leaf_width(spec, need_nm):
    return round_up(max(spec["min_width"], need_nm), spec["pitch"])


def build_mos(spec):
    ws, length, ng = spec["ws"], spec["l"], spec["ng"]
    # The PCell's x pitch: S/D contact column, Cnt.f, gate, Cnt.f.
    finger_pitch = CONT_SIZE + 2 * CONT_SPACE_GATE + length
    activ_width = 2 * ACTIV_ENCL_CONT + CONT_SIZE + ng * finger_pitch
    width = leaf_width(spec, activ_width + 2 * MOS_ACTIV_EDGE)

    # Vertical stack: GatPoly bar, Cont row, Metal1 bar; the S/D Metal1 strips
    # start at the Activ bottom edge, one M1.b above the Metal1 gate bar.
    gate_bar = pya.Box(0, GATE_BAR_BOTTOM, 0, GATE_BAR_BOTTOM + BAR_HEIGHT)
    cont_bottom = gate_bar.bottom + (BAR_HEIGHT - CONT_SIZE) // 2
    m1_gate_bottom = cont_bottom - M1_ENDCAP_CONT
    m1_gate_top = cont_bottom + CONT_SIZE + M1_ENDCAP_CONT
    activ_bottom = max(m1_gate_top + M1_SPACE, MOS_ACTIV_EDGE)
    height = activ_bottom + ws + MOS_ACTIV_EDGE
    activ_left = ((width - activ_width) // 2) // GRID_NM * GRID_NM

    layout = new_layout()
    cell = layout.create_cell(spec["name"])
    params = {"model": spec["model"], "w": um_string(ws * ng), "ws": um_string(ws),
              "l": um_string(length), "ng": str(ng), "m": "1"}
    place_pcell(layout, cell, spec["kind"], params, pya.Trans(activ_left, activ_bottom))
    strip_annotations(layout, cell, {SUBSTRATE})
    merge_layers(layout, cell)

    # Check the PCell drew what this leaf wires up.
    activ = boxes_of(layout, cell, ACTIV)
    expected = pya.Box(activ_left, activ_bottom, activ_left + activ_width, activ_bottom + ws)
    if len(activ) != 1 or activ[0] != expected:
        raise SizingError("leaf '%s': PCell Activ %s, expected %s"
                          % (spec["name"], [str(b) for b in activ], expected))
    strips = boxes_of(layout, cell, METAL1)
    fingers = boxes_of(layout, cell, GATPOLY)
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise SizingError("leaf '%s': PCell drew %d Metal1 strips and %d gates, expected %d and %d"
                          % (spec["name"], len(strips), len(fingers), ng + 1, ng))
    if pya.Region(cell.shapes(layer(layout, CONT))).is_empty():
        raise SizingError("leaf '%s': PCell drew no contacts" % spec["name"])

    poly = layer(layout, GATPOLY)
    cont = layer(layout, CONT)
    metal1 = layer(layout, METAL1)
    metal2 = layer(layout, METAL2)
    via1 = layer(layout, VIA1)

    # Gate: GatPoly bar under the whole Activ width, overlapping the finger ends.
    poly_bar = pya.Box(activ_left, gate_bar.bottom, activ_left + activ_width, gate_bar.top)
    if fingers[0].bottom > poly_bar.top:
        raise SizingError("leaf '%s': gate fingers do not reach the GatPoly bar" % spec["name"])
    cell.shapes(poly).insert(poly_bar)
    conts = row_positions(poly_bar.left + POLY_ENCL_CONT, poly_bar.right - POLY_ENCL_CONT,
                          CONT_SIZE, CONT_PITCH)
    for x in conts:
        cell.shapes(cont).insert(pya.Box(x, cont_bottom, x + CONT_SIZE, cont_bottom + CONT_SIZE))
    m1_gate = pya.Box(conts[0] - M1_ENDCAP_CONT, m1_gate_bottom,
                      conts[-1] + CONT_SIZE + M1_ENDCAP_CONT, m1_gate_top)
    cell.shapes(metal1).insert(m1_gate)
    via_bottom = m1_gate.center().y - VIA1_SIZE // 2
    via_bottom -= via_bottom % GRID_NM
    for x in row_positions(m1_gate.left + M1_ENDCAP_VIA1, m1_gate.right - M1_ENDCAP_VIA1,
                           VIA1_SIZE, VIA1_PITCH):
        cell.shapes(via1).insert(pya.Box(x, via_bottom, x + VIA1_SIZE, via_bottom + VIA1_SIZE))

    # Source and drain bars over the Activ, at 1/4 and 3/4 of the finger width.
    def bar_at(center):
        bottom = (center - BAR_HEIGHT // 2) // GRID_NM * GRID_NM
        return pya.Box(BAR_INSET, bottom, width - BAR_INSET, bottom + BAR_HEIGHT)

    bars = {
        "g": pya.Box(BAR_INSET, gate_bar.bottom, width - BAR_INSET, gate_bar.top),
        "s": bar_at(activ_bottom + ws // 4),
        "d": bar_at(activ_bottom + (3 * ws) // 4),
    }
    # Regions alternate from the left: S D S D ...; with ng even both ends are S.
    roles = ["s" if i % 2 == 0 else "d" for i in range(ng + 1)]
    for strip, role in zip(strips, roles):
        center_x = strip.center().x
        center_y = bars[role].center().y
        via = pya.Box(center_x - VIA1_SIZE // 2, center_y - VIA1_SIZE // 2,
                      center_x + VIA1_SIZE // 2, center_y + VIA1_SIZE // 2)
        cell.shapes(via1).insert(via)
        # Local Metal1 pad: V1.c on the strip sides, V1.c1 along the strip.
        cell.shapes(metal1).insert(via.enlarged(M1_ENCL_VIA1, M1_ENDCAP_VIA1))
    for bar in bars.values():
        cell.shapes(metal2).insert(bar)

    box = pya.Box(0, 0, width, height)
    if spec["kind"] == "pmos":
        cell.shapes(layer(layout, NWELL)).insert(box)
        cell.shapes(layer(layout, PSD)).insert(box)
    merge_layers(layout, cell)

    device = {"model": spec["model"], "w_um": um(ws * ng), "l_um": um(length), "ng": ng,
              "regions": roles}
    return layout, cell, box, device, [("g", bars["g"]), ("s", bars["s"]), ("d", bars["d"])]


def build_tap(spec):
    width = leaf_width(spec, TAP_MIN_LENGTH + 2 * TAP_ACTIV_EDGE_X)
    edge_y = NTAP_ACTIV_EDGE_Y if spec["kind"] == "ntap" else PTAP_ACTIV_EDGE_Y
    height = TAP_ACROSS + 2 * edge_y
    strip_length = width - 2 * TAP_ACTIV_EDGE_X

    layout = new_layout()
    cell = layout.create_cell(spec["name"])
    params = {"w": um_string(TAP_ACROSS), "l": um_string(strip_length)}
    # The PCell draws its strip along y; R90 turns it along x (to x < 0), then
    # the shift puts its lower-left Activ corner at (TAP_ACTIV_EDGE_X, edge_y).
    trans = pya.Trans(pya.Trans.R90, TAP_ACTIV_EDGE_X + strip_length, edge_y)
    place_pcell(layout, cell, TAP_CELLS[spec["kind"]], params, trans)
    strip_annotations(layout, cell, set())
    merge_layers(layout, cell)

    activ = boxes_of(layout, cell, ACTIV)
    expected = pya.Box(TAP_ACTIV_EDGE_X, edge_y, TAP_ACTIV_EDGE_X + strip_length,
                       edge_y + TAP_ACROSS)
    if len(activ) != 1 or activ[0] != expected:
        raise SizingError("leaf '%s': PCell Activ %s, expected %s"
                          % (spec["name"], [str(b) for b in activ], expected))
    metal = boxes_of(layout, cell, METAL1)
    if len(metal) != 1:
        raise SizingError("leaf '%s': PCell drew %d Metal1 shapes, expected 1" % (spec["name"], len(metal)))
    metal = metal[0]

    center_y = activ[0].center().y
    bar_bottom = (center_y - BAR_HEIGHT // 2) // GRID_NM * GRID_NM
    bar = pya.Box(BAR_INSET, bar_bottom, width - BAR_INSET, bar_bottom + BAR_HEIGHT)
    via_bottom = (center_y - VIA1_SIZE // 2) // GRID_NM * GRID_NM
    via1 = layer(layout, VIA1)
    for x in row_positions(metal.left + M1_ENDCAP_VIA1, metal.right - M1_ENDCAP_VIA1,
                           VIA1_SIZE, VIA1_PITCH):
        cell.shapes(via1).insert(pya.Box(x, via_bottom, x + VIA1_SIZE, via_bottom + VIA1_SIZE))
    cell.shapes(layer(layout, METAL2)).insert(bar)

    box = pya.Box(0, 0, width, height)
    if spec["kind"] == "ntap":
        cell.shapes(layer(layout, NWELL)).insert(box)
        # nBuLay across the full width: side by side ntap leaves merge it
        # instead of leaving a gap under NBL.b.
        buried = layer(layout, NBULAY)
        drawn = pya.Region(cell.shapes(buried)).bbox()
        if drawn.empty():
            raise SizingError("leaf '%s': ntap1 drew no nBuLay" % spec["name"])
        cell.shapes(buried).insert(pya.Box(0, drawn.bottom, width, drawn.top))
    else:
        cell.shapes(layer(layout, PSD)).insert(box)
    merge_layers(layout, cell)
    return layout, cell, box, None, [("b", bar)]


def build_leaf(spec):
    if spec["kind"] in MOS_MODELS:
        layout, cell, box, device, bars = build_mos(spec)
    else:
        layout, cell, box, device, bars = build_tap(spec)
    if not box.contains(cell.bbox().p1) or not box.contains(cell.bbox().p2):
        raise SizingError("leaf '%s': drawing %s leaves the leaf box %s"
                          % (spec["name"], cell.bbox(), box))
    ports = {
        "leaf": spec["name"],
        "kind": spec["kind"],
        "box": [um(box.left), um(box.bottom), um(box.right), um(box.top)],
        "device": device,
        "ports": [{"name": name, "layer": "Metal2", "gds": list(METAL2),
                   "box": [um(b.left), um(b.bottom), um(b.right), um(b.top)]}
                  for name, b in bars],
    }
    return layout, cell, ports


def ports_text(ports):
    """The ports JSON, one port a line."""
    head = ", ".join("%s: %s" % (json.dumps(key), json.dumps(ports[key]))
                     for key in ("leaf", "kind", "box"))
    lines = ["{" + head + ",", ' "device": %s,' % json.dumps(ports["device"])]
    port_lines = [json.dumps(port) for port in ports["ports"]]
    lines.append(' "ports": [' + ",\n  ".join(port_lines) + "]}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- main

def main():
    sizing_path = globals().get("sizing")
    out_dir = globals().get("out")
    try:
        if not out_dir:
            raise SizingError("no output folder given (use -rd out=DIR)")
        specs = parse_sizing(read_sizing(sizing_path))
        built = [(spec, build_leaf(spec)) for spec in specs]
    except SizingError as error:
        sys.stderr.write("leaves.py: error: %s\n" % error)
        sys.stderr.write("leaves.py: nothing written\n")
        sys.exit(2)

    os.makedirs(out_dir, exist_ok=True)
    for spec, (layout, cell, ports) in built:
        name = spec["name"]
        layout.write(os.path.join(out_dir, name + ".gds"))
        with open(os.path.join(out_dir, name + ".ports.json"), "w", encoding="utf-8") as handle:
            handle.write(ports_text(ports))
        box = ports["box"]
        print("leaves.py: %s %s %.3f x %.3f um" % (name, spec["kind"], box[2], box[3]))


main()
