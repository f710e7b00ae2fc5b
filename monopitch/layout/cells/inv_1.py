"""Inverter."""

from monopitch.layout import rowplan as rp
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas
from monopitch.layout.rowplan import Row, Strip

SITES = 3
START = tp.vertical_track(1)
HALF_LI = rp.HALF_LI

# The gate pad sits on the middle track and Y crosses the pad row 0.36 um to its right, so both
# diffusions keep 0.35 um from the cell sides.
CROSS = START + rp.CROSS
Y_TRACK = tp.vertical_track(2)

# A's pin reaches from the landing of met1 track 0.85 to that of 1.53, which keeps li.3 to the
# supply contacts beside it.
A_PIN = (765, 1615)


def row():
    return Row("inv", ["A"], [
        Strip("n", 0, ["VGND", "Y"], cross=("", "np")),
        Strip("p", 0, ["VPWR", "Y"], cross=("", "np")),
    ], start=START)


def draw():
    canvas = Canvas("inv_1", sites=SITES)
    canvas.row_template()
    drawing = rp.Drawing(canvas, [row()])
    drawing.devices()

    # pins on the middle and the right track
    canvas.pin("A", "li1", START - HALF_LI, A_PIN[0], START + HALF_LI, A_PIN[1])
    low, high = rp.BANDS["cross"]
    canvas.rect("li1", CROSS - HALF_LI, low, Y_TRACK + HALF_LI, high)
    canvas.pin("Y", "li1", Y_TRACK - HALF_LI, low, Y_TRACK + HALF_LI, high)
    return canvas
