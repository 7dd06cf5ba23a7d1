# ==================================================================================================
# rx_picture.py
# Picture of the drawn rx_i floorplan
# ==================================================================================================

import sys

import pya

TOP_CELL = "rx_i"
IMAGE_W  = 900
IMAGE_H  = 1200

# Overlay layer and fill colour of each placed cell
CELLS = {
    "mixer_path":  ((1000, 0), 0x2f6fbf),
    "rp_bank":     ((1001, 0), 0xd0702a),
    "rx_bias":     ((1002, 0), 0x3a9a4a),
    "hr_gm_array": ((1003, 0), 0xb06ac0),
}

# Drawn layers shown over the overlay
SHOWN = {
    (1, 0):   ("guard ring tap", 0x202020),
    (50, 0):  ("Metal4 buses", 0x7a7a7a),
    (126, 0): ("TopMetal1 rf and rpn feeds", 0xc03030),
}

# Share of a cell's side left open around its overlay box
MARGIN = 0.01


def fail(message):
    # KLayout ends with status 0 on a SystemExit that carries text, so write and exit here.
    sys.stderr.write("rx_picture.py: error: %s\n" % message)
    sys.exit(2)


gds = globals().get("gds")
out = globals().get("out")
if not (gds and out):
    fail("usage: klayout -zz -r doc/rx_picture.py -rd gds=GDS -rd out=PNG")

layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    fail("%s: not a readable GDS (%s)" % (gds, error))
top = layout.cell(TOP_CELL)
if top is None:
    fail("%s has no cell %s" % (gds, TOP_CELL))

# Overlay of each placed cell
counts = {}
for instance in top.each_inst():
    name = instance.cell.name
    if name not in CELLS:
        continue
    box = instance.bbox()
    dx = int(min(box.width(), box.height()) * MARGIN)
    top.shapes(layout.layer(*CELLS[name][0])).insert(pya.Box(box.left + dx, box.bottom + dx, box.right - dx, box.top - dx))
    counts[name] = counts.get(name, 0) + 1
missing = [name for name in CELLS if name not in counts]
if missing:
    fail("%s places no %s" % (gds, ", ".join(missing)))

# Only the top's own shapes and the ring are drawn, so that the cells' insides do not hide the plan.
ring = layout.cell("guard_ring")
if ring is None:
    fail("%s has no cell guard_ring" % gds)
keep = {top.cell_index(), ring.cell_index()}
for instance in list(top.each_inst()):
    if instance.cell_index not in keep:
        instance.delete()

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.select_cell(top.cell_index(), 0)
view.clear_layers()
shown = [value for value in CELLS.values()] + [(source, colour) for source, (_, colour) in SHOWN.items()]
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
print("rx_picture.py: wrote %s, %s" % (out, ", ".join("%d %s" % (counts[name], name) for name in CELLS)))
