# ==================================================================================================
# leaves.py
# Leaf tiles drawn from SG13_dev PCells
# ==================================================================================================

import json
import math
import os
import re
import sys

import pya

KIT        = "ihp-sg13g2"
LIBRARY    = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU_UM     = 0.001
GRID_NM    = 5

# --------------------------------------------------------------------------------------------------
# Layers and rules
# --------------------------------------------------------------------------------------------------

# GDS layer and datatype
ACTIV        = (1, 0)
GATPOLY      = (5, 0)
CONT         = (6, 0)
METAL1       = (8, 0)
METAL2       = (10, 0)
PSD          = (14, 0)
VIA1         = (19, 0)
VIA2         = (29, 0)
METAL3       = (30, 0)
NWELL        = (31, 0)
NBULAY       = (32, 0)
MIM          = (36, 0)
SUBSTRATE    = (40, 0)
VIA3         = (49, 0)
METAL4       = (50, 0)
VIA4         = (66, 0)
METAL5       = (67, 0)
TOPVIA1      = (125, 0)
TOPMETAL1    = (126, 0)
POLYRES      = (128, 0)
PIN_DATATYPE = 2

# Layer names of the ports file
LAYER_NAMES = {METAL2: "Metal2", METAL4: "Metal4"}

# Rule values in nm, named as in the kit's layout rules
CONT_SIZE          = 160    # Cnt.a
CONT_SPACE         = 180    # Cnt.b
ACTIV_ENCL_CONT    = 70     # Cnt.c
CONT_SPACE_GATE    = 110    # Cnt.f
POLY_ENCL_CONT     = 70     # Cnt.d
M1_ENDCAP_CONT     = 50     # M1.c1
M1_SPACE           = 180    # M1.b
VIA1_SIZE          = 190    # V1.a
VIA1_SPACE         = 220    # V1.b
M1_ENCL_VIA1       = 10     # V1.c
M1_ENDCAP_VIA1     = 50     # V1.c1
NWELL_ENCL_PACTIV  = 310    # NW.c
NWELL_SPACE_NACTIV = 310    # NW.d
PWELL_WIDTH_NWELLS = 1800   # NW.b1
VIA4_SIZE          = 190    # V4.a
M4_ENDCAP_VIA4     = 50     # V4.c1
M5_ENDCAP_VIA4     = 50     # M5.c1
TOPVIA1_SIZE       = 420    # TV1.a
TOPVIA1_SPACE      = 420    # TV1.b
M5_ENCL_TOPVIA1    = 100    # TV1.c
TM1_ENCL_TOPVIA1   = 420    # TV1.d
TM1_SPACE          = 1640   # TM1.b
M5_WIDE_SPACE      = 600    # M5.f
M5_ENCL_MIM        = 600    # MIM.c
MIM_ENCL_VMIM      = 360    # MIM.d
MIM_MAX_AREA_UM2   = 5625.0 # MIM.g
EXTB_SPACE_PSD     = 310    # EXTB.c
RPPD_MIN_W         = 500    # Rppd.a
RPPD_MIN_L         = 500    # Rppd.e

# Leaf form in nm
BAR_HEIGHT        = 300                                              # Metal2 and Metal4 port bars
BAR_INSET         = 150                                              # bar ends to the box sides
MOS_ACTIV_EDGE    = max(NWELL_ENCL_PACTIV, NWELL_SPACE_NACTIV)       # NW.c, NW.d
TAP_ACROSS        = 1000                                             # NBL.a
TAP_ACTIV_EDGE_X  = 310
PTAP_ACTIV_EDGE_Y = (PWELL_WIDTH_NWELLS - TAP_ACROSS) // 2           # NW.b1
# ntap1 draws nBuLay 240 nm beyond its Activ, so this edge keeps the nBuLay 760 nm inside the box.
NTAP_ACTIV_EDGE_Y = 1000                                             # NBL.b, NBL.e, NBL.f
TAP_MIN_LENGTH    = 1000
GATE_BAR_BOTTOM   = 150
VIA1_PITCH        = 480                                              # above V1.a + V1.b
CONT_PITCH        = CONT_SIZE + CONT_SPACE
VIA4_PITCH        = VIA1_PITCH                                       # above V4.a + V4.b
TOPVIA1_PITCH     = TOPVIA1_SIZE + TOPVIA1_SPACE
# A cmim leaf keeps its Metal5 and MIM half the wide-line space from the box, and so does its TopMetal1
# with half of TM1.b, so that cmim leaves abut in any order.
CMIM_METAL5_EDGE  = M5_WIDE_SPACE // 2                               # M5.f
CMIM_MIM_EDGE     = M5_ENCL_MIM + CMIM_METAL5_EDGE                   # MIM.c, M5.f
CMIM_TM1_EDGE     = TM1_SPACE // 2                                   # TM1.b
# The pSD and EXTBlock of the rppd PCell reach 0.61 um beyond its body ends and its SalBlock 0.2 um
# beyond its sides, and they stay EXTB.c from the pSD of a ptap leaf that abuts.
RPPD_HEAD_Y       = 610
RPPD_SIDE_X       = 200
RPPD_EDGE         = EXTB_SPACE_PSD                                   # EXTB.c, pSD.b
# The cmim PCell sets its Vmim squares 0.84 um apart and covers them with TopMetal1 0.42 um beyond, so a
# side with one Vmim column gets TopMetal1 1.26 um wide, under TM1.a. Two columns need this side.
VMIM_SPACE        = 840
CMIM_MIN_SIDE     = 2 * (MIM_ENCL_VMIM + TOPVIA1_SIZE) + VMIM_SPACE    # MIM.d, TM1.a

# Leaf kinds and limits
MOS_MODELS      = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TAP_CELLS       = {"ptap": "ptap1", "ntap": "ntap1"}
PASSIVE_MODELS  = {"cmim": "cap_cmim", "rppd": "rppd"}
KINDS           = "nmos, pmos, ptap, ntap, cmim, rppd"
MIN_W_FINGER_NM = 2000
MIN_L_NM        = 130
RPPD_MAX_W_NM   = 8000
RPPD_MAX_L_NM   = 40000
NAME_PATTERN    = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class SizingError(Exception):
    """A sizing the generator refuses, or a PCell it cannot wire."""


# --------------------------------------------------------------------------------------------------
# Input checks
# --------------------------------------------------------------------------------------------------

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
    if kind not in MOS_MODELS and kind not in TAP_CELLS and kind not in PASSIVE_MODELS:
        raise SizingError("%s: unknown leaf kind %r (known: %s)" % (where, kind, KINDS))
    width_um = number(entry, "width_um", where)
    if width_um <= 0:
        raise SizingError("%s: width_um must be positive" % where)
    spec = {"name": name, "kind": kind, "pitch": pitch_nm,
            "min_width": round_up(int(math.ceil(width_um * 1000.0 - 1e-6)), GRID_NM)}
    if kind in PASSIVE_MODELS:
        return parse_passive(spec, entry, where)
    if kind not in MOS_MODELS:
        return spec

    # MOS device
    model = require(entry, "model", where)
    if model != MOS_MODELS[kind]:
        raise SizingError("%s: model %r does not fit kind '%s' (expected '%s')"
                          % (where, model, kind, MOS_MODELS[kind]))
    finger_width = to_nm(number(entry, "w_finger_um", where), 10, where + " w_finger_um")
    length = to_nm(number(entry, "l_um", where), GRID_NM, where + " l_um")
    ng = require(entry, "ng", where)
    if isinstance(ng, float) and ng.is_integer():
        ng = int(ng)
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise SizingError("%s: ng must be an integer >= 1, got %r" % (where, ng))
    if finger_width < MIN_W_FINGER_NM:
        raise SizingError("%s: w_finger_um must be >= %.1f um (s and d bars lie over the "
                          "active area)" % (where, MIN_W_FINGER_NM / 1000.0))
    if length < MIN_L_NM:
        raise SizingError("%s: l_um must be >= %.2f um" % (where, MIN_L_NM / 1000.0))

    # A taller outline leaves the device where it is and grows the box, wells and implant above it.
    outline = finger_width
    if "outline_finger_um" in entry:
        outline = to_nm(number(entry, "outline_finger_um", where), 10, where + " outline_finger_um")
        if outline < finger_width:
            raise SizingError("%s: outline_finger_um must be >= w_finger_um" % where)
    spec.update(model=model, finger_width=finger_width, length=length, ng=ng, outline=outline)
    return spec


def parse_passive(spec, entry, where):
    kind = spec["kind"]
    model = require(entry, "model", where)
    if model != PASSIVE_MODELS[kind]:
        raise SizingError("%s: model %r does not fit kind '%s' (expected '%s')"
                          % (where, model, kind, PASSIVE_MODELS[kind]))
    width = to_nm(number(entry, "w_um", where), GRID_NM, where + " w_um")
    length = to_nm(number(entry, "l_um", where), GRID_NM, where + " l_um")

    # Device limits
    if kind == "cmim":
        if min(width, length) < CMIM_MIN_SIDE:
            raise SizingError("%s: w_um and l_um must be >= %.2f um (MIM.a, and TM1.a over two Vmim columns)"
                              % (where, CMIM_MIN_SIDE / 1000.0))
        area_um2 = width * length / 1e6
        if area_um2 > MIM_MAX_AREA_UM2:
            raise SizingError("%s: MIM area %.2f um2 is over %.0f um2 (MIM.g)" % (where, area_um2, MIM_MAX_AREA_UM2))
    else:
        if not RPPD_MIN_W <= width <= RPPD_MAX_W_NM:
            raise SizingError("%s: w_um must be %.1f to %.1f um" % (where, RPPD_MIN_W / 1000.0, RPPD_MAX_W_NM / 1000.0))
        if not RPPD_MIN_L <= length <= RPPD_MAX_L_NM:
            raise SizingError("%s: l_um must be %.1f to %.1f um" % (where, RPPD_MIN_L / 1000.0, RPPD_MAX_L_NM / 1000.0))
    spec.update(model=model, width=width, length=length)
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


# --------------------------------------------------------------------------------------------------
# Drawing helpers
# --------------------------------------------------------------------------------------------------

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

    # Flatten the leaf so that its GDS holds one cell and no PCell variant name can clash between
    # leaves read into one layout.
    cell.flatten(True)


def strip_annotations(layout, cell, drop_layers):
    """Removes texts, pin shapes and drop_layers, since the tiler labels the top cell."""
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == PIN_DATATYPE or (info.layer, info.datatype) in drop_layers:
            cell.shapes(index).clear()
            continue
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)


def merge_layers(layout, cell):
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
    return sorted((polygon.bbox() for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


def row_positions(start, end, size, pitch):
    """Left edges of equal squares centered in [start, end], as many as fit at pitch."""
    count = (end - start - size) // pitch + 1
    if count < 1:
        return []
    used = (count - 1) * pitch + size
    first = start + ((end - start - used) // 2) // GRID_NM * GRID_NM
    return [first + i * pitch for i in range(count)]


def pcell_leaf(spec, pcell_name, params, trans, drop_layers, expected, marker=ACTIV):
    """Leaf layout of one flattened PCell, checked for its one Activ box or the box of another marker"""
    layout = new_layout()
    cell = layout.create_cell(spec["name"])
    place_pcell(layout, cell, pcell_name, params, trans)
    strip_annotations(layout, cell, drop_layers)
    merge_layers(layout, cell)

    drawn = boxes_of(layout, cell, marker)
    if len(drawn) != 1 or drawn[0] != expected:
        raise SizingError("leaf '%s': PCell layer %d/%d %s, expected %s"
                          % (spec["name"], marker[0], marker[1], [str(box) for box in drawn], expected))
    return layout, cell


def leaf_width(spec, need_nm):
    return round_up(max(spec["min_width"], need_nm), spec["pitch"])


# --------------------------------------------------------------------------------------------------
# MOS leaf
# --------------------------------------------------------------------------------------------------

def build_mos(spec):
    finger_width, length, ng = spec["finger_width"], spec["length"], spec["ng"]

    # Width from the PCell finger pitch: contact, Cnt.f, gate, Cnt.f
    finger_pitch = CONT_SIZE + 2 * CONT_SPACE_GATE + length
    activ_width = 2 * ACTIV_ENCL_CONT + CONT_SIZE + ng * finger_pitch
    width = leaf_width(spec, activ_width + 2 * MOS_ACTIV_EDGE)

    # The source and drain Metal1 strips start at the Activ bottom edge, so Activ sits M1.b above
    # the gate Metal1 bar.
    gate_bar = pya.Box(0, GATE_BAR_BOTTOM, 0, GATE_BAR_BOTTOM + BAR_HEIGHT)
    cont_bottom = gate_bar.bottom + (BAR_HEIGHT - CONT_SIZE) // 2
    m1_gate_bottom = cont_bottom - M1_ENDCAP_CONT
    m1_gate_top = cont_bottom + CONT_SIZE + M1_ENDCAP_CONT
    activ_bottom = max(m1_gate_top + M1_SPACE, MOS_ACTIV_EDGE)
    height = activ_bottom + spec["outline"] + MOS_ACTIV_EDGE
    activ_left = ((width - activ_width) // 2) // GRID_NM * GRID_NM

    # Device
    params = {"model": spec["model"], "w": um_string(finger_width * ng),
              "ws": um_string(finger_width), "l": um_string(length), "ng": str(ng), "m": "1"}
    activ = pya.Box(activ_left, activ_bottom, activ_left + activ_width, activ_bottom + finger_width)
    layout, cell = pcell_leaf(spec, spec["kind"], params, pya.Trans(activ_left, activ_bottom),
                              {SUBSTRATE}, activ)

    # Expected PCell shapes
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

    # Gate bar and its contacts
    poly_bar = pya.Box(activ_left, gate_bar.bottom, activ_left + activ_width, gate_bar.top)
    if fingers[0].bottom > poly_bar.top:
        raise SizingError("leaf '%s': gate fingers do not reach the GatPoly bar" % spec["name"])
    cell.shapes(poly).insert(poly_bar)
    contact_lefts = row_positions(poly_bar.left + POLY_ENCL_CONT, poly_bar.right - POLY_ENCL_CONT,
                                  CONT_SIZE, CONT_PITCH)
    for x in contact_lefts:
        cell.shapes(cont).insert(pya.Box(x, cont_bottom, x + CONT_SIZE, cont_bottom + CONT_SIZE))

    # Gate Metal1 bar and Via1 row
    m1_gate = pya.Box(contact_lefts[0] - M1_ENDCAP_CONT, m1_gate_bottom,
                      contact_lefts[-1] + CONT_SIZE + M1_ENDCAP_CONT, m1_gate_top)
    cell.shapes(metal1).insert(m1_gate)
    via_bottom = m1_gate.center().y - VIA1_SIZE // 2
    via_bottom -= via_bottom % GRID_NM
    for x in row_positions(m1_gate.left + M1_ENDCAP_VIA1, m1_gate.right - M1_ENDCAP_VIA1,
                           VIA1_SIZE, VIA1_PITCH):
        cell.shapes(via1).insert(pya.Box(x, via_bottom, x + VIA1_SIZE, via_bottom + VIA1_SIZE))

    # Port bars
    def bar_at(center):
        bottom = (center - BAR_HEIGHT // 2) // GRID_NM * GRID_NM
        return pya.Box(BAR_INSET, bottom, width - BAR_INSET, bottom + BAR_HEIGHT)

    bars = {
        "g": pya.Box(BAR_INSET, gate_bar.bottom, width - BAR_INSET, gate_bar.top),
        "s": bar_at(activ_bottom + finger_width // 4),
        "d": bar_at(activ_bottom + (3 * finger_width) // 4),
    }

    # Source and drain Via1s
    roles = ["s" if i % 2 == 0 else "d" for i in range(ng + 1)]
    for strip, role in zip(strips, roles):
        center_x = strip.center().x
        center_y = bars[role].center().y
        via = pya.Box(center_x - VIA1_SIZE // 2, center_y - VIA1_SIZE // 2,
                      center_x + VIA1_SIZE // 2, center_y + VIA1_SIZE // 2)
        cell.shapes(via1).insert(via)
        cell.shapes(metal1).insert(via.enlarged(M1_ENCL_VIA1, M1_ENDCAP_VIA1))  # V1.c, V1.c1
    for bar in bars.values():
        cell.shapes(metal2).insert(bar)

    # Wells and implant over the box
    box = pya.Box(0, 0, width, height)
    if spec["kind"] == "pmos":
        cell.shapes(layer(layout, NWELL)).insert(box)
        cell.shapes(layer(layout, PSD)).insert(box)
    merge_layers(layout, cell)

    device = {"model": spec["model"], "w_um": um(finger_width * ng), "l_um": um(length), "ng": ng,
              "regions": roles}
    return layout, cell, box, device, [("g", bars["g"]), ("s", bars["s"]), ("d", bars["d"])], METAL2


# --------------------------------------------------------------------------------------------------
# Tap leaf
# --------------------------------------------------------------------------------------------------

def build_tap(spec):
    width = leaf_width(spec, TAP_MIN_LENGTH + 2 * TAP_ACTIV_EDGE_X)
    edge_y = NTAP_ACTIV_EDGE_Y if spec["kind"] == "ntap" else PTAP_ACTIV_EDGE_Y
    height = TAP_ACROSS + 2 * edge_y
    strip_length = width - 2 * TAP_ACTIV_EDGE_X

    # The PCell draws its strip along y. R90 turns it along x into x < 0, and the shift puts the
    # lower-left Activ corner at (TAP_ACTIV_EDGE_X, edge_y).
    params = {"w": um_string(TAP_ACROSS), "l": um_string(strip_length)}
    trans = pya.Trans(pya.Trans.R90, TAP_ACTIV_EDGE_X + strip_length, edge_y)
    activ = pya.Box(TAP_ACTIV_EDGE_X, edge_y, TAP_ACTIV_EDGE_X + strip_length, edge_y + TAP_ACROSS)
    layout, cell = pcell_leaf(spec, TAP_CELLS[spec["kind"]], params, trans, set(), activ)

    # Expected PCell shapes
    metal = boxes_of(layout, cell, METAL1)
    if len(metal) != 1:
        raise SizingError("leaf '%s': PCell drew %d Metal1 shapes, expected 1" % (spec["name"], len(metal)))
    metal = metal[0]

    # Port bar and Via1 row
    center_y = activ.center().y
    bar_bottom = (center_y - BAR_HEIGHT // 2) // GRID_NM * GRID_NM
    bar = pya.Box(BAR_INSET, bar_bottom, width - BAR_INSET, bar_bottom + BAR_HEIGHT)
    via_bottom = (center_y - VIA1_SIZE // 2) // GRID_NM * GRID_NM
    via1 = layer(layout, VIA1)
    for x in row_positions(metal.left + M1_ENDCAP_VIA1, metal.right - M1_ENDCAP_VIA1,
                           VIA1_SIZE, VIA1_PITCH):
        cell.shapes(via1).insert(pya.Box(x, via_bottom, x + VIA1_SIZE, via_bottom + VIA1_SIZE))
    cell.shapes(layer(layout, METAL2)).insert(bar)

    # Wells and implant over the box
    box = pya.Box(0, 0, width, height)
    if spec["kind"] == "ntap":
        cell.shapes(layer(layout, NWELL)).insert(box)

        # Run nBuLay across the full width because ntap leaves side by side would otherwise leave
        # a gap below NBL.b.
        buried = layer(layout, NBULAY)
        drawn = pya.Region(cell.shapes(buried)).bbox()
        if drawn.empty():
            raise SizingError("leaf '%s': ntap1 drew no nBuLay" % spec["name"])
        cell.shapes(buried).insert(pya.Box(0, drawn.bottom, width, drawn.top))
    else:
        cell.shapes(layer(layout, PSD)).insert(box)
    merge_layers(layout, cell)
    return layout, cell, box, None, [("b", bar)], METAL2


# --------------------------------------------------------------------------------------------------
# MIM capacitor leaf
# --------------------------------------------------------------------------------------------------

def via_row(cell, via_layer, left, right, bottom, size, pitch):
    for x in row_positions(left, right, size, pitch):
        cell.shapes(via_layer).insert(pya.Box(x, bottom, x + size, bottom + size))


def build_cmim(spec):
    mim_width, mim_length = spec["width"], spec["length"]
    width = round_up(spec["min_width"], spec["pitch"])
    need = mim_width + 2 * CMIM_MIM_EDGE
    if need > width:
        raise SizingError("leaf '%s': cmim w_um %.3f needs a leaf %.3f um wide, the leaf is %.3f um "
                          "(MIM.c and M5.f at each side)"
                          % (spec["name"], mim_width / 1000.0, need / 1000.0, width / 1000.0))

    # Plus below the bottom plate, bottom up: TopMetal1 edge, TopVia1 row on a Metal5 island, the
    # wide-line space to the plate, then the MIM enclosure.
    topvia_bottom = CMIM_TM1_EDGE + TM1_ENCL_TOPVIA1
    island_bottom = topvia_bottom - M5_ENCL_TOPVIA1
    island_top = topvia_bottom + TOPVIA1_SIZE + M5_ENCL_TOPVIA1
    plate_bottom = island_top + M5_WIDE_SPACE
    mim_bottom = plate_bottom + M5_ENCL_MIM
    mim_left = ((width - mim_width) // 2) // GRID_NM * GRID_NM
    height = mim_bottom + mim_length + max(CMIM_MIM_EDGE, CMIM_TM1_EDGE)

    # Device
    mim = pya.Box(mim_left, mim_bottom, mim_left + mim_width, mim_bottom + mim_length)
    params = {"model": spec["model"], "w": um_string(mim_width), "l": um_string(mim_length), "m": "1"}
    layout, cell = pcell_leaf(spec, "cmim", params, pya.Trans(mim_left, mim_bottom), set(), mim, MIM)

    # Expected PCell shapes
    plates = boxes_of(layout, cell, METAL5)
    tops = boxes_of(layout, cell, TOPMETAL1)
    if len(plates) != 1 or len(tops) != 1 or not plates[0].contains(mim.p1) or not plates[0].contains(mim.p2):
        raise SizingError("leaf '%s': cmim drew %d Metal5 and %d TopMetal1 shapes, expected one plate each"
                          % (spec["name"], len(plates), len(tops)))
    plate, top = plates[0], tops[0]
    if plate.bottom < plate_bottom:
        raise SizingError("leaf '%s': cmim plates reach below y %.3f um" % (spec["name"], plate_bottom / 1000.0))

    metal4 = layer(layout, METAL4)
    metal5 = layer(layout, METAL5)
    via4 = layer(layout, VIA4)

    # TopMetal1 down to the island and its TopVia1 row
    cell.shapes(layer(layout, TOPMETAL1)).insert(pya.Box(top.left, CMIM_TM1_EDGE, top.right, top.bottom))
    topvia_left = top.left + TM1_ENCL_TOPVIA1
    topvia_right = top.right - TM1_ENCL_TOPVIA1
    island = pya.Box(topvia_left - M5_ENCL_TOPVIA1, island_bottom, topvia_right + M5_ENCL_TOPVIA1, island_top)
    cell.shapes(metal5).insert(island)
    via_row(cell, layer(layout, TOPVIA1), topvia_left, topvia_right, topvia_bottom, TOPVIA1_SIZE, TOPVIA1_PITCH)

    # Port bars and their Via4 rows
    def bar_at(center):
        bottom = (center - BAR_HEIGHT // 2) // GRID_NM * GRID_NM
        return pya.Box(BAR_INSET, bottom, width - BAR_INSET, bottom + BAR_HEIGHT)

    bars = {"plus": bar_at(island.center().y), "minus": bar_at(plate.bottom + BAR_HEIGHT)}
    for name, metal in (("plus", island), ("minus", plate)):
        bar = bars[name]
        cell.shapes(metal4).insert(bar)
        via_bottom = (bar.center().y - VIA4_SIZE // 2) // GRID_NM * GRID_NM
        left = max(bar.left + M4_ENDCAP_VIA4, metal.left + M5_ENDCAP_VIA4)
        right = min(bar.right - M4_ENDCAP_VIA4, metal.right - M5_ENDCAP_VIA4)
        via_row(cell, via4, left, right, via_bottom, VIA4_SIZE, VIA4_PITCH)
    merge_layers(layout, cell)

    # The tiler's Metal3 straps cross the leaf anywhere.
    for strap_layer in (METAL2, VIA2, METAL3, VIA3):
        if not cell.shapes(layer(layout, strap_layer)).is_empty():
            raise SizingError("leaf '%s': cmim leaf holds layer %d/%d" % ((spec["name"],) + strap_layer))

    box = pya.Box(0, 0, width, height)
    device = {"model": spec["model"], "w_um": um(mim_width), "l_um": um(mim_length)}
    return layout, cell, box, device, [("plus", bars["plus"]), ("minus", bars["minus"])], METAL4


# --------------------------------------------------------------------------------------------------
# Poly resistor leaf
# --------------------------------------------------------------------------------------------------

def build_rppd(spec):
    body_width, body_length = spec["width"], spec["length"]
    width = leaf_width(spec, body_width + 2 * (RPPD_SIDE_X + RPPD_EDGE))
    height = body_length + 2 * (RPPD_HEAD_Y + RPPD_EDGE)

    # Device, body along y with a head at each end
    body_left = ((width - body_width) // 2) // GRID_NM * GRID_NM
    body_bottom = RPPD_EDGE + RPPD_HEAD_Y
    body = pya.Box(body_left, body_bottom, body_left + body_width, body_bottom + body_length)
    params = {"model": spec["model"], "w": um_string(body_width), "l": um_string(body_length),
              "b": "0", "m": "1"}
    layout, cell = pcell_leaf(spec, "rppd", params, pya.Trans(body_left, body_bottom), set(), body, POLYRES)

    # Expected PCell shapes
    heads = boxes_of(layout, cell, METAL1)
    if len(heads) != 2 or heads[0].top > body.bottom or heads[1].bottom < body.top:
        raise SizingError("leaf '%s': rppd drew %d Metal1 shapes, expected one head at each end"
                          % (spec["name"], len(heads)))
    drawn = cell.bbox()
    reach = pya.Box(body.left - RPPD_SIDE_X, body.bottom - RPPD_HEAD_Y,
                    body.right + RPPD_SIDE_X, body.top + RPPD_HEAD_Y)
    if not reach.contains(drawn.p1) or not reach.contains(drawn.p2):
        raise SizingError("leaf '%s': rppd drawing %s reaches past %s" % (spec["name"], drawn, reach))

    # Port bars over the heads and their Via1 rows
    via1 = layer(layout, VIA1)
    bars = []
    for name, head in zip(("a", "b"), heads):
        center_y = head.center().y
        bar_bottom = (center_y - BAR_HEIGHT // 2) // GRID_NM * GRID_NM
        bar = pya.Box(BAR_INSET, bar_bottom, width - BAR_INSET, bar_bottom + BAR_HEIGHT)
        via_bottom = (center_y - VIA1_SIZE // 2) // GRID_NM * GRID_NM
        if via_bottom - head.bottom < M1_ENCL_VIA1 or head.top - via_bottom - VIA1_SIZE < M1_ENCL_VIA1:
            raise SizingError("leaf '%s': rppd head %s cannot enclose a Via1" % (spec["name"], head))
        via_row(cell, via1, head.left + M1_ENDCAP_VIA1, head.right - M1_ENDCAP_VIA1, via_bottom,
                VIA1_SIZE, VIA1_PITCH)
        cell.shapes(layer(layout, METAL2)).insert(bar)
        bars.append((name, bar))
    merge_layers(layout, cell)

    box = pya.Box(0, 0, width, height)
    device = {"model": spec["model"], "w_um": um(body_width), "l_um": um(body_length), "b": 0}
    return layout, cell, box, device, bars, METAL2


# --------------------------------------------------------------------------------------------------
# Leaf and ports file
# --------------------------------------------------------------------------------------------------

BUILDERS = {"nmos": build_mos, "pmos": build_mos, "ptap": build_tap, "ntap": build_tap,
            "cmim": build_cmim, "rppd": build_rppd}


def build_leaf(spec):
    layout, cell, box, device, bars, bar_layer = BUILDERS[spec["kind"]](spec)
    if not box.contains(cell.bbox().p1) or not box.contains(cell.bbox().p2):
        raise SizingError("leaf '%s': drawing %s leaves the leaf box %s"
                          % (spec["name"], cell.bbox(), box))

    ports = {
        "leaf": spec["name"],
        "kind": spec["kind"],
        "box": [um(box.left), um(box.bottom), um(box.right), um(box.top)],
        "device": device,
        "ports": [{"name": name, "layer": LAYER_NAMES[bar_layer], "gds": list(bar_layer),
                   "box": [um(bar.left), um(bar.bottom), um(bar.right), um(bar.top)]}
                  for name, bar in bars],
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


# --------------------------------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------------------------------

def main():
    sizing_path = globals().get("sizing")
    out_dir = globals().get("out")

    # Build every leaf before the first write, so that a bad input writes nothing.
    try:
        if not out_dir:
            raise SizingError("no output folder given (use -rd out=DIR)")
        specs = parse_sizing(read_sizing(sizing_path))
        built = [(spec, build_leaf(spec)) for spec in specs]
    except SizingError as error:
        sys.stderr.write("leaves.py: error: %s\n" % error)
        sys.stderr.write("leaves.py: nothing written\n")
        sys.exit(2)

    # Files
    os.makedirs(out_dir, exist_ok=True)
    for spec, (layout, cell, ports) in built:
        name = spec["name"]
        layout.write(os.path.join(out_dir, name + ".gds"))
        with open(os.path.join(out_dir, name + ".ports.json"), "w", encoding="utf-8") as handle:
            handle.write(ports_text(ports))
        box = ports["box"]
        print("leaves.py: %s %s %.3f x %.3f um" % (name, spec["kind"], box[2], box[3]))


main()
