"""Well tap."""

from monopitch.layout import pcells
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas

# Like every other cell, the tap has nsdm in a band along VGND and psdm along VPWR, each reaching
# 0.19 um past the row edge, so that rows with taps in different columns meet without implant corners.
RAIL_BAND = tp.IMPLANT_PAST_RAIL
TAP_WIDTH = 0.175
P_TAP_CONTACT = 435
N_TAP_CONTACT = 1775
PSDM_TOP = 850
NSDM_BOTTOM = 1530
NWELL_OVERHANG = 190


def draw():
    canvas = Canvas("tap", sites=1)
    # Keep hvtp over the n-well half as every other cell has it, as the kit's taps do, so that taps in
    # neighbouring rows and columns leave no hvtp corners on the shared VPWR rail (hvtp.1, hvtp.2).
    canvas.row_template(implants=False)
    width, top = canvas.width, tp.ROW_HEIGHT

    # Keep each implant 0.38 um from the neighbour's implant strip of the same kind (nsdm.1, psdm.1).
    canvas.rect("nsdm", 0, 0, width, RAIL_BAND)
    canvas.overhang("nsdm", 0, -RAIL_BAND, width, 0)
    canvas.rect("psdm", 0, RAIL_BAND, width, PSDM_TOP)
    canvas.rect("nsdm", 0, NSDM_BOTTOM, width, top - RAIL_BAND)
    canvas.rect("psdm", 0, top - RAIL_BAND, width, top)
    canvas.overhang("psdm", 0, top, width, top + RAIL_BAND)

    # The n-well reaches past both sides to enclose the n-tap by 0.18 um (diff/tap.10); neighbours merge with it.
    canvas.overhang("nwell", -NWELL_OVERHANG, tp.NWELL_BOTTOM, width + NWELL_OVERHANG, top)

    # substrate and n-well ties, each wired to its rail in li1
    x = tp.vertical_track(0) - pcells.LICON // 2
    canvas.place("well_tap", x, P_TAP_CONTACT, kind="p", width=TAP_WIDTH)
    canvas.place("well_tap", x, N_TAP_CONTACT, kind="n", width=TAP_WIDTH)
    canvas.rect("li1", x, 0, x + pcells.LICON, P_TAP_CONTACT + pcells.LICON + pcells.LI_ENCLOSE_END)
    canvas.rect("li1", x, N_TAP_CONTACT - pcells.LI_ENCLOSE_END, x + pcells.LICON, top)
    return canvas
