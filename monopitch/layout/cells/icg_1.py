"""Clock gate, GATE latched while CLK is low."""

from monopitch.layout import rowplan as rp
from monopitch.layout.cell import Canvas
from monopitch.layout.cells.dlxtp_1 import clocked_stage
from monopitch.layout.rowplan import Row, Strip

SITES = 16
START = 580
CROSS = rp.CROSS

# strip widths, nm
LATCH_N, LATCH_P = 420, 420
OUTPUT_N, OUTPUT_P = 520, 790


def x(slot):
    return rp.slot_x(START, slot)


def rows():
    """Enable latch open while CLK is low, then the NAND and the output inverter.

    The NAND's CLK pfet has two fingers, which quickens the falling GCLK edge, and the output inverter
    has one nfet finger and two pfet fingers, which keeps the load on nb low for the rising edge.

    The latch's clock inverter stands in the place of a data latch's input inverter, and GATE drives the
    clocked input inverter directly, so s holds the inverted GATE and the loop node is the enable en.
    """
    gates, sides, strips, joins, jumpers = clocked_stage(START, ("CLK", "ckb"), "GATE", "ckb", "CLK", "en",
                                                         ("s", "en"), (LATCH_N, LATCH_P))
    gates += [None, "CLK", "CLK", "en", "nb", "nb"]
    sides[10] = "p"
    sides[13] = "p"
    strips += [
        Strip("n", 9, ["nb", "n3", "VGND", "GCLK"], OUTPUT_N),
        Strip("p", 9, ["nb", "VPWR", "nb", "VPWR", "GCLK", "VPWR"], OUTPUT_P),
    ]
    joins.append((x(12), x(13)))
    jumpers += [("en", [x(6), x(7) + CROSS]), ("nb", [x(10) + rp.STEP, x(12)])]
    return Row("icg", gates, strips, start=START, joins=joins, sides=sides, jumpers=jumpers)


# Route the nets in this order, one under which the negotiation settles within its rounds.
ORDER = ["s", "ckb", "en", "CLK"]
GATE_TRACKS = {"*": (3, 2)}
PREFER = {"ckb": [x(3)], "CLK": [x(5)]}

PINS = [
    ("icg", "CLK", x(0), x(0) + 110, "pad"),
    ("icg", "GATE", x(1), x(1) + 90, "pad", ((2, "east"), (3, "east"))),
    ("icg", "GCLK", x(12) + rp.STEP, x(12) + rp.STEP + 90, "n"),
]


def draw():
    canvas = Canvas("icg_1", sites=SITES)
    canvas.row_template()
    row = rows()
    drawing = rp.Drawing(canvas, [row])
    drawing.devices()
    rp.reserve_access(drawing, {row.name: row}, PINS)
    metal = rp.route_cell(drawing, ORDER, GATE_TRACKS, prefer=PREFER)
    rp.draw_pins(canvas, {row.name: row}, metal, PINS)
    return canvas
