# ==================================================================================================
# make_case.py
# LVS test cells around one nmos PCell
# ==================================================================================================

import os
import sys

import pya

# GDS layer and datatype
ACTIV        = (1, 0)
GATPOLY      = (5, 0)
CONT         = (6, 0)
METAL1       = (8, 0)
METAL1_PIN   = (8, 2)
METAL1_LABEL = (8, 25)
PSD          = (14, 0)
METAL5       = (67, 0)
METAL5_PIN   = (67, 2)
METAL5_LABEL = (67, 25)
TM1          = (126, 0)
TM1_PIN      = (126, 2)
TM1_LABEL    = (126, 25)



def fail(message):
    # KLayout ends with status 0 and no message on a SystemExit that carries text, so write and exit here.
    sys.stderr.write("make_case.py: error: %s\n" % message)
    sys.exit(2)


out_folder = globals().get("out")
if not out_folder:
    fail("usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout "
         "klayout -zz -r tests/cases/lvs/make_case.py -rd out=FOLDER")

# ptap1 PCell geometry in um from its origin
TAP_SIDE     = 0.78
TAP_CONTACTS = ((0.14, 0.14), (0.48, 0.14), (0.14, 0.48), (0.48, 0.48))
CONTACT_SIDE = 0.16
TAP_ORIGIN   = pya.DVector(-1.5, 0.6)


def draw_cell(cell_name, tap_is_pcell):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))

    def pin(name, x1, y1, x2, y2):
        box(METAL1, x1, y1, x2, y2)
        box(METAL1_PIN, x1, y1, x2, y2)
        label = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        top.shapes(layout.layer(*METAL1_LABEL)).insert(label)

    # Device
    nmos = layout.create_cell("nmos", "SG13_dev",
                              {"model": "sg13_lv_nmos", "w": 2e-6, "l": 0.13e-6, "ng": 1})
    if nmos is None:
        fail("SG13_dev library not loaded, set KLAYOUT_PATH")
    # The PCell spans Activ x 0..0.81 um and y 0..2 um. Its Metal1 strips lie at x 0.07..0.23 um and
    # x 0.58..0.74 um, and its GatPoly at x 0.34..0.47 um reaches y 2.18 um.
    top.insert(pya.DCellInstArray(nmos.cell_index(), pya.DTrans(0, 0)))

    # Substrate tap
    x0, y0 = TAP_ORIGIN.x, TAP_ORIGIN.y
    if tap_is_pcell:
        ptap = layout.create_cell("ptap1", "SG13_dev", {"w": 0.78e-6, "l": 0.78e-6})
        top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(TAP_ORIGIN)))
    else:
        box(ACTIV, x0, y0, x0 + TAP_SIDE, y0 + TAP_SIDE)
        box(PSD, x0 - 0.03, y0 - 0.03, x0 + TAP_SIDE + 0.03, y0 + TAP_SIDE + 0.03)
        for x, y in TAP_CONTACTS:
            box(CONT, x0 + x, y0 + y, x0 + x + CONTACT_SIDE, y0 + y + CONTACT_SIDE)
        box(METAL1, x0 + 0.14, y0 + 0.09, x0 + 0.64, y0 + 0.69)

    # The PCell draws no gate contact, so a poly pad above Activ carries one. Pad and contact keep
    # 0.18 um to Activ, and the gate Metal1 keeps 0.21 um from the diffusion strips.
    box(GATPOLY, 0.245, 2.18, 0.565, 2.50)
    box(CONT, 0.325, 2.26, 0.485, 2.42)
    box(METAL1, 0.275, 2.21, 0.535, 3.40)
    pin("g", 0.275, 3.00, 0.535, 3.40)

    # Drain pin on the right strip
    box(METAL1, 0.58, 0.80, 2.00, 1.20)
    pin("d", 1.60, 0.80, 2.00, 1.20)

    # Source pin through the tap Metal1
    box(METAL1, x0 + 0.14, 0.80, 0.23, 1.20)
    box(METAL1, x0 + 0.14, -0.60, x0 + 0.64, y0 + 0.69)
    pin("s", x0 + 0.14, -0.60, x0 + 0.64, -0.20)

    layout.write(os.path.join(out_folder, cell_name + ".gds"))


def draw_passives():
    """One cmim and one rppd PCell, each port pinned on its own metal, and a plain tap for the body."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lvs_passives")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))

    def pin(name, metal, pin_layer, label, x1, y1, x2, y2):
        box(metal, x1, y1, x2, y2)
        box(pin_layer, x1, y1, x2, y2)
        top.shapes(layout.layer(*label)).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    # MIM of 3 by 3 um at the origin. The PCell spans Metal5 from -0.6 to 3.6 um and TopMetal1 over the MIM.
    cmim = layout.create_cell("cmim", "SG13_dev", {"model": "cap_cmim", "w": 3e-6, "l": 3e-6})
    if cmim is None:
        fail("SG13_dev library not loaded, set KLAYOUT_PATH")
    top.insert(pya.DCellInstArray(cmim.cell_index(), pya.DTrans(0, 0)))
    pin("plus", TM1, TM1_PIN, TM1_LABEL, 1.0, 1.0, 2.0, 2.0)
    pin("minus", METAL5, METAL5_PIN, METAL5_LABEL, -0.6, -0.6, 3.6, -0.2)

    # rppd of 0.5 by 0.5 um to the right. Its Metal1 heads span y -0.43 to -0.13 and 0.63 to 0.93 um.
    rppd = layout.create_cell("rppd", "SG13_dev", {"model": "rppd", "w": 0.5e-6, "l": 0.5e-6, "b": 0})
    top.insert(pya.DCellInstArray(rppd.cell_index(), pya.DTrans(6.0, 0)))
    pin("a", METAL1, METAL1_PIN, METAL1_LABEL, 6.02, -0.43, 6.48, -0.13)
    pin("b", METAL1, METAL1_PIN, METAL1_LABEL, 6.02, 0.63, 6.48, 0.93)

    # Plain tap for the rppd body
    x0, y0 = 9.0, 0.0
    box(ACTIV, x0, y0, x0 + TAP_SIDE, y0 + TAP_SIDE)
    box(PSD, x0 - 0.03, y0 - 0.03, x0 + TAP_SIDE + 0.03, y0 + TAP_SIDE + 0.03)
    for x, y in TAP_CONTACTS:
        box(CONT, x0 + x, y0 + y, x0 + x + CONTACT_SIDE, y0 + y + CONTACT_SIDE)
    pin("sub", METAL1, METAL1_PIN, METAL1_LABEL, x0 + 0.14, y0 + 0.09, x0 + 0.64, y0 + 0.69)

    layout.write(os.path.join(out_folder, "lvs_passives.gds"))


# The deck extracts the ptap1 PCell as a device. It treats the plain tap, which lacks the
# Substrate marker and its sub! text, as a wire.
draw_cell("lvs_nmos", tap_is_pcell=True)
draw_cell("lvs_nmos_plaintap", tap_is_pcell=False)
draw_passives()
