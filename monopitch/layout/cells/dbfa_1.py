"""Dual-bit full adder with embedded carry look-ahead."""

from monopitch.layout import rowplan as rp
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas
from monopitch.layout.rowplan import Row, Strip

SITES = 28
START = 690
NARROW = 420
STEP = rp.STEP
CROSS = rp.CROSS


# The narrow carry-in inverter needs 0.12 um more before the AOI21's wider diffusion (poly.4).
LOWER_EXTRA = {18: 120}


def x(slot):
    return rp.slot_x(START, slot)


def lower_x(slot):
    return rp.slot_x(START, slot, LOWER_EXTRA)


# bit 0 row: operand gates, bit-0 carry and sum, carry-in inverter and the carry AOI21
LOWER_GATES = ["A0", "B0", None,
               "A0", "B0", None,
               "CINB", "P0B", "G0B", None,
               "C0", None, "P0B", "CINB", "G0B", "CINB", None,
               "CIN",
               "G10", "CIN", "P10", "P10", "CIN", "G10"]
LOWER_STRIPS = [
    Strip("n", 0, ["G0B", "e0", "VGND"], cross=("np", "")),
    Strip("p", 0, ["G0B", "VPWR", "G0B"], cross=("np", "")),
    Strip("n", 3, ["P0B", "VGND", "P0B"], cross=("nj", "np")),
    Strip("p", 3, ["VPWR", "f0", "P0B"], cross=("", "np")),
    Strip("n", 6, ["z", "VGND", "z", "C0"], cross=("", "np")),
    Strip("p", 6, ["C0", "w", "VPWR", "C0"], cross=("", "np")),
    Strip("n", 10, ["n0b", "SUM0", "n0a", "VGND", "n0b", "VGND"], inner={11: "nj"}),
    Strip("p", 10, ["SUM0", "p0c", "VPWR", "p0c", "p0d", "SUM0"]),
    Strip("n", 17, ["CINB", "VGND"], NARROW, (False, True), cross=("np", "")),
    Strip("p", 17, ["CINB", "VPWR"], NARROW, (False, True), cross=("np", "")),
    Strip("n", 18, ["VGND", "COUTB", "x1", "VGND", "x2", "COUTB", "VGND"]),
    Strip("p", 18, ["VPWR", "y", "COUTB", "y", "COUTB", "y", "VPWR"]),
]
LOWER_JUMPERS = [
    ("G0B", [x(0) - CROSS, x(1) + STEP]),
    ("P0B", [x(3) - CROSS, x(4) + CROSS]),
    ("C0", [x(6) - STEP, x(8) + CROSS]),
    ("SUM0", [x(10) - STEP, x(11), x(15) + STEP]),
    ("y", [lower_x(18) + STEP, lower_x(20) + STEP, lower_x(22) + STEP]),
]
LOWER_JOINS = [(x(8) + CROSS, x(10)), (x(15), x(17) - CROSS), (lower_x(20), lower_x(21))]
LOWER_LANES = [
    ("z", 1, [x(6) - STEP, x(7) + STEP]),
    ("p0c", 5, [x(11), x(13) + STEP]),
    ("n0b", 1, [x(10) - STEP, x(14) + STEP]),
    ("COUTB", 1, [lower_x(18) + STEP, lower_x(22) + STEP]),
    ("COUTB", 5, [lower_x(19) + STEP, lower_x(21) + STEP]),
]

# bit 1 row: operand gates, C0B, bit-1 sum, carry-out inverter, P10 and G10
UPPER_GATES = ["A1", "B1", None,
               "A1", "B1", None,
               "C0", None,
               "C0B", "G1B", "C0B", "P1B", None, "COUT", None,
               "COUTB", "COUTB", "COUTB", None,
               "P1B", "P0B", None,
               "G0B", "P1B", "G1B"]
UPPER_STRIPS = [
    Strip("n", 0, ["G1B", "e1", "VGND"], cross=("np", "")),
    Strip("p", 0, ["G1B", "VPWR", "G1B"], cross=("np", "")),
    Strip("n", 3, ["P1B", "VGND", "P1B"], cross=("nj", "np")),
    Strip("p", 3, ["VPWR", "f1", "P1B"], cross=("", "np")),
    Strip("n", 6, ["VGND", "C0B"], cross=("", "np")),
    Strip("p", 6, ["VPWR", "C0B"], cross=("", "np")),
    Strip("n", 8, ["VGND", "n1b", "VGND", "n1a", "SUM1", "n1b"], inner={12: "nj"}),
    Strip("p", 8, ["SUM1", "p1d", "p1c", "VPWR", "p1c", "SUM1"]),
    Strip("n", 15, ["COUT", "VGND", "COUT"], cross=("np", "")),
    Strip("p", 15, ["COUT", "VPWR", "COUT", "VPWR"], cross=("np", "")),
    Strip("n", 19, ["P10", "VGND", "P10"], cross=("nj", "np")),
    Strip("p", 19, ["VPWR", "h", "P10"], cross=("", "np")),
    Strip("n", 22, ["k", "VGND", "k", "G10"], cross=("", "np")),
    Strip("p", 22, ["G10", "m", "VPWR", "G10"], cross=("", "np")),
]
UPPER_JUMPERS = [
    ("G1B", [x(0) - CROSS, x(1) + STEP]),
    ("P1B", [x(3) - CROSS, x(4) + CROSS]),
    ("SUM1", [x(8) - STEP, x(12), x(13) + STEP]),
    ("COUT", [x(15) - CROSS, x(16) + STEP]),
    ("P10", [x(19) - CROSS, x(20) + CROSS]),
    ("G10", [x(22) - STEP, x(24) + CROSS]),
]
UPPER_JOINS = [(x(6) + CROSS, x(8)), (x(13), x(15) - CROSS), (x(15), x(17))]
UPPER_LANES = [
    ("n1b", 1, [x(8) + STEP, x(13) + STEP]),
    ("p1c", 5, [x(9) + STEP, x(12)]),
    ("COUT", 1, [x(15) - STEP, x(16) + STEP]),
    ("k", 1, [x(22) - STEP, x(23) + STEP]),
]

# Route the nets in this order, one under which the negotiation settles within its rounds.
ORDER = ["G1B", "C0", "SUM0", "B1", "COUT", "B0", "CIN", "G10", "P1B", "G0B", "SUM1", "A0",
         "C0B", "COUTB", "CINB", "A1", "P10", "P0B"]
GATE_TRACKS = {"*": (3, 2)}


def rows():
    lower = Row("bit0", LOWER_GATES, LOWER_STRIPS, base=0, start=START,
                jumpers=LOWER_JUMPERS, joins=LOWER_JOINS, lanes=LOWER_LANES, extra=LOWER_EXTRA)
    upper = Row("bit1", UPPER_GATES, UPPER_STRIPS, base=tp.ROW_HEIGHT, flipped=True, start=START,
                jumpers=UPPER_JUMPERS, joins=UPPER_JOINS, lanes=UPPER_LANES)
    return lower, upper


# Each pin is li1 over a vertical track: a gate pad, a contact or a crossing widened to the track.
# CIN and COUT share the track at 8.97 um, so that stacked stages join with one met2 wire. The sixth
# item names the access contacts that the cell router keeps clear for the block's router.
PINS = [
    ("bit0", "A0", x(0), x(0), "pad", ((3, "west"),)),
    ("bit0", "B0", x(1), tp.vertical_track(2), "pad", ((3, "east"),)),
    ("bit0", "CIN", x(17), tp.vertical_track(19), "pad"),
    ("bit0", "SUM0", x(10) - STEP, tp.vertical_track(11), "p", ((5, "west"), "column")),
    ("bit1", "A1", x(0), x(0), "pad", ((3, "west"),)),
    ("bit1", "B1", x(1), tp.vertical_track(2), "pad", ((3, "east"),)),
    ("bit1", "COUT", x(16) + STEP, tp.vertical_track(19), "n", ((1, "east"), "column")),
    ("bit1", "SUM1", x(13) + STEP, tp.vertical_track(15), "p", ((5, "east"), "column")),
]
def draw():
    canvas = Canvas("dbfa_1", sites=SITES, rows=2)
    canvas.row_template(row=0)
    canvas.row_template(row=1, flipped=True)
    lower, upper = rows()
    drawing = rp.Drawing(canvas, [lower, upper])
    drawing.devices()
    rows_by_name = {lower.name: lower, upper.name: upper}
    rp.reserve_access(drawing, rows_by_name, PINS)
    metal = rp.route_cell(drawing, ORDER, GATE_TRACKS)
    rp.draw_pins(canvas, rows_by_name, metal, PINS)

    # run COUT's lane on to its pin's access contact
    rp.lane_port(canvas, upper, "COUT", 1, x(16) + STEP, tp.vertical_track(19) + rp.LANDING_X)
    return canvas
