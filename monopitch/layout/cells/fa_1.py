"""Full adder, 28-transistor mirror."""

import klayout.db as db

from monopitch.layout import pcells
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas

SITES = 18
HALF_LICON = pcells.LICON // 2
HALF_LI = 85
HALF_PAD = 135
POLY_TO_DIFF = 75            # poly.4

# met1 tracks, nm
T1, T2, T3, T4, T5 = tp.FREE_MET1_TRACKS
LANE_HALF = 70

# Landings sit a little off their tracks, so that landings on neighbouring tracks and the rails keep met1.2.
LANDING = {T1: 495, T2: 865, T3: 1190, T4: 1515, T5: 1885}
LANDING_X = HALF_LICON + pcells.MET1_ENCLOSE_END
LANDING_Y = HALF_LICON + pcells.MET1_ENCLOSE

# li1 heights
N_LI = (265, 595)
P_LI = (1785, 2115)
PAD_LI = (865, 1195)
P_JUMPER = (1445, 1615)

# li1 pins of A and B: the gate contact whose landing moves onto a vertical track, and that track
PIN_CONTACTS = (("A", "sA", tp.vertical_track(15)), ("B", "pB", tp.vertical_track(7)))

# Both strips put n and p transistors of one input on one gate column, as in every mirror adder.
# Gate centres are set by the gate contacts: 0.48 um apart, and 0.34 um clear of any li1 that
# crosses the contact row (the outputs COUTB and SUMB) or rises past it (the p-side jumpers).
# The sum gate's fingers are the kit's narrowest, in nm, to take load off CIN and COUTB. The carry gate's
# p fingers and the carry inverter's n finger are narrowed to speed the rising carry, at the cost of the
# falling carry, which has the margin.
CARRY = {
    "gates": ["iCB", "cA", "cB", "cC", "pA", "pB"],
    "nets": ["COUTB", "A", "B", "CIN", "A", "B"],
    "x": [570, 1050, 1530, 2210, 2690, 3170],
    "n": [420, 520, 520, 520, 520, 520],
    "p": [790, 650, 650, 650, 650, 650],
    "pads": [0, 0, 0, 0, 0, 0],
    "contacts": "cc-cccc",
    "targets": [None] * 7,
    "n_nodes": ["COUT", "VGND", "n1", "COUTB", "X", "VGND", "X"],
    "p_nodes": ["COUT", "VPWR", "p1", "COUTB", "XP", "VPWR", "XP"],
}
SUM = {
    "gates": ["qC", "qB", "qA", "sCB", "sB", "sC", "sA", "iSB"],
    "nets": ["CIN", "B", "A", "COUTB", "B", "CIN", "A", "SUMB"],
    "x": [4120, 4550, 4980, 5475, 6215, 6695, 7175, 7655],
    "n": [360, 360, 360, 360, 360, 360, 360, 520],
    "p": [420, 420, 420, 420, 420, 420, 420, 790],
    "pads": [-60, 0, 50, 60, 0, 0, 0, 0],
    "contacts": "ccccc--cc",
    "targets": [None, None, None, 5195, 5875, None, None, None, None],
    "n_nodes": ["VGND", "Z", "VGND", "Z", "SUMB", "m2", "m1", "VGND", "SUM"],
    "p_nodes": ["VPWR", "ZP", "VPWR", "ZP", "SUMB", "q2", "q1", "VPWR", "SUM"],
}


def strip_params(strip, shifts):
    pitches = [right - left for left, right in zip(strip["x"], strip["x"][1:])]
    return {
        "l": 0.15,
        "fingers": len(strip["x"]),
        "gaps": ",".join(f"{(pitch - tp.GATE_LENGTH) / 1000:.3f}" for pitch in pitches),
        "contacts": strip["contacts"],
        "shifts": ",".join(f"{shift / 1000:.3f}" for shift in shifts),
    }


def contact_centres(strip, left, shifts):
    shapes, _, _ = pcells.fet_shapes("nfet", 0.52, **strip_params(strip, shifts))
    cuts = iter(sorted(box.center().x + left for box in shapes["licon"]))
    return [next(cuts) if mark == "c" else None for mark in strip["contacts"]]


def place_strip(canvas, strip):
    """Place the n and p rows of one strip; return its contact centres."""
    left = strip["x"][0] - pcells.GATE_HALF - (pcells.LICON_TO_GATE + pcells.LICON + pcells.DIFF_ENCLOSE)

    # move contacts to their targets
    natural = contact_centres(strip, left, [0] * len(strip["contacts"]))
    shifts = [0 if target is None else target - centre for target, centre in zip(strip["targets"], natural)]
    params = strip_params(strip, shifts)

    # Draw each row at its narrowest finger, with the poly stretched to the gate contacts as at full width.
    n_base, p_base = min(strip["n"]), min(strip["p"])
    canvas.place("nfet", left, tp.NDIFF_BOTTOM, w=n_base / 1000,
                 poly_above=(600 + tp.NFET_MAX_FINGER - n_base) / 1000, **params)
    canvas.place("pfet", left, tp.PDIFF_TOP - p_base, w=p_base / 1000,
                 poly_below=(pcells.POLY_PAST_DIFF + tp.PFET_MAX_FINGER - p_base) / 1000, **params)
    right = left + pcells.fet_shapes("nfet", 0.52, **params)[0]["diff"][0].right
    widen_fingers(canvas, strip, left, right, n_base, p_base)
    return contact_centres(strip, left, shifts)


def widen_fingers(canvas, strip, left, right, n_base, p_base):
    """Widen the diffusion of each finger wider than its row, away from the contact rows."""
    xs = strip["x"]
    reach = pcells.GATE_HALF + pcells.DIFF_PAST_GATE
    for index, x in enumerate(xs):
        for side, base in (("n", n_base), ("p", p_base)):
            width = strip[side][index]
            if width == base:
                continue

            # Run on to a neighbour at least as wide, so that no notch is left between them (diff/tap.3).
            # Otherwise stop past the gate (poly.7) and clear of the narrower neighbour's poly (poly.4).
            wide = [0 <= k < len(xs) and strip[side][k] >= width for k in (index - 1, index + 1)]
            low = left if index == 0 else xs[index - 1] if wide[0] else x - reach
            high = right if index == len(xs) - 1 else xs[index + 1] if wide[1] else x + reach
            neighbours = [xs[k] for k in (index - 1, index + 1) if 0 <= k < len(xs) and strip[side][k] < width]
            if any(abs(x - other) < reach + POLY_TO_DIFF + pcells.GATE_HALF for other in neighbours):
                raise ValueError(f"fa_1: the widened finger at {x} nm is too close to a narrower one")
            if side == "n":
                bottom, top, implant = tp.NDIFF_BOTTOM + base, tp.NDIFF_BOTTOM + width, "nsdm"
            else:
                bottom, top, implant = tp.PDIFF_TOP - width, tp.PDIFF_TOP - base, "psdm"
            canvas.rect("diff", low, bottom, high, top)
            grow = pcells.IMPLANT_ENCLOSE
            canvas.rect(implant, low - grow, bottom - grow, high + grow, top + grow)
            if side == "p":
                grow = pcells.HVTP_ENCLOSE
                canvas.rect("hvtp", low - grow, bottom - grow, high + grow, top + grow)


def draw():
    canvas = Canvas("fa_1", sites=SITES)
    canvas.row_template()
    width = canvas.width

    # transistors
    carry = place_strip(canvas, CARRY)
    summed = place_strip(canvas, SUM)
    names = CARRY["gates"] + SUM["gates"]
    pads = dict(zip(names, [x + shift for strip in (CARRY, SUM) for x, shift in zip(strip["x"], strip["pads"])]))
    nets = dict(zip(names, CARRY["nets"] + SUM["nets"]))

    # gate contacts, one per gate, in the row between the diffusions
    canvas.rect("npc", 0, tp.NPC_BOTTOM, width, tp.NPC_TOP)
    reach = {name: list(PAD_LI) for name in names}
    for name, x in pads.items():
        canvas.rect("poly", x - HALF_PAD, PAD_LI[0], x + HALF_PAD, PAD_LI[1])
        canvas.rect("licon", x - HALF_LICON, tp.POLY_CONTACT_BOTTOM, x + HALF_LICON, tp.POLY_CONTACT_TOP)

    def land(x, track, cut=True):
        y = LANDING[track]
        if cut:
            canvas.place("via_row", x - LANDING_X, y - HALF_LICON, pair="li1-met1", length=2 * LANDING_X / 1000)
        else:
            canvas.rect("met1", x - LANDING_X, y - LANDING_Y, x + LANDING_X, y + LANDING_Y)

    def gate_landing(name, track, x=None):
        low, high = reach[name]
        reach[name] = [min(low, LANDING[track] - HALF_LICON), max(high, LANDING[track] + HALF_LICON)]
        land(pads[name] if x is None else x, track)

    def lane(x0, x1, track):
        canvas.rect("met1", min(x0, x1), track - LANE_HALF, max(x0, x1), track + LANE_HALF)

    def jog(x, low, high):
        """Join two landings on one column, filled to their width so no notch is left."""
        canvas.rect("met1", x - LANDING_X, LANDING[low], x + LANDING_X, LANDING[high])

    # inputs on their own met1 lanes, which are their pins
    lanes = {}
    moved = {gate: track_x for _, gate, track_x in PIN_CONTACTS}
    for net, track in (("A", T2), ("B", T3), ("CIN", T4)):
        members = [name for name in names if nets[name] == net]
        for name in members:
            gate_landing(name, track, moved.get(name))
        xs = [pads[name] for name in members]
        lane(min(xs), max(xs), track)
        lanes[net] = db.Box(min(xs), track - LANE_HALF, max(xs), track + LANE_HALF)
        label_x = next(tp.vertical_track(k) for k in range(SITES) if tp.vertical_track(k) > min(xs))
        canvas.label(net, "met1.label", label_x, track)

    # Widen the li1 of the moved landings of A and B from their gate contacts, as their li1 pins.
    # The poly pads keep poly.2 to their neighbours only where they stand, so the landing moves instead.
    for net, gate, track_x in PIN_CONTACTS:
        x, (low, high) = pads[gate], reach[gate]
        canvas.rect("li1", min(x, track_x) - HALF_LI, low, max(x, track_x) + HALF_LI, high)
        canvas.pin(net, "li1", track_x - HALF_LI, low, track_x + HALF_LI, high)

    # Drop CIN to the lowest track between the uncontacted diffusions of the sum stack, and widen its
    # foot over the nearest vertical track so that a router can land there too.
    cin_track = max(tp.vertical_track(k) for k in range(SITES) if tp.vertical_track(k) <= pads["sC"])
    reach["sC"][0] = LANDING[T1] - HALF_LICON
    canvas.pin("CIN", "li1", cin_track - HALF_LI, LANDING[T1] - HALF_LICON, pads["sC"] + HALF_LI,
               LANDING[T1] + HALF_LICON, label_x=cin_track)

    # diffusion columns to the rails
    for sides, strip in ((carry, CARRY), (summed, SUM)):
        for x, n_net, p_net in zip(sides, strip["n_nodes"], strip["p_nodes"]):
            if n_net == "VGND":
                canvas.rect("li1", x - HALF_LI, 0, x + HALF_LI, N_LI[1])
            if p_net == "VPWR":
                canvas.rect("li1", x - HALF_LI, P_LI[0], x + HALF_LI, tp.ROW_HEIGHT)

    # inverted carry and sum, each joined from n to p across the contact row
    coutb, sumb = carry[3], summed[4]
    for x in (coutb, sumb):
        canvas.rect("li1", x - HALF_LI, N_LI[0], x + HALF_LI, P_LI[1])

    # outputs at the cell ends, each on a vertical track outside its diffusion
    cout_x, sum_x = tp.vertical_track(0), tp.vertical_track(SITES - 1)
    for track_x, contact_x, net in ((cout_x, carry[0], "COUT"), (sum_x, summed[-1], "SUM")):
        canvas.pin(net, "li1", track_x - HALF_LI, N_LI[0], track_x + HALF_LI, P_LI[1])
        for low, high in (N_LI, P_LI):
            canvas.rect("li1", min(track_x, contact_x) - HALF_LI, low, max(track_x, contact_x) + HALF_LI, high)

    # n-side jumpers on the lowest track
    jumpers = ((carry[4], carry[6], "cC"), (summed[1], summed[3], "qC"))
    for left, right, _ in jumpers:
        land(left, T1)
        land(right, T1)
        lane(left, right, T1)

    # p-side jumpers in li1 under the p contacts
    # Each drop from a left contact steps right until it clears the raised CIN contact beside it.
    for left, right, neighbour in jumpers:
        drop = max(left, pads[neighbour] + 2 * HALF_LI + 170)
        canvas.rect("li1", left - HALF_LI, P_LI[0], drop + HALF_LI, P_LI[1])
        canvas.rect("li1", drop - HALF_LI, P_JUMPER[0], drop + HALF_LI, P_LI[1])
        canvas.rect("li1", right - HALF_LI, P_JUMPER[0], right + HALF_LI, P_LI[1])
        canvas.rect("li1", drop - HALF_LI, P_JUMPER[0], right + HALF_LI, P_JUMPER[1])

    # inverted carry to the carry inverter in li1 under the p contacts, and to the sum gate on the highest track
    reach["iCB"][1] = P_JUMPER[1]
    canvas.rect("li1", pads["iCB"] - HALF_LI, P_JUMPER[0], coutb + HALF_LI, P_JUMPER[1])
    gate_landing("sCB", T5)
    land(coutb, T5)
    lane(coutb, pads["sCB"], T5)

    # Land the inverted sum one step right of its column, clear of the sum gate's landing.
    sumb_landing = pads["sCB"] + 2 * LANDING_X + 140
    canvas.rect("li1", sumb - HALF_LI, P_LI[0], sumb_landing + HALF_LI, P_LI[1])
    land(sumb_landing, T5)
    gate_landing("iSB", T4)
    land(pads["iSB"], T5, cut=False)
    jog(pads["iSB"], T4, T5)
    lane(sumb_landing, pads["iSB"], T5)

    # gate contact li1, stretched to every landing
    for name, (low, high) in reach.items():
        x = pads[name]
        canvas.rect("li1", x - HALF_LI, low, x + HALF_LI, high)

    if pads["iCB"] - HALF_LI < cout_x + HALF_LI + 170 or pads["iSB"] + HALF_LI > sum_x - HALF_LI - 170:
        raise ValueError("fa_1: an end gate contact is closer than li.3 to its output pin")

    # Each input's port is its whole met1, the lane with its landings, so that the landing around the
    # contact in its li1 pin is not an obstruction to the router's contact there.
    metal = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("met1"))).merged()
    for box in lanes.values():
        canvas.cell.shapes(canvas.layer("met1.pin")).insert(metal.interacting(db.Region(box)))
    return canvas
