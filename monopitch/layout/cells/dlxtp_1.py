"""Latch, transparent while GATE is high."""

from dataclasses import dataclass

from monopitch.layout import rowplan as rp
from monopitch.layout.cell import Canvas
from monopitch.layout.rowplan import Row, Strip

SITES = 13
START = 590
CROSS = rp.CROSS


def x(slot):
    return rp.slot_x(START, slot)


@dataclass
class Latch:
    """One latch: its clock pin, the clock nets high and low while it is open, and its strips.

    The main strip holds the input inverter, both clocked inverters and the loop inverter, and the short
    strip holds the clock inverter and the output inverter. Widths are in nm, and order is the routing
    order, one under which the negotiation settles.
    """
    name: str
    pin: str
    open_high: str
    open_low: str
    main: tuple
    short: tuple
    order: list

    @property
    def local(self):
        return self.open_low if self.pin == self.open_high else self.open_high


def stage_strips(first_out, last_out, widths):
    """The n and p strips of slots 0 to 7, which both stages give the same nodes."""
    return [
        Strip("n", 0, [first_out, "VGND", "n1", "s", "n2", "VGND", last_out], widths[0], cross=("np", "np")),
        Strip("p", 0, [first_out, "VPWR", "p1", "s", "p2", "VPWR", last_out], widths[1], cross=("np", "np")),
    ]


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
    strips = stage_strips(first_out, last_out, widths)
    slots = [rp.slot_x(start, slot) for slot in range(6)]
    return gates, sides, strips, [(slots[3], slots[4])], [(low, [slots[2], slots[5]])]


def outer_clocked_stage(start, first, data, high, low, loop, last, widths):
    """Slots 0 to 7 of a static latch with the clock devices at the rails: gates, one-sided slots and strips.

    The clocked inverters put their data devices next to s, so s is one contact between two gates on each
    strip, and the diffusion that runs past a one-sided clock slot is a series node or a supply. The high
    pads are at slots 1 and 6 and the low pads at slots 2 and 5.
    """
    (first_gate, first_out), (last_gate, last_out) = first, last
    gates = [first_gate, high, low, data, loop, low, high, last_gate]
    sides = {1: "n", 2: "p", 5: "n", 6: "p"}
    strips = stage_strips(first_out, last_out, widths)
    return gates, sides, strips


def rows(latch):
    """The latch row: the clocked stage, then a strip of the clock inverter and the output inverter."""
    gates, sides, strips = outer_clocked_stage(START, ("D", "db"), "db", latch.open_high, latch.open_low, "l",
                                               ("s", "l"), latch.main)
    gates += [None, latch.pin, "l"]

    # join s's p contact to the loop inverter's gate in li1
    jumpers = [("s", [x(3) + rp.STEP, x(7)])]
    short_n, short_p = latch.short
    strips += [
        Strip("n", 9, [latch.local, "VGND", "Q"], short_n, cross=("", "np")),
        Strip("p", 9, [latch.local, "VPWR", "Q"], short_p, cross=("", "np")),
    ]
    return Row("latch", gates, strips, start=START, sides=sides, jumpers=jumpers)


def gate_tracks(latch):
    """One track for the gate pads of each net, so that the nets along the row keep apart.

    With tracks 3 and then 2 open to every net, no routing order settles: the loop node's crossing at
    slot 7.75 then finds no landing, or the clock nets, s and l close each other in. The clock pin falls
    back to track 2 beside D's access contact, and l takes track 4 first, which keeps its met2 clear of
    Q's column.
    """
    return {"*": (3, 2), "D": (2,), "db": (3,), "s": (2,), "l": (4, 3), latch.pin: (3, 2), latch.local: (2,)}


def pins(latch):
    """D on the input inverter's gate, the clock pin on the clock inverter's gate and Q on its crossing.

    D and Q name the access contacts that the cell router keeps clear for the block's router.
    """
    return [
        ("latch", "D", x(0), x(0) + 100, "pad", ((4, "west"),)),
        ("latch", latch.pin, x(9), x(9) - 80, "pad"),
        ("latch", "Q", x(10) + CROSS, x(10) + CROSS, "cross", ((1, "west"), "column")),
    ]


def draw_latch(latch):
    canvas = Canvas(latch.name, sites=SITES)
    canvas.row_template()
    row = rows(latch)
    drawing = rp.Drawing(canvas, [row])
    drawing.devices()
    rp.reserve_access(drawing, {row.name: row}, pins(latch))
    metal = rp.route_cell(drawing, latch.order, gate_tracks(latch))
    rp.draw_pins(canvas, {row.name: row}, metal, pins(latch))
    return canvas


LATCH = Latch("dlxtp_1", "GATE", open_high="GATE", open_low="gn", main=(360, 790), short=(520, 790),
              order=["gn", "GATE", "db"])


def draw():
    return draw_latch(LATCH)
