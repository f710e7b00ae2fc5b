"""Review of the contact snap in pins: spacing to neighbours."""

import klayout.db as db
import pytest

from monopitch.layout import pcells
from monopitch.layout import rowplan as rp
from monopitch.layout.cell import Canvas

TRACK = 690
LI_SPACE = 170


def report(text):
    print(f"review5 snap: {text}", flush=True)


def pin_row():
    canvas = Canvas("plan", sites=8)
    canvas.row_template()
    row = rp.Row("row", ["A", "B"], [], start=500)
    return canvas, row


def contact(canvas, x, bottom, met1=True):
    """Draw a cell contact of A centred at x, with its li1 and, if asked, its met1 landing."""
    half = pcells.MCON // 2
    canvas.rect("li1", x - half, bottom, x + half, bottom + pcells.MCON)
    canvas.rect("mcon", x - half, bottom, x + half, bottom + pcells.MCON)
    if met1:
        canvas.rect("met1", x - rp.LANDING_X, bottom - pcells.MET1_ENCLOSE, x + rp.LANDING_X,
                    bottom + pcells.MCON + pcells.MET1_ENCLOSE)


def region(canvas, layer):
    """The layer's shapes between the rails, where the pin lies."""
    inner = db.Region(db.Box(0, 300, 3680, 2080))
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged() & inner


def least_gap(first, second):
    """The least distance between two regions, in nm, or None when they are farther than 1 um apart."""
    pairs = first.separation_check(second, 1000, db.Metrics.Euclidian)
    values = [pair.distance() for pair in pairs.each()]
    return min(values) if values else None


def drawn_pin(canvas, row, band="pad"):
    """Draw A's pin; False where the snap is refused, which leaves no layout to judge."""
    try:
        rp.draw_pins(canvas, {"row": row}, {}, [("row", "A", TRACK, TRACK, band)])
    except rp.PlanError as error:
        report(f"refused: {error}")
        return False
    return True


def test_moved_landing_keeps_met1_space_to_another_net():
    canvas, row = pin_row()
    contact(canvas, TRACK - 120, 1105)
    old_right = TRACK - 120 + rp.LANDING_X
    other = db.Box(old_right + rp.MET_SPACE, 1075, old_right + rp.MET_SPACE + 300, 1305)
    canvas.rect("met1", other.left, other.bottom, other.right, other.top)
    before = least_gap(region(canvas, "met1") - db.Region(other), db.Region(other))
    if not drawn_pin(canvas, row):
        return
    after = least_gap(region(canvas, "met1") - db.Region(other).sized(1), db.Region(other))
    report(f"met1 of another net {rp.MET_SPACE} nm right of A's landing: gap {before} nm before the snap, "
           f"{after} nm after")
    assert before == rp.MET_SPACE
    assert after is None or after >= rp.MET_SPACE


def test_moved_contact_keeps_li1_space_to_another_net():
    canvas, row = pin_row()
    top = row.y(rp.PAD_LI[1])
    contact(canvas, TRACK - 120, top - 5, met1=False)
    other = db.Box(TRACK + rp.HALF_LI + 50, top + 165, TRACK + rp.HALF_LI + 220, top + 600)
    canvas.rect("li1", other.left, other.bottom, other.right, other.top)
    before = least_gap(region(canvas, "li1") - db.Region(other), db.Region(other))
    if not drawn_pin(canvas, row):
        return
    after = least_gap(region(canvas, "li1") - db.Region(other).sized(1), db.Region(other))
    report(f"li1 of another net beside the track above A's pin: gap {before} nm before, {after} nm after the snap")
    assert before >= LI_SPACE
    assert after >= LI_SPACE


def test_two_moved_contacts_keep_mcon_space():
    canvas, row = pin_row()
    low = row.y(rp.N_LI[0]) + 100
    contact(canvas, TRACK - 165, low, met1=False)
    contact(canvas, TRACK + 165, low + pcells.MCON + 105, met1=False)
    cuts = list(region(canvas, "mcon").each())
    before = least_gap(db.Region(cuts[0]), db.Region(cuts[1]))
    if not drawn_pin(canvas, row, band="cross"):
        return
    moved = list(region(canvas, "mcon").each())
    after = least_gap(db.Region(moved[0]), db.Region(moved[1]))
    report(f"two contacts 165 nm either side of A's track: gap {before:.1f} nm before, {after} nm after, "
           f"at {[polygon.bbox() for polygon in moved]}")
    assert before >= pcells.MCON_SPACE
    assert after >= pcells.MCON_SPACE


def test_contact_touching_the_strip_is_not_moved_yet_the_lef_writer_sees_it():
    canvas, row = pin_row()
    contact(canvas, TRACK + 170, 1105)
    drawn_pin(canvas, row)
    cuts = [polygon.bbox() for polygon in region(canvas, "mcon").each()]
    report(f"a contact whose side touches A's strip stays at {cuts}")
    assert cuts == [db.Box(TRACK + 85, 1105, TRACK + 255, 1275)]


def test_moved_contact_keeps_mcon_space_to_a_contact_beside_the_strip():
    canvas, row = pin_row()
    contact(canvas, TRACK - 150, 1105, met1=False)
    contact(canvas, TRACK + 330, 1105, met1=False)
    if not drawn_pin(canvas, row):
        return
    moved = list(region(canvas, "mcon").each())
    after = least_gap(db.Region(moved[0]), db.Region(moved[1]))
    report(f"contacts 150 nm left and 330 nm right of A's track, 310 nm apart: {after} nm apart after the snap")
    assert after >= pcells.MCON_SPACE
