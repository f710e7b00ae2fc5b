"""Review of a pin's own contacts in the LEF abstract."""

import sys

import klayout.db as db
import pytest

from conftest import ROOT
from monopitch.layout import access, build, lef
from monopitch.layout import rowplan as rp
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas
from test_lef import SCHEMATIC, small_cell

sys.path.insert(0, str(ROOT / "benches" / "review5"))
import contact_clash  # noqa: E402

TRACK = tp.vertical_track(0)
ONE_TRACK = {"dbfa_1": ("B0", "B1", "CIN"), "dlxtn_1": ("GATE_N",), "icg_1": ("GCLK",)}
TWO_TRACKS = {"dlxtp_1": ("GATE",), "icg_1": ("CLK",)}


def report(text):
    print(f"review5 lef: {text}", flush=True)


def contact_cell(folder, left, bottom, port_met1=True):
    """mcon_pin with A's li1 pin from 500 to 1000 nm on track 0, A's li1 running on beside or above it,
    and a cell contact of A at (left, bottom) whose met1 landing is part of A's port if asked."""
    def drawn(canvas):
        canvas.rect("li1", min(left, TRACK - 85), 500, max(left + 170, TRACK + 85), max(bottom + 170, 1000))
        canvas.rect("mcon", left, bottom, left + 170, bottom + 170)
        landing = (left - 60, bottom - 30, left + 230, bottom + 200)
        if port_met1:
            canvas.pin("A", "met1", *landing, label_x=TRACK if landing[0] < TRACK < landing[2] else None)
        else:
            canvas.rect("met1", *landing)

    return small_cell(folder, "mcon_pin", extra=drawn)


def forbidden(folder, gds):
    """The places the abstract lets the router put an mcon in A that the cell's own contact forbids."""
    text = lef.abstract(gds, SCHEMATIC)
    (folder / "mcon_pin.lef").write_text(text)
    macro = access.read(folder / "mcon_pin.lef")
    return contact_clash.mcon_faults(macro, "A", contact_clash.cuts(gds, "mcon_pin", "mcon"))


def test_contact_just_past_the_pin_end_is_kept_out_of_reach(tmp_path):
    gds = contact_cell(tmp_path, TRACK - 85, 1050)
    with pytest.raises(lef.LefError, match="pin A lets the router put an mcon at .* from the cell's own") as error:
        lef.abstract(gds, SCHEMATIC)
    report(f"contact 50 nm above A's pin, met1 in the port: {error.value}")


def test_contact_past_the_pin_end_with_met1_outside_the_port_is_out_of_reach(tmp_path):
    gds = contact_cell(tmp_path, TRACK - 85, 1050, port_met1=False)
    faults = forbidden(tmp_path, gds)
    report(f"contact 50 nm above A's pin, met1 in OBS: {len(faults)} mcon places under mcon.2")
    assert faults == []


@pytest.mark.parametrize("left, bottom, message", [
    (TRACK + 85, 600, "off the vertical tracks"),
    (TRACK - 85, 1000, "reaches past its li1 pin shape"),
], ids=["side", "end"])
def test_contact_touching_the_pin_is_refused(tmp_path, left, bottom, message):
    gds = contact_cell(tmp_path, left, bottom, port_met1=False)
    with pytest.raises(lef.LefError, match=message) as error:
        lef.abstract(gds, SCHEMATIC)
    report(f"contact touching A's pin at ({left}, {bottom}): {error.value}")


@pytest.fixture(scope="module")
def drawn_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("review5")
    report("drawing the routed cells")
    assert build.main([*contact_clash.CELLS, "--gds", str(folder / "gds"), "--lef", str(folder / "lef")]) == 0
    return folder


def test_no_router_cut_of_the_drawn_cells_breaks_cut_spacing(drawn_cells):
    failed = contact_clash.survey(drawn_cells / "lef", drawn_cells / "gds", contact_clash.CELLS)
    report(f"{failed} pin and cut kinds with a forbidden place")
    assert failed == 0


def reached(name, pins):
    found = access.report(access.read(ROOT / "lef" / f"{name}.lef"))
    tracks = {pin: access.tracks(found[pin]) for pin in pins}
    report(f"{name}: met1 tracks {tracks}")
    return tracks


@pytest.mark.xfail(strict=True, reason="these pins offer one contact square in li1 and a met1 landing that one "
                                       "met1 track crosses, so each reaches one track, under the plan's two")
@pytest.mark.parametrize("name", sorted(ONE_TRACK))
def test_pins_with_one_contact_square_reach_two_met1_tracks(name):
    assert all(len(tracks) >= 2 for tracks in reached(name, ONE_TRACK[name]).values())


@pytest.mark.parametrize("name", sorted(TWO_TRACKS))
def test_pins_with_a_met1_lane_reach_two_met1_tracks(name):
    assert all(len(tracks) >= 2 for tracks in reached(name, TWO_TRACKS[name]).values())


def drawn_pin_cell(folder, offset):
    """mcon_pin drawn by draw_pins, A's strip on the track at 690 nm in the p band with no contact of its own,
    and a contact of A whose landing is A's met1 offset nm to the right of the track."""
    canvas = Canvas("mcon_pin", sites=8)
    canvas.row_template()
    row = rp.Row("row", ["A", "B"], [], start=500)
    x, y = 690 + offset, row.y(rp.P_LI[0]) + 200
    canvas.place("via_row", x - rp.LANDING_X, y - rp.HALF_LICON, pair="li1-met1", length=2 * rp.LANDING_X / 1000)
    canvas.rect("li1", 690, y - rp.HALF_LICON, x + rp.HALF_LI, y + rp.HALF_LICON)
    landing = db.Region(db.Box(x - rp.LANDING_X, y - rp.LANDING_Y, x + rp.LANDING_X, y + rp.LANDING_Y))
    rp.draw_pins(canvas, {"row": row}, {"A": {1: landing}},
                 [("row", "A", 690, 690, "p"), ("row", "Y", 2530, 2530, "pad")])
    gds = folder / "mcon_pin.gds"
    canvas.write(gds)
    return gds


def test_contact_beside_a_strip_without_its_own_is_out_of_reach(tmp_path):
    with pytest.raises(lef.LefError, match="pin A lets the router put an mcon at .* from the cell's own") as error:
        forbidden(tmp_path, drawn_pin_cell(tmp_path, 340))
    report(f"contact of A 340 nm beside its strip: {error.value}")


@pytest.mark.parametrize("offset", [300, 360])
def test_contact_beside_a_strip_with_its_landing_in_obs_is_out_of_reach(tmp_path, offset):
    faults = forbidden(tmp_path, drawn_pin_cell(tmp_path, offset))
    report(f"contact of A {offset} nm beside its strip: {len(faults)} mcon places under mcon.2")
    assert faults == []
