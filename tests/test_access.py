"""Pin access points from LEF abstracts."""

import pytest

from conftest import CASES, view
from monopitch.layout import access

ROUTED_CELLS = ("dlxtp_1", "dlxtn_1", "icg_1", "dbfa_1")


def report(text):
    print(f"access: {text}", flush=True)


def macro_text(name, width, pin, obstruction=(), layer="li1", extra=""):
    """LEF of one macro with pin A on the given rectangles and met1 obstruction rectangles, in um."""
    lines = [f"MACRO {name}", f"  SIZE {width:.3f} BY 2.380 ;", "  PIN A", "    PORT", f"      LAYER {layer} ;"]
    lines += [f"        RECT {' '.join(f'{v:.3f}' for v in box)} ;" for box in pin]
    lines += ["    END", "  END A", extra]
    if obstruction:
        lines += ["  OBS", "      LAYER met1 ;"]
        lines += [f"        RECT {' '.join(f'{v:.3f}' for v in box)} ;" for box in obstruction]
        lines += ["  END"]
    lines += [f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)


def points_of(tmp_path, text, name="probe"):
    path = tmp_path / f"{name}.lef"
    path.write_text(text)
    return access.Pin(access.read(path), "A").points()


# contacts from li1
def test_contacts_on_the_tracks_that_the_li1_covers():
    macro = access.read(CASES / "access" / "reach.lef")
    found = access.report(macro)
    report(f"reach: A on {access.tracks(found['A'])}, Y on {access.tracks(found['Y'])}")
    assert access.tracks(found["A"]) == [850, 1190]
    assert {point.kind for point in found["A"]} == {"contact"}
    assert found["Y"] == []
    assert "VGND" not in found


@pytest.mark.parametrize("bottom, reached", [(1.445, [1190]), (1.440, [])])
def test_landing_spacing_limit(tmp_path, bottom, reached):
    # the wide landing's top is 1.305 um, so an obstruction from 1.445 um is met1.2 away
    text = macro_text("probe", 1.38, [(0.605, 1.105, 0.775, 1.275)], [(0.0, bottom, 1.38, bottom + 0.2)])
    found = access.tracks(points_of(tmp_path, text))
    report(f"met1 obstruction from y = {bottom} um above a contact at 1.19 um: tracks {found}")
    assert found == reached


@pytest.mark.parametrize("gap, reached", [(0.140, [1190]), (0.135, [])])
def test_escape_along_the_track_limit(tmp_path, gap, reached):
    # a wire three widths long with its end extension reaches 0.49 um either way from the contact at 0.69 um
    west, east = 0.69 - 0.49 - gap, 0.69 + 0.49 + gap
    obstruction = [(west - 0.1, 1.12, west, 1.26), (east, 1.12, east + 0.1, 1.26)]
    text = macro_text("probe", 1.84, [(0.605, 1.105, 0.775, 1.275)], obstruction)
    found = access.tracks(points_of(tmp_path, text))
    report(f"met1 on the track {gap} um past both escapes: tracks {found}")
    assert found == reached


@pytest.mark.parametrize("width, reached", [(0.345, [1190]), (0.340, [])])
def test_landing_must_stay_in_the_cell(tmp_path, width, reached):
    # the tall landing at 0.23 um ends at 0.345 um
    text = macro_text("probe", width, [(0.145, 1.105, 0.315, 1.275)])
    found = access.tracks(points_of(tmp_path, text))
    report(f"contact at 0.23 um in a cell {width} um wide: tracks {found}")
    assert found == reached


# met1 pins
def test_met1_pin_is_left_along_its_track_or_by_a_via(tmp_path):
    short = points_of(tmp_path, macro_text("probe", 2.76, [(0.53, 1.06, 0.85, 1.32)], layer="met1"))
    lane = points_of(tmp_path, macro_text("probe", 2.76, [(0.10, 1.12, 2.60, 1.26)], layer="met1"))
    kinds = {(point.x, point.kind) for point in short}
    report(f"short met1 pin: {sorted(kinds)}; lane: {len(lane)} points")
    assert (690, "planar") in kinds and (690, "via") in kinds
    assert lane and all(point.kind == "via" for point in lane if point.x not in (230, 2530))


def test_met1_pin_under_met2_without_escape_has_no_via(tmp_path):
    met2 = "  OBS\n      LAYER met2 ;\n        RECT 0.000 0.000 2.760 2.380 ;\n  END"
    text = macro_text("probe", 2.76, [(0.10, 1.12, 2.60, 1.26)], layer="met1", extra=met2)
    found = points_of(tmp_path, text)
    report(f"met1 lane under a met2 sheet: {[(p.x, p.kind) for p in found]}")
    assert {point.kind for point in found} <= {"planar"}
    assert all(point.x in (230, 2530) for point in found)


# committed abstracts
@pytest.mark.parametrize("name", ROUTED_CELLS)
def test_every_signal_pin_of_the_routed_cells_is_reachable(name):
    macro = access.read(view("lef", name))
    found = access.report(macro)
    for pin, points in found.items():
        report(f"{name} {pin}: tracks {access.tracks(points)}")
    assert found and all(found.values())


def test_clock_gate_enable_reaches_two_tracks():
    found = access.report(access.read(view("lef", "icg_1")))
    report(f"icg_1 GATE: {[(p.x, p.y, p.kind) for p in found['GATE']]}")
    assert access.tracks(found["GATE"]) == [850, 1190]


# missing and garbled input
def test_missing_garbled_and_unended_lef_fail(tmp_path):
    cases = [(tmp_path / "absent.lef", "no such LEF"), (CASES / "access" / "garbled.lef", "without four numbers"),
             (CASES / "access" / "unended.lef", "has no END unended")]
    for path, message in cases:
        with pytest.raises(access.AccessError, match=message) as error:
            access.read(path)
        report(f"{path.name}: {error.value}")
    with pytest.raises(access.AccessError, match="no MACRO other") as error:
        access.read(CASES / "access" / "reach.lef", "other")
    report(f"reach.lef as other: {error.value}")


def test_unknown_pin_and_command_line_verdict(tmp_path):
    macro = access.read(CASES / "access" / "reach.lef")
    with pytest.raises(access.AccessError, match="no pin B") as error:
        access.Pin(macro, "B")
    report(f"pin B: {error.value}")
    assert access.main([str(CASES / "access" / "reach.lef")]) == 1
    reachable = tmp_path / "probe.lef"
    reachable.write_text(macro_text("probe", 0.92, [(0.145, 0.765, 0.315, 1.275)]))
    assert access.main([str(reachable), "--tracks", "2"]) == 0
    assert access.main([str(reachable), "--tracks", "3"]) == 1
