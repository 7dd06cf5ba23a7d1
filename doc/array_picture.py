# ==================================================================================================
# array_picture.py
# Picture of the drawn gm array's site map
# ==================================================================================================

import json
import sys

import pya

ARRAY_CELL = "hr_gm_array"
SITE_CELLS = ("gm_unit", "gm_load", "gm_dummy")
IMAGE_W    = 480
IMAGE_H    = 1300

# Overlay layer and fill colour of each site role
ROLES = {
    "A":     ((1000, 0), 0x2f6fbf),
    "B":     ((1001, 0), 0xd0702a),
    "C":     ((1002, 0), 0x3a9a4a),
    "load":  ((1004, 0), 0xe8c84a),
    "dummy": ((1003, 0), 0xb8b8b8),
}

# Drawn layers shown under the overlay
SHOWN = {
    (50, 0): ("Metal4 buses", 0x5a5a5a),
    (67, 0): ("Metal5 spines", 0x8a2be2),
}

# Share of a site's side left open around its overlay box
MARGIN = 0.08


def fail(message):
    # KLayout ends with status 0 on a SystemExit that carries text, so write and exit here.
    sys.stderr.write("array_picture.py: error: %s\n" % message)
    sys.exit(2)


gds = globals().get("gds")
sizing = globals().get("sizing")
out = globals().get("out")
if not (gds and sizing and out):
    fail("usage: klayout -zz -r doc/array_picture.py -rd gds=GDS -rd sizing=JSON -rd out=PNG")

# Site map
try:
    with open(sizing) as handle:
        site_map = json.load(handle)["gm_array"]
except (OSError, ValueError, KeyError) as error:
    fail("%s: no site map (%s)" % (sizing, error))
role_at = {}
for site in site_map["sites"]:
    role = {"unit": site.get("group"), "load": "load"}.get(site["role"], "dummy")
    role_at[(site["column"], site["row"])] = role

# Sites of the drawn array
layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    fail("%s: not a readable GDS (%s)" % (gds, error))
top = layout.cell(ARRAY_CELL)
if top is None:
    fail("%s has no cell %s" % (gds, ARRAY_CELL))
boxes = [instance.bbox() for instance in top.each_inst() if instance.cell.name in SITE_CELLS]
if len(boxes) != len(role_at):
    fail("%s has %d sites where the map has %d" % (gds, len(boxes), len(role_at)))
columns = sorted({box.left for box in boxes})
rows = sorted({box.bottom for box in boxes})

# Overlay of each site's role
for role, (source, _) in ROLES.items():
    index = layout.layer(*source)
    for box in boxes:
        if role_at.get((columns.index(box.left), rows.index(box.bottom))) == role:
            dx = int(box.width() * MARGIN)
            dy = int(box.height() * MARGIN / 4)
            top.shapes(index).insert(pya.Box(box.left + dx, box.bottom + dy, box.right - dx, box.top - dy))

# Image
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.select_cell(top.cell_index(), 0)
view.clear_layers()
shown = list(ROLES.values()) + [(source, colour) for source, (_, colour) in SHOWN.items()]
for (layer, datatype), colour in shown:
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if (layer, datatype) not in SHOWN else 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(out, IMAGE_W, IMAGE_H)
print("array_picture.py: wrote %s, %d sites" % (out, len(boxes)))
