"""Pins and contacts of inv_1, tie and the fills."""

import klayout.db as db
import pytest

from monopitch.layout import cells
from monopitch.layout import pcells
from monopitch.layout import template as tp
from monopitch.layout.cells import tie

SIGNALS = {"inv_1": ("A", "Y"), "tie": ("HI", "LO")}
HALF_MCON = pcells.MCON // 2


def drawn(name):
    canvas = cells.draw(name)
    canvas.finished()
    return canvas


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer)))


def pin_boxes(canvas):
    """li1 pin shapes by the label on them."""
    shapes = region(canvas, "li1.pin")
    found = {}
    for item in canvas.cell.begin_shapes_rec(canvas.layer("li1.label")).each():
        text = item.shape().text
        point = item.trans() * text.trans.disp.to_p()
        found[text.string] = [polygon.bbox() for polygon in shapes.each() if polygon.bbox().contains(point)]
    return found


def landing_tracks(box):
    """Free met1 tracks whose mcon, centred on the pin's vertical track, lies wholly on the box."""
    x = box.center().x
    if (x - tp.VERTICAL_TRACK_OFFSET) % tp.VERTICAL_TRACK_PITCH:
        return []
    cuts = {y: db.Box(x - HALF_MCON, y - HALF_MCON, x + HALF_MCON, y + HALF_MCON) for y in tp.FREE_MET1_TRACKS}
    return [y for y, cut in cuts.items() if box & cut == cut]


# pins
@pytest.mark.parametrize("name", sorted(SIGNALS))
def test_every_pin_takes_two_met1_tracks(name):
    boxes = pin_boxes(drawn(name))
    for pin in SIGNALS[name]:
        assert len(boxes.get(pin, [])) == 1, f"{name}: {pin} has no single li1 pin shape"
        tracks = landing_tracks(boxes[pin][0])
        print(f"{name} {pin}: x = {boxes[pin][0].center().x / 1000} um, tracks {[y / 1000 for y in tracks]}",
              flush=True)
        assert len(tracks) >= 2


def test_pin_one_step_short_of_a_landing_loses_it():
    top = 850 + HALF_MCON
    whole = db.Box(tp.vertical_track(1) - 85, 510 - HALF_MCON, tp.vertical_track(1) + 85, top)
    short = db.Box(whole.left, whole.bottom, whole.right, top - tp.GRID)
    print(f"pin to {top / 1000} um: {landing_tracks(whole)}; to {(top - tp.GRID) / 1000} um: "
          f"{landing_tracks(short)}", flush=True)
    assert landing_tracks(whole) == [510, 850]
    assert landing_tracks(short) == [510]


def test_pin_off_the_vertical_tracks_takes_none():
    box = db.Box(tp.vertical_track(1) - 80, 265, tp.vertical_track(1) + 90, 2115)
    print(f"pin centred at x = {box.center().x / 1000} um: {landing_tracks(box)}", flush=True)
    assert landing_tracks(box) == []


# contacts and devices
def test_tie_gate_contacts_keep_poly_spacing():
    canvas = drawn("tie")
    row = db.Region(db.Box(0, tp.POLY_CONTACT_BOTTOM, canvas.width, tp.POLY_CONTACT_TOP))
    pads = sorted(polygon.bbox() for polygon in (region(canvas, "poly") & row).each_merged())
    print(f"tie: poly in the pad row {[(box.left / 1000, box.right / 1000) for box in pads]}, "
          f"gates at {tie.N_GATE / 1000} and {tie.P_GATE / 1000} um", flush=True)
    assert len(pads) == 2
    assert pads[1].left - pads[0].right >= pcells.POLY_SPACE


@pytest.mark.parametrize("name, sites", [("fill_1", 1), ("fill_2", 2)])
def test_fill_holds_no_device(name, sites):
    canvas = drawn(name)
    layers = {layer: region(canvas, layer).area() for layer in ("diff", "tap", "poly", "licon")}
    print(f"{name}: {canvas.width / 1000} um wide, device layers {layers}", flush=True)
    assert canvas.sites == sites
    assert not any(layers.values())
