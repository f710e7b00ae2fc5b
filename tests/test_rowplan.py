"""Row plans and the grid router."""

import klayout.db as db
import pytest

from monopitch.layout import rowplan as rp
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas


def report(text):
    print(f"rowplan: {text}", flush=True)


def empty_grid(columns=60):
    row = rp.Row("row", [], [])
    return rp.Grid([row], 0, columns, columns * rp.FINE), row


# spacing between nets
@pytest.mark.parametrize("gap, clashes", [(139, 1), (140, 0)])
def test_other_net_spacing_limit(gap, clashes):
    grid, _ = empty_grid()
    grid.add(1, (1000, 500, 1200, 640), "A")
    found = grid.clashes(1, (1200 + gap, 500, 1500, 640), "B")
    report(f"met1 of B {gap} nm from A: {found} clashes")
    assert found == clashes


def test_own_net_never_clashes():
    grid, _ = empty_grid()
    grid.add(2, (1000, 500, 1200, 640), "A")
    assert grid.clashes(2, (1210, 500, 1500, 640), "A") == 0
    report("met2 of A 10 nm from A: no clash")


def test_fixed_metal_cannot_be_crossed():
    grid, _ = empty_grid()
    grid.add(1, (1000, 500, 1200, 640), "A", fixed=True)
    assert grid.clashes(1, (1100, 500, 1500, 640), "B") is None
    report("met1 over fixed met1 of another net: refused")


def test_metal_past_the_cell_edge_is_refused():
    grid, _ = empty_grid(columns=20)
    assert grid.clashes(1, (rp.EDGE - 5, 500, 800, 640), "A") is None
    assert grid.clashes(1, (rp.EDGE, 500, 800, 640), "A") == 0
    report(f"metal {rp.EDGE - 5} nm from the edge refused, {rp.EDGE} nm accepted")


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_violations_across_buckets_in_both_orders(first, second):
    grid, _ = empty_grid()
    boxes = {"A": (1300, 500, 1430, 640), "B": (1560, 500, 1700, 640)}
    grid.add(2, boxes[first], first)
    grid.add(2, boxes[second], second)
    found = {net for net, _, _ in grid.violations()}
    report(f"{first} then {second}, 130 nm apart across a bucket edge: {sorted(found)}")
    assert found == {"A", "B"}


def test_no_violation_at_the_limit():
    grid, _ = empty_grid()
    grid.add(2, (1300, 500, 1430, 640), "A")
    grid.add(2, (1570, 500, 1700, 640), "B")
    assert grid.violations() == set()
    report("140 nm apart: no violation")


# routing
def test_route_goes_round_fixed_metal():
    grid, row = empty_grid()
    level = grid.level(row, 3)
    wall = (grid.x(20) - 200, grid.y(level) - 200, grid.x(20) + 200, grid.y(level) + 200)
    grid.add(1, wall, "B", fixed=True)
    path = grid.route("A", {(10, level, 1)}, {(30, level, 1)})
    layers = {node[2] for node in path}
    report(f"path of {len(path)} nodes around a fixed block on track 3, layers {sorted(layers)}")
    assert path[0] == (10, level, 1) and path[-1] == (30, level, 1)
    assert 2 in layers or any(node[1] != level for node in path)


def test_route_reports_no_path():
    grid, row = empty_grid()
    level = grid.level(row, 3)
    grid.add(1, (0, 0, grid.width, tp.ROW_HEIGHT), "B", fixed=True)
    assert grid.route("A", {(10, level, 1)}, {(30, level, 1)}) is None
    report("path through fixed metal of another net: none")


def test_runs():
    assert rp.runs([1, 2, 3, 5, 6, 9]) == [(1, 3), (5, 6), (9, 9)]
    assert rp.runs([]) == []
    report("runs of 1 2 3 5 6 9: (1, 3) (5, 6) (9, 9)")


# plans
def test_li1_joining_two_nets_is_refused():
    features = rp.Features()
    a = features.add("A", None, 100, (2,), "pad")
    b = features.add("B", None, 700, (2,), "pad")
    with pytest.raises(rp.PlanError, match="li1 joins A and B") as error:
        features.union(a, b)
    report(f"join of A and B: {error.value}")


def test_strip_without_enough_gates_is_refused():
    canvas = Canvas("plan", sites=6)
    canvas.row_template()
    row = rp.Row("row", ["A", None], [rp.Strip("n", 0, ["VGND", "Y", "VGND"])], start=500)
    drawing = rp.Drawing(canvas, [row])
    with pytest.raises(rp.PlanError, match="no gate for every finger") as error:
        drawing.devices()
    report(f"two fingers over one gate: {error.value}")


# one-sided gates
def one_sided_row(sides, n_nodes=("VGND", "X", "Y")):
    gates = ["A", "B", "C"]
    strips = [rp.Strip("n", 0, list(n_nodes)), rp.Strip("p", 0, ["VPWR", "Z", "Y"])]
    return rp.Row("row", gates, strips, start=500, sides=sides)


def test_strip_runs_past_a_gate_of_the_other_side():
    canvas = Canvas("plan", sites=6)
    canvas.row_template()
    row = one_sided_row({1: "n"})
    drawing = rp.Drawing(canvas, [row])
    drawing.devices()
    p_contacts = [item[2] for item in drawing.features.items if item[4] == "p"]
    report(f"p strip over slots 0 and 2 past the n-only slot 1: p contacts at {p_contacts}")
    assert p_contacts == [row.gate_x(2) + rp.STEP]


def test_strip_over_a_gate_of_the_other_side_is_refused():
    canvas = Canvas("plan", sites=6)
    canvas.row_template()
    drawing = rp.Drawing(canvas, [one_sided_row({1: "p"}, ("VGND", "X", "W", "Y"))])
    with pytest.raises(rp.PlanError, match="no gate for every finger") as error:
        drawing.devices()
    report(f"n strip of three fingers over a p-only slot: {error.value}")


# jumpers onto gate pads
def test_jumper_joins_pads_of_one_net():
    canvas = Canvas("plan", sites=8)
    canvas.row_template()
    row = rp.Row("row", ["A", "B", "A"], [], start=500, jumpers=[("A", [rp.slot_x(500, 0), rp.slot_x(500, 2)])])
    drawing = rp.Drawing(canvas, [row])
    drawing.devices()
    roots = {drawing.features.find(index) for index, item in enumerate(drawing.features.items) if item[0] == "A"}
    report(f"two pads of A joined below the p contacts: {len(roots)} terminal")
    assert len(roots) == 1


def test_jumper_to_a_pad_of_another_net_is_refused():
    canvas = Canvas("plan", sites=8)
    canvas.row_template()
    row = rp.Row("row", ["A", "B", "A"], [], start=500, jumpers=[("A", [rp.slot_x(500, 0), rp.slot_x(500, 1)])])
    drawing = rp.Drawing(canvas, [row])
    with pytest.raises(rp.PlanError, match="on no gate pad, p contact or crossing of A") as error:
        drawing.devices()
    report(f"jumper of A onto the pad of B: {error.value}")


# preferred landings
@pytest.mark.parametrize("wanted", [0, 2])
def test_preferred_landing_is_taken(wanted):
    canvas = Canvas("plan", sites=8)
    canvas.row_template()
    xs = [rp.slot_x(500, slot) for slot in range(4)]
    row = rp.Row("row", ["A", "B", "A", "B"], [], start=500, jumpers=[("A", [xs[0], xs[2]]), ("B", [xs[1], xs[3]])])
    drawing = rp.Drawing(canvas, [row])
    drawing.devices()
    drawing.features.add("A", row, xs[3] + rp.CROSS, (1, 2, 3, 4, 5), "cross")
    metal = rp.route_cell(drawing, ["A"], {"*": (3,)}, prefer={"A": [xs[wanted]]})
    box = metal["A"][1].bbox()
    report(f"A preferred at x = {xs[wanted]}: met1 from {box.left} to {box.right}")
    assert box.left < xs[wanted] < box.right
    assert box.left > xs[wanted] - rp.PITCH


# access contacts of pins
def pin_row():
    canvas = Canvas("plan", sites=8)
    canvas.row_template()
    row = rp.Row("row", ["A", "B"], [], start=500)
    return canvas, row


@pytest.mark.parametrize("side, west, east", [("east", 690 - rp.LANDING_X, 690 + rp.ESCAPE),
                                              ("west", 690 - rp.ESCAPE, 690 + rp.LANDING_X)])
def test_access_holds_the_landing_and_its_escape(side, west, east):
    canvas, row = pin_row()
    drawing = rp.Drawing(canvas, [row])
    rp.reserve_access(drawing, {"row": row}, [("row", "A", 500, 690, "pad", ((3, side),))])
    boxes = [box for layer, box, net in drawing.fixed if net == "A" and layer == 1]
    report(f"access of A on track 3 to the {side}: {boxes}")
    assert (690 - rp.LANDING_X, 1190 - rp.LANDING_Y, 690 + rp.LANDING_X, 1190 + rp.LANDING_Y) in boxes
    assert (west, 1190 - rp.LANE_HALF, east, 1190 + rp.LANE_HALF) in boxes


def test_access_in_a_flipped_row_keeps_its_track():
    canvas, row = pin_row()
    row.flipped, row.base = True, tp.ROW_HEIGHT
    drawing = rp.Drawing(canvas, [row])
    rp.reserve_access(drawing, {"row": row}, [("row", "A", 500, 690, "n", ((1, "west"),))])
    heights = {(box[1] + box[3]) // 2 for _, box, _ in drawing.fixed}
    report(f"track 1 of a flipped upper row: centre heights {heights}")
    assert heights == {2 * tp.ROW_HEIGHT - 510}


@pytest.mark.parametrize("item", [(6, "east"), (3, "north"), (0, "west"), "row", (3,)])
def test_access_on_no_free_track_or_side_is_refused(item):
    canvas, row = pin_row()
    drawing = rp.Drawing(canvas, [row])
    with pytest.raises(rp.PlanError, match="names no free track and side") as error:
        rp.reserve_access(drawing, {"row": row}, [("row", "A", 500, 690, "pad", (item,))])
    report(f"access {item}: {error.value}")


@pytest.mark.parametrize("track, bottom, top", [(2, 765, 1195), (3, 865, 1275), (4, 865, 1615)])
def test_pin_covers_the_contact_of_its_access_track(track, bottom, top):
    canvas, row = pin_row()
    rp.draw_pins(canvas, {"row": row}, {}, [("row", "A", 500, 690, "pad", ((track, "east"),))])
    pin = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("li1.pin"))).bbox()
    report(f"pin of A with access on track {track}: li1.pin from {pin.bottom} to {pin.top}")
    assert (pin.left, pin.bottom, pin.right, pin.top) == (605, bottom, 775, top)


def test_pin_without_access_keeps_its_band():
    canvas, row = pin_row()
    rp.draw_pins(canvas, {"row": row}, {}, [("row", "A", 500, 690, "pad")])
    pin = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("li1.pin"))).bbox()
    report(f"pin of A without access: li1.pin from {pin.bottom} to {pin.top}")
    assert (pin.bottom, pin.top) == rp.PAD_LI


# the cell's own contacts in a pin move onto its track (design review S10)
def contact_row(offset):
    """A pin row with the cell's own contact of A at track 3's landing, offset from A's track at 690 nm."""
    canvas, row = pin_row()
    x = 690 + offset
    canvas.place("via_row", x - rp.LANDING_X, 1190 - rp.HALF_LICON, pair="li1-met1", length=2 * rp.LANDING_X / 1000)
    canvas.rect("li1", x - rp.HALF_LI, 865, x + rp.HALF_LI, 1275)
    return canvas, row


def shapes(canvas, layer):
    """The layer's shapes between the rails, where the pin lies."""
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged() & db.Region(db.Box(0, 300, 3680, 2080))


@pytest.mark.parametrize("offset", [20, -20, 120, -120])
def test_own_contact_moves_onto_the_pin_track(offset):
    canvas, row = contact_row(offset)
    rp.draw_pins(canvas, {"row": row}, {}, [("row", "A", 690 + offset, 690, "pad")])
    contacts = [polygon.bbox() for polygon in shapes(canvas, "mcon").each()]
    metal = shapes(canvas, "met1")
    pin = shapes(canvas, "li1.pin").bbox()
    report(f"own contact {offset} nm off A's track: contacts {contacts}, li1.pin {pin}, met1 {metal.bbox()}")
    assert contacts == [db.Box(605, 1105, 775, 1275)]
    assert (pin.bottom, pin.top) == (865, 1275)
    # met1.4 on every side and met1.5 at both ends
    assert metal.interacting(db.Region(contacts[0])).bbox().contains(db.Box(545, 1075, 835, 1305).p1)
    assert db.Region(db.Box(545, 1075, 835, 1305)).not_inside(metal).is_empty()
    assert shapes(canvas, "li1").interacting(db.Region(contacts[0])).bbox().contains(db.Point(605, 1275))


def test_contact_on_the_track_stays_and_is_not_widened():
    canvas, row = contact_row(0)
    rp.draw_pins(canvas, {"row": row}, {}, [("row", "A", 690, 690, "pad")])
    contacts = [polygon.bbox() for polygon in shapes(canvas, "mcon").each()]
    metal = shapes(canvas, "met1").bbox()
    report(f"own contact on A's track: contacts {contacts}, met1 {metal}")
    assert contacts == [db.Box(605, 1105, 775, 1275)]
    assert metal == db.Box(690 - rp.LANDING_X, 1190 - rp.LANDING_Y, 690 + rp.LANDING_X, 1190 + rp.LANDING_Y)


def test_contact_landing_is_labelled_as_part_of_the_port():
    canvas, row = contact_row(20)
    canvas.rect("met1", 2000, 440, 3000, 580)
    metal = {"A": {1: db.Region(db.Box(2000, 440, 3000, 580))}}
    rp.draw_pins(canvas, {"row": row}, metal, [("row", "A", 710, 690, "pad")])
    points = [shape.text.trans.disp.to_p() for shape in canvas.cell.shapes(canvas.layer("met1.label")).each()
              if shape.text_string == "A"]
    report(f"met1 labels of A, with a lane away from its contact: {points}")
    assert db.Point(690, 1190) in points and len(points) == 2


def test_part_of_a_contact_in_the_pin_is_refused():
    canvas, row = pin_row()
    canvas.rect("mcon", 700, 1105, 800, 1275)
    with pytest.raises(rp.PlanError, match="is not one mcon") as error:
        rp.draw_pins(canvas, {"row": row}, {}, [("row", "A", 690, 690, "pad")])
    report(f"a 100 nm wide contact in A's pin: {error.value}")


def test_lane_port_runs_the_lane_on_and_labels_it():
    canvas, row = pin_row()
    canvas.rect("met1", 900, 510 - rp.LANE_HALF, 1600, 510 + rp.LANE_HALF)
    canvas.rect("met1", 2200, 440, 2500, 580)
    rp.lane_port(canvas, row, "A", 1, 1000, 1840 + rp.LANDING_X)
    pins = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("met1.pin"))).merged()
    port = pins.interacting(db.Region(db.Box(1000, 500, 1001, 501)))
    labels = [item.shape().text_string for item in canvas.cell.begin_shapes_rec(canvas.layer("met1.label")).each()]
    report(f"lane of A run on to {1840 + rp.LANDING_X}: port {port.bbox()}, labels {labels}")
    assert port.count() == 1 and port.bbox() == db.Box(900, 440, 1840 + rp.LANDING_X, 580)
    assert not pins.interacting(db.Region(db.Box(2300, 500, 2301, 501)))
    assert labels.count("A") == 1


@pytest.mark.parametrize("levels, bottom, top", [(((1, "west"),), 510 - rp.COLUMN, 510 + rp.COLUMN),
                                                 (((2, "east"), (4, "east")), 850 - rp.COLUMN, 1530 + rp.COLUMN)])
def test_column_holds_met2_past_the_access_contacts(levels, bottom, top):
    canvas, row = pin_row()
    drawing = rp.Drawing(canvas, [row])
    rp.reserve_access(drawing, {"row": row}, [("row", "A", 500, 690, "cross", (*levels, "column"))])
    met2 = [box for layer, box, _ in drawing.fixed if layer == 2]
    report(f"column of A with access on {levels}: {met2}")
    assert met2 == [(690 - rp.COLUMN_HALF, bottom, 690 + rp.COLUMN_HALF, top)]


def test_column_without_an_access_contact_is_refused():
    canvas, row = pin_row()
    drawing = rp.Drawing(canvas, [row])
    with pytest.raises(rp.PlanError, match="a column needs an access track") as error:
        rp.reserve_access(drawing, {"row": row}, [("row", "A", 500, 690, "cross", ("column",))])
    report(f"column without access tracks: {error.value}")
