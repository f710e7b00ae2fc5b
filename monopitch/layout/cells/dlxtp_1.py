"""Latch, transparent while GATE is high."""

from dataclasses import dataclass

from monopitch.layout import rowplan as rp
from monopitch.layout.cell import Canvas
from monopitch.layout.rowplan import Row, Strip

SITES = 13
START = 590
STEP = rp.STEP
CROSS = rp.CROSS
GATE_TRACKS = {"*": (3, 2)}


def x(slot):
    return rp.slot_x(START, slot)


@dataclass
class Latch:
    """One latch: its clock pin, the clock nets high and low while it is open, and its strips.

    The main strip holds the input inverter, both clocked inverters and either the loop inverter
    (loop_in_main) or the output inverter; the short strip holds the clock inverter and the other one.
    Widths are in nm, and order is the routing order, one under which the negotiation settles.
    """
    name: str
    pin: str
    open_high: str
    open_low: str
    loop_in_main: bool
    main: tuple
    short: tuple
    order: list

    @property
    def local(self):
        return self.open_low if self.pin == self.open_high else self.open_high


def rows(latch):
    """The latch row.

    The clocked inverters put their clock devices next to the storage node s. The clock device of each
    side has its own one-sided slot, because a clocked inverter takes opposite clock nets on its n and
    p sides and the gate contacts cannot be staggered.
    """
    high, low, local = latch.open_high, latch.open_low, latch.local
    sides = {2: "p", 3: "n", 4: "p", 5: "n"}
    joins = [(x(3), x(4))]
    links = [(low, [x(2), x(5)])]
    if latch.loop_in_main:
        gates = ["D", "db", low, high, high, low, "l", "s", None, latch.pin, "l"]
        ends = ("l", [local, "Q"])
        links.append(("l", [x(6), x(7) + CROSS]))
    else:
        gates = ["D", "db", low, high, high, low, "l", "l", None, "s", latch.pin]
        ends = ("Q", ["l", local])
        joins.append((x(6), x(7)))
    main_n, main_p = latch.main
    short_n, short_p = latch.short
    strips = [
        Strip("n", 0, ["db", "VGND", "n1", "s", "n2", "VGND", ends[0]], main_n, cross=("np", "np")),
        Strip("p", 0, ["db", "VPWR", "p1", "s", "p2", "VPWR", ends[0]], main_p, cross=("np", "np")),
        Strip("n", 9, [ends[1][0], "VGND", ends[1][1]], short_n, cross=("", "np")),
        Strip("p", 9, [ends[1][0], "VPWR", ends[1][1]], short_p, cross=("", "np")),
    ]
    return Row("latch", gates, strips, start=START, joins=joins, sides=sides, links=links)


def prefer(latch):
    """Land the clock nets on the pads nearest their other terminals."""
    return {latch.open_low: [x(5)], latch.open_high: [x(4)]}


def pins(latch):
    """D on the input inverter's gate, the clock pin on the clock inverter's gate and Q on its crossing.

    Q's crossing between the strips lies off the tracks, so its li1 reaches the track on its left in the
    band below the p contacts.
    """
    if latch.loop_in_main:
        return [
            ("latch", "D", x(0), x(0) + 100, "pad"),
            ("latch", latch.pin, x(9), x(9) - 80, "pad"),
            ("latch", "Q", x(10) + CROSS, x(10) + CROSS, "cross"),
        ]
    return [
        ("latch", "D", x(0), x(0) + 100, "pad"),
        ("latch", latch.pin, x(10), x(10) - 100, "pad"),
        ("latch", "Q", x(7) + CROSS, x(7) + CROSS - 400, "jumper"),
    ]


def draw_latch(latch):
    canvas = Canvas(latch.name, sites=SITES)
    canvas.row_template()
    row = rows(latch)
    drawing = rp.Drawing(canvas, [row])
    drawing.devices()
    metal = rp.route_cell(drawing, latch.order, GATE_TRACKS, prefer=prefer(latch))
    rp.draw_pins(canvas, {row.name: row}, metal, pins(latch))
    return canvas


LATCH = Latch("dlxtp_1", "GATE", open_high="GATE", open_low="gn", loop_in_main=True,
              main=(420, 550), short=(420, 790), order=["s", "db", "l"])


def draw():
    return draw_latch(LATCH)
