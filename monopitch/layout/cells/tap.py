"""Well tap."""

from monopitch.layout import pcells
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas

P_TAP_CONTACT = 355
N_TAP_CONTACT = 1670
PSDM_TOP = 850
NSDM_BOTTOM = 1420
NWELL_OVERHANG = 190


def draw():
    canvas = Canvas("tap", sites=1)
    canvas.row_template(implants=False, hvtp=False)

    # Keep each implant 0.38 um from the neighbour's implant strip of the same kind (nsdm.1, psdm.1).
    canvas.rect("psdm", 0, 0, canvas.width, PSDM_TOP)
    canvas.rect("nsdm", 0, NSDM_BOTTOM, canvas.width, tp.ROW_HEIGHT)

    # The n-well reaches past both sides to enclose the n-tap by 0.18 um (diff/tap.10); neighbours merge with it.
    canvas.overhang("nwell", -NWELL_OVERHANG, tp.NWELL_BOTTOM, canvas.width + NWELL_OVERHANG, tp.ROW_HEIGHT)

    # substrate and n-well ties, each wired to its rail in li1
    x = tp.vertical_track(0) - pcells.LICON // 2
    canvas.place("well_tap", x, P_TAP_CONTACT, kind="p", width=0.17)
    canvas.place("well_tap", x, N_TAP_CONTACT, kind="n", width=0.17)
    canvas.rect("li1", x, 0, x + pcells.LICON, P_TAP_CONTACT + pcells.LICON + pcells.LI_ENCLOSE_END)
    canvas.rect("li1", x, N_TAP_CONTACT - pcells.LI_ENCLOSE_END, x + pcells.LICON, tp.ROW_HEIGHT)
    return canvas
