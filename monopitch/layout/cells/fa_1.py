"""Full adder, 28-transistor mirror."""

from monopitch.layout import pcells
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas

SITES = 19
HALF_LICON = pcells.LICON // 2
HALF_LI = 85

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

# Two diffusion strips share one row of gate columns, n below and p above, as in every mirror adder.
# Each gate: (name, gate net, n drain side net, pitch to the next gate in nm).
CARRY = {
    "start": 650,
    "gates": ["iCB", "cA", "cB", "cC", "pA", "pB"],
    "nets": ["COUTB", "A", "B", "CIN", "A", "B"],
    "pitches": [480, 480, 680, 580, 480],
    "shifts": [0, 0, 0, 0, 50, 0, 0],
    "contacts": "cc-cccc",
    "n_nodes": ["COUT", "VGND", "n1", "COUTB", "X", "VGND", "X"],
    "p_nodes": ["COUT", "VPWR", "p1", "COUTB", "XP", "VPWR", "XP"],
}
SUM = {
    "gates": ["qC", "qB", "qA", "sCB", "sB", "sC", "sA", "iSB"],
    "nets": ["CIN", "B", "A", "COUTB", "B", "CIN", "A", "SUMB"],
    "pitches": [580, 480, 580, 680, 480, 480, 480],
    "shifts": [0, 50, 0, -50, 0, 0, 0, 0, 0],
    "contacts": "ccccc--cc",
    "n_nodes": ["VGND", "Z", "VGND", "Z", "SUMB", "m2", "m1", "VGND", "SUM"],
    "p_nodes": ["VPWR", "ZP", "VPWR", "ZP", "SUMB", "q2", "q1", "VPWR", "SUM"],
}
END = 340
BREAK = 270


def columns(strip, start):
    """Gate centres and contact centres (None where uncontacted) of one strip, and its PCell parameters."""
    gates = [start]
    for pitch in strip["pitches"]:
        gates.append(gates[-1] + pitch)
    left = start - pcells.GATE_HALF - (pcells.LICON_TO_GATE + pcells.LICON + pcells.DIFF_ENCLOSE)
    params = {
        "l": 0.15,
        "fingers": len(gates),
        "gaps": ",".join(f"{(pitch - tp.GATE_LENGTH) / 1000:.3f}" for pitch in strip["pitches"]),
        "contacts": strip["contacts"],
        "shifts": ",".join(f"{shift / 1000:.3f}" for shift in strip["shifts"]),
    }
    shapes, _, _ = pcells.fet_shapes("nfet", 0.52, **params)
    cuts = iter(sorted(box.center().x + left for box in shapes["licon"]))
    sides = [next(cuts) if mark == "c" else (gates[max(index - 1, 0)] + gates[min(index, len(gates) - 1)]) // 2
             for index, mark in enumerate(strip["contacts"])]
    return gates, sides, left, params


def draw():
    canvas = Canvas("fa_1", sites=SITES)
    canvas.row_template()
    width = canvas.width

    carry_gates, carry_sides, carry_left, carry_params = columns(CARRY, CARRY["start"])
    sum_start = carry_gates[-1] + END + BREAK + END
    sum_gates, sum_sides, sum_left, sum_params = columns(SUM, sum_start)
    gates = dict(zip(CARRY["gates"] + SUM["gates"], carry_gates + sum_gates))
    nets = dict(zip(CARRY["gates"] + SUM["gates"], CARRY["nets"] + SUM["nets"]))
    carry_side = dict(enumerate(carry_sides))
    sum_side = dict(enumerate(sum_sides))

    # transistors
    for left, params in ((carry_left, carry_params), (sum_left, sum_params)):
        canvas.place("nfet", left, tp.NDIFF_BOTTOM, w=0.52, poly_above=0.6, **params)
        canvas.place("pfet", left, tp.PDIFF_TOP - tp.PFET_MAX_FINGER, w=0.79, **params)

    # gate contacts, one per gate, in the row between the diffusions
    canvas.rect("npc", 0, tp.NPC_BOTTOM, width, tp.NPC_TOP)
    reach = {name: list(PAD_LI) for name in gates}

    def pad(name):
        x = gates[name]
        canvas.rect("poly", x - 135, PAD_LI[0], x + 135, PAD_LI[1])
        canvas.rect("licon", x - HALF_LICON, tp.POLY_CONTACT_BOTTOM, x + HALF_LICON, tp.POLY_CONTACT_TOP)

    for name in gates:
        pad(name)

    def land(x, track, cut=True):
        y = LANDING[track]
        if cut:
            canvas.rect("mcon", x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON)
        canvas.rect("met1", x - LANDING_X, y - LANDING_Y, x + LANDING_X, y + LANDING_Y)

    def gate_landing(name, track):
        low, high = reach[name]
        reach[name] = [min(low, LANDING[track] - HALF_LICON), max(high, LANDING[track] + HALF_LICON)]
        land(gates[name], track)

    def lane(x0, x1, track):
        canvas.rect("met1", min(x0, x1), track - LANE_HALF, max(x0, x1), track + LANE_HALF)

    # inputs on their own met1 lanes
    lanes = {"A": T2, "B": T3, "CIN": T4}
    for net, track in lanes.items():
        members = [name for name in gates if nets[name] == net]
        for name in members:
            gate_landing(name, track)
        xs = [gates[name] for name in members]
        lane(min(xs), max(xs), track)
        canvas.rect("met1.pin", min(xs), track - LANE_HALF, max(xs), track + LANE_HALF)
        label_x = next(tp.vertical_track(k) for k in range(SITES) if tp.vertical_track(k) > min(xs))
        canvas.label(net, "met1.label", label_x, track)
        canvas.pins.setdefault(net, []).append(("met1", None))

    # CIN reaches down to the lowest track too, between uncontacted diffusions
    reach["sC"][0] = LANDING[T1] - HALF_LICON

    # diffusion columns to rails and outputs
    def rail_columns(sides, n_nodes, p_nodes):
        for x, n_net, p_net in zip(sides, n_nodes, p_nodes):
            if n_net == "VGND":
                canvas.rect("li1", x - HALF_LI, 0, x + HALF_LI, N_LI[1])
            if p_net == "VPWR":
                canvas.rect("li1", x - HALF_LI, P_LI[0], x + HALF_LI, tp.ROW_HEIGHT)

    rail_columns(carry_sides, CARRY["n_nodes"], CARRY["p_nodes"])
    rail_columns(sum_sides, SUM["n_nodes"], SUM["p_nodes"])

    def vertical(x):
        canvas.rect("li1", x - HALF_LI, N_LI[0], x + HALF_LI, P_LI[1])

    coutb, sumb = carry_side[3], sum_side[4]
    vertical(coutb)
    vertical(sumb)

    # outputs at the cell ends, each on a vertical track outside its diffusion
    cout_x, sum_x = tp.vertical_track(0), tp.vertical_track(SITES - 1)
    for track_x, contact_x, net in ((cout_x, carry_side[0], "COUT"), (sum_x, sum_side[8], "SUM")):
        canvas.pin(net, "li1", track_x - HALF_LI, N_LI[0], track_x + HALF_LI, P_LI[1])
        for low, high in (N_LI, P_LI):
            canvas.rect("li1", min(track_x, contact_x) - HALF_LI, low, max(track_x, contact_x) + HALF_LI, high)

    # n-side jumpers on the lowest track
    for left, right in ((carry_side[4], carry_side[6]), (sum_side[1], sum_side[3])):
        land(left, T1)
        land(right, T1)
        lane(left, right, T1)

    # p-side jumpers in li1 between the gate contacts and the p contacts
    for left, right in ((carry_side[4], carry_side[6]), (sum_side[1], sum_side[3])):
        for x in (left, right):
            canvas.rect("li1", x - HALF_LI, P_JUMPER[0], x + HALF_LI, P_LI[1])
        canvas.rect("li1", left - HALF_LI, P_JUMPER[0], right + HALF_LI, P_JUMPER[1])

    # carry into the sum gate and the carry inverter on the highest track
    gate_landing("sCB", T5)
    land(coutb, T5)
    gate_landing("iCB", T3)
    lane(gates["iCB"], gates["sCB"], T5)
    canvas.rect("met1", gates["iCB"] - LANE_HALF, T3, gates["iCB"] + LANE_HALF, T5)
    land(gates["iCB"], T5, cut=False)

    # inverted sum into the sum inverter on the lowest track
    land(sumb, T1)
    gate_landing("iSB", T2)
    lane(sumb, gates["iSB"], T1)
    # Fill the jog to the landing width, because the two landings are closer than met1.2 allows.
    canvas.rect("met1", gates["iSB"] - LANDING_X, T1, gates["iSB"] + LANDING_X, T2)
    land(gates["iSB"], T1, cut=False)

    # gate contact li1, stretched to every landing
    for name, (low, high) in reach.items():
        x = gates[name]
        canvas.rect("li1", x - HALF_LI, low, x + HALF_LI, high)

    if sum_x - sum_side[8] < 0 or gates["iSB"] + 340 > width:
        raise ValueError("fa_1 does not fit its sites")
    return canvas
