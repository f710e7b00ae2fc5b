"""Latch, transparent while GATE is high."""

from dataclasses import dataclass

from monopitch.layout import rowplan as rp
from monopitch.layout.cell import Canvas
from monopitch.layout.rowplan import Row, Strip

SITES = 13
START = 590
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


def clocked_stage(start, first, data, high, low, loop, last, widths):
    """Slots 0 to 7 of a static latch that starts at start: gates, one-sided slots, strips, joins and jumpers.

    first and last are (gate, output) of the inverters at slots 0 and 7, data is the gate of the clocked
    input inverter and high and low are the clock nets high and low while the latch is open. The clocked
    inverters put their clock devices next to the storage node s, and the loop node drives the feedback.
    The clock device of each side has its own one-sided slot, because a clocked inverter takes opposite
    clock nets on its n and p sides and the gate contacts cannot be staggered.
    """
    (first_gate, first_out), (last_gate, last_out) = first, last
    gates = [first_gate, data, low, high, high, low, loop, last_gate]
    sides = {2: "p", 3: "n", 4: "p", 5: "n"}
    strips = [
        Strip("n", 0, [first_out, "VGND", "n1", "s", "n2", "VGND", last_out], widths[0], cross=("np", "np")),
        Strip("p", 0, [first_out, "VPWR", "p1", "s", "p2", "VPWR", last_out], widths[1], cross=("np", "np")),
    ]
    slots = [rp.slot_x(start, slot) for slot in range(6)]
    return gates, sides, strips, [(slots[3], slots[4])], [(low, [slots[2], slots[5]])]


def rows(latch):
    """The latch row: the clocked stage, then a strip of the clock inverter and the loop or output inverter."""
    last = ("s", "l") if latch.loop_in_main else ("l", "Q")
    gates, sides, strips, joins, jumpers = clocked_stage(START, ("D", "db"), "db", latch.open_high, latch.open_low,
                                                         "l", last, latch.main)
    if latch.loop_in_main:
        gates += [None, latch.pin, "l"]
        ends = [latch.local, "Q"]
        jumpers.append(("l", [x(6), x(7) + CROSS]))
    else:
        gates += [None, "s", latch.pin]
        ends = ["l", latch.local]
        joins.append((x(6), x(7)))
    short_n, short_p = latch.short
    strips += [
        Strip("n", 9, [ends[0], "VGND", ends[1]], short_n, cross=("", "np")),
        Strip("p", 9, [ends[0], "VPWR", ends[1]], short_p, cross=("", "np")),
    ]
    return Row("latch", gates, strips, start=START, joins=joins, sides=sides, jumpers=jumpers)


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
              main=(520, 790), short=(520, 790), order=["s", "db", "l"])


def draw():
    return draw_latch(LATCH)
