"""LEF writer on small cells."""

import re

import klayout.db as db
import pytest

from conftest import CASES, schematic, view
from monopitch.layout import access, cells, lef
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas
from monopitch.layout.cells import CELLS
from monopitch.netlist import cdl, ports

SCHEMATIC = CASES / "lef" / "cells.cdl"
PIN_BOTTOM, PIN_TOP = 500, 1000


def track_pin(canvas, text, track, shift=0):
    """Draw an li1 pin centred on a vertical track, moved by shift nanometres."""
    x = tp.vertical_track(track) - 85 + shift
    return canvas.pin(text, "li1", x, PIN_BOTTOM, x + 170, PIN_TOP)


def small_cell(folder, name, sites=2, pins=(("A", 0, 0), ("Y", 1, 0)), extra=None, rows=1):
    """Write a template cell with li1 pins to folder/name.gds and return its path."""
    canvas = Canvas(name, sites=sites, rows=rows)
    for row in range(rows):
        canvas.row_template(row=row, flipped=row % 2 == 1)
    for text, track, shift in pins:
        track_pin(canvas, text, track, shift)
    if extra:
        extra(canvas)
    path = folder / f"{name}.gds"
    canvas.write(path)
    return path


def written(tmp_path, gds, schematic=SCHEMATIC):
    text = lef.abstract(gds, schematic)
    path = tmp_path / f"{gds.stem}.lef"
    path.write_text(text)
    return text, path


# clean cells
@pytest.mark.parametrize("name", ["order_ya", "order_ay"])
def test_pins_follow_the_schematic_order(tmp_path, name):
    gds = small_cell(tmp_path, name)
    text, path = written(tmp_path, gds)
    pins = ports.lef_pins(path)
    order = cdl.port_order(SCHEMATIC, name)
    print(f"{name}: drawn A then Y, CDL {' '.join(order)}, LEF {' '.join(pins)}", flush=True)
    assert pins == order
    assert ports.compare(SCHEMATIC, path, name=name) == []


@pytest.mark.parametrize("name, sites", [("order_ay", 2), ("wide", 3)])
def test_size_is_whole_sites(tmp_path, name, sites):
    gds = small_cell(tmp_path, name, sites=sites)
    text, _ = written(tmp_path, gds)
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    site = re.findall(r"^\s*SITE (\S+) ;", text, re.M)
    print(f"{name}: SIZE {size.group(1)} BY {size.group(2)}, SITE {' '.join(site)}", flush=True)
    width, height = round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)
    assert width % tp.SITE_WIDTH == 0 and width // tp.SITE_WIDTH == sites
    assert height == tp.ROW_HEIGHT
    assert site == [tp.SITE]
    assert f"MACRO {name}" in text and text.rstrip().endswith("END LIBRARY")


def test_double_height_cell_takes_the_double_site(tmp_path):
    gds = small_cell(tmp_path, "order_ay", rows=2)
    text, _ = written(tmp_path, gds)
    site = re.findall(r"^\s*SITE (\S+) ;", text, re.M)
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    print(f"two rows: SIZE {size.group(1)} BY {size.group(2)}, SITE {' '.join(site)}", flush=True)
    assert site == [tp.SITE_DOUBLE]
    assert round(float(size.group(2)) * 1000) == 2 * tp.ROW_HEIGHT


def test_triple_height_cell_is_refused(tmp_path):
    gds = small_cell(tmp_path, "order_ay", rows=3)
    with pytest.raises(lef.LefError, match="no site is 7.140 um high") as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"three rows: {error.value}", flush=True)


# macro classes
CLASSES = [("order_ay", 2, "CORE"), ("tap", 1, "CORE WELLTAP"), ("fill_1", 1, "CORE SPACER"),
           ("fill_2", 2, "CORE SPACER"), ("bare_spacer", 1, "CORE")]


@pytest.mark.parametrize("name, sites, expected", CLASSES, ids=[name for name, _, _ in CLASSES])
def test_macro_class_follows_the_cell(tmp_path, name, sites, expected):
    pins = (("A", 0, 0), ("Y", 1, 0)) if name == "order_ay" else ()
    gds = small_cell(tmp_path, name, sites=sites, pins=pins)
    text, _ = written(tmp_path, gds)
    found = re.findall(r"^\s*CLASS (.+) ;", text, re.M)
    print(f"{name}: CLASS {' / '.join(found)}", flush=True)
    assert found == [expected]


def unclassed(subckts):
    """Cells whose schematic holds no device and no signal port, but which the writer calls plain CORE."""
    return [item.name for item in subckts
            if not item.devices and set(item.ports) <= set(cdl.SUPPLIES) and item.name not in lef.CLASSES]


def test_every_bare_cell_has_a_class():
    subckts = [cdl.cell(schematic(name), name) for name in CELLS]
    bare = [item.name for item in subckts if not item.devices]
    print(f"cells without devices: {' '.join(bare)}", flush=True)
    assert unclassed(subckts) == []


def test_bare_cell_without_a_class_is_found():
    found = unclassed(cdl.read(SCHEMATIC).values())
    print(f"{SCHEMATIC.name}: bare cells left as CORE: {' '.join(found)}", flush=True)
    assert found == ["bare_spacer"]


def test_pin_on_last_track_is_accepted(tmp_path):
    gds = small_cell(tmp_path, "wide", sites=3, pins=(("A", 0, 0), ("Y", 2, 0)))
    text, path = written(tmp_path, gds)
    print(f"wide: Y on track 2 at x = {tp.vertical_track(2) / 1000} um, LEF {' '.join(ports.lef_pins(path))}",
          flush=True)
    assert "RECT 1.065 0.500 1.235 1.000 ;" in text


# labels the writer must refuse
OFF_TRACK = [("A", 0, 5), ("A", 0, -5), ("Y", 1, 5), ("Y", 1, -230)]


@pytest.mark.parametrize("text, track, shift", OFF_TRACK, ids=[f"{t}-{k}-{s}" for t, k, s in OFF_TRACK])
def test_label_off_the_tracks_is_refused(tmp_path, text, track, shift):
    pins = [("A", 0, 0), ("Y", 1, 0)]
    pins = [(name, k, shift if name == text else 0) for name, k, _ in pins]
    gds = small_cell(tmp_path, "off_track", pins=pins)
    x = tp.vertical_track(track) + shift
    print(f"off_track: {text} labelled at x = {x / 1000:.3f} um", flush=True)
    with pytest.raises(lef.LefError, match=f"pin {text} is labelled at x = {x / 1000:.3f}, off the vertical tracks") \
            as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"  refused: {error.value}", flush=True)


def test_label_naming_no_port_is_refused(tmp_path):
    gds = small_cell(tmp_path, "stray_label", sites=3, pins=(("A", 0, 0), ("Y", 1, 0), ("B", 2, 0)))
    print("stray_label: pin B drawn, CDL ports A Y", flush=True)
    with pytest.raises(lef.LefError, match="label B on li1 names no port") as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"  refused: {error.value}", flush=True)


@pytest.mark.parametrize("height", [PIN_TOP + 5, PIN_BOTTOM - 5])
def test_label_on_no_pin_shape_is_refused(tmp_path, height):
    def bare_a(canvas):
        x = tp.vertical_track(0)
        canvas.rect("li1", x - 85, PIN_BOTTOM, x + 85, PIN_TOP)
        canvas.rect("li1.pin", x - 85, PIN_BOTTOM, x + 85, PIN_TOP)
        canvas.label("A", "li1.label", x, height)

    gds = small_cell(tmp_path, "bare_label", pins=(("Y", 1, 0),), extra=bare_a)
    print(f"bare_label: A labelled at y = {height / 1000} um, pin shape {PIN_BOTTOM / 1000}..{PIN_TOP / 1000} um",
          flush=True)
    with pytest.raises(lef.LefError, match="label A on li1 lies on no pin shape") as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"  refused: {error.value}", flush=True)


def test_label_on_li1_without_pin_layer_is_refused(tmp_path):
    def drawing_only(canvas):
        x = tp.vertical_track(0)
        canvas.rect("li1", x - 85, PIN_BOTTOM, x + 85, PIN_TOP)
        canvas.label("A", "li1.label", x, (PIN_BOTTOM + PIN_TOP) // 2)

    gds = small_cell(tmp_path, "bare_label", pins=(("Y", 1, 0),), extra=drawing_only)
    print("bare_label: A labelled on li1 drawing with no li1.pin", flush=True)
    with pytest.raises(lef.LefError, match="lies on no pin shape") as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"  refused: {error.value}", flush=True)


def test_port_without_pin_is_refused(tmp_path):
    gds = small_cell(tmp_path, "unpinned", pins=(("Y", 1, 0),))
    print("unpinned: no pin for A", flush=True)
    with pytest.raises(lef.LefError, match="no pin shape for port A") as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"  refused: {error.value}", flush=True)


# missing and garbled input
def test_missing_gds_fails(tmp_path):
    print("absent.gds: expecting failure", flush=True)
    with pytest.raises((lef.LefError, RuntimeError, OSError)) as error:
        lef.abstract(tmp_path / "absent.gds", SCHEMATIC)
    print(f"  failed: {error.value}", flush=True)


def test_missing_and_garbled_schematic_fail(tmp_path):
    gds = small_cell(tmp_path, "order_ay")
    for schematic, message in ((tmp_path / "absent.cdl", "no such schematic"),
                               (CASES / "lef" / "garbled.cdl", "line not understood"),
                               (CASES / "ports" / "swap.cdl", "no subcircuit order_ay")):
        with pytest.raises(cdl.CdlError, match=message) as error:
            lef.abstract(gds, schematic)
        print(f"{schematic.name}: {error.value}", flush=True)


def test_gds_without_the_cell_or_outline_fails(tmp_path):
    gds = small_cell(tmp_path, "order_ay")
    renamed = tmp_path / "order_ya.gds"
    renamed.write_bytes(gds.read_bytes())
    with pytest.raises(lef.LefError, match="no cell order_ya") as error:
        lef.abstract(renamed, SCHEMATIC)
    print(f"{renamed.name}: {error.value}", flush=True)

    canvas = Canvas("wide", sites=2)
    track_pin(canvas, "A", 0)
    track_pin(canvas, "Y", 1)
    canvas.write(tmp_path / "wide.gds")
    with pytest.raises(lef.LefError, match="no areaid.sc outline") as error:
        lef.abstract(tmp_path / "wide.gds", SCHEMATIC)
    print(f"wide.gds without a template: {error.value}", flush=True)


# li1 of a signal pin must hold an mcon on a vertical track
MCON = 170
MCON_BOTTOM = 600


def mcon_cell(folder, shift=0, height=MCON, extra=None):
    """Write mcon_pin with A as li1 one mcon wide, moved by shift nanometres and labelled on track 0."""
    def pin_a(canvas):
        x = tp.vertical_track(0) - MCON // 2 + shift
        canvas.pin("A", "li1", x, MCON_BOTTOM, x + MCON, MCON_BOTTOM + height, label_x=tp.vertical_track(0))
        if extra:
            extra(canvas)

    return small_cell(folder, "mcon_pin", pins=(("Y", 1, 0),), extra=pin_a)


def pin_rects(text, pin, layer):
    block = re.search(rf"PIN {pin}\n.*?END {pin}", text, re.S).group(0)
    part = re.search(rf"LAYER {layer} ;\n((?:\s*RECT .*\n)+)", block + "\n")
    return [] if part is None else re.findall(r"RECT (.*) ;", part.group(1))


def test_li1_exactly_one_mcon_on_a_track_is_accepted(tmp_path):
    text, _ = written(tmp_path, mcon_cell(tmp_path))
    rects = pin_rects(text, "A", "li1")
    print(f"mcon_pin: A li1 {rects}", flush=True)
    assert rects == ["0.145 0.600 0.315 0.770"]


@pytest.mark.parametrize("shift, height", [(5, MCON), (-5, MCON), (0, MCON - 5)],
                         ids=["right-5", "left-5", "short-5"])
def test_li1_just_short_of_an_mcon_is_refused(tmp_path, shift, height):
    gds = mcon_cell(tmp_path, shift=shift, height=height)
    print(f"mcon_pin: A li1 {MCON} x {height} nm, {shift} nm off track 0", flush=True)
    with pytest.raises(lef.LefError, match="signal pin A has no li1 that holds a 0.170 um mcon on a vertical track") \
            as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"  refused: {error.value}", flush=True)


def test_mcon_across_two_li1_pin_shapes_is_accepted(tmp_path):
    def upper_part(canvas):
        x = tp.vertical_track(0) - MCON // 2
        canvas.rect("li1", x, MCON_BOTTOM + 80, x + MCON, MCON_BOTTOM + 300)
        canvas.rect("li1.pin", x, MCON_BOTTOM + 80, x + MCON, MCON_BOTTOM + 300)

    gds = mcon_cell(tmp_path, height=80, extra=upper_part)
    text, _ = written(tmp_path, gds)
    print(f"mcon_pin: A li1 in two abutting shapes, {pin_rects(text, 'A', 'li1')}", flush=True)
    assert pin_rects(text, "A", "li1") == ["0.145 0.600 0.315 0.900"]


def arms_cell(folder, arm):
    """Write mcon_pin with A as two li1 arms of the given height across track 1, joined left of the track."""
    track = tp.vertical_track(1)

    def arms(canvas):
        x = track - MCON // 2
        for bottom in (MCON_BOTTOM, MCON_BOTTOM + 2 * MCON - 5):
            canvas.pin("A", "li1", x - 200, bottom, x + MCON, bottom + arm, label_x=track)
        for layer in ("li1", "li1.pin"):
            canvas.rect(layer, x - 200, MCON_BOTTOM, x - 30, MCON_BOTTOM + 2 * MCON - 5 + arm)

    print(f"mcon_pin: A li1 as two arms {arm} nm high across track 1, joined left of the track", flush=True)
    return small_cell(folder, "mcon_pin", sites=3, pins=(("Y", 2, 0),), extra=arms)


def test_arms_one_mcon_high_are_accepted(tmp_path):
    text, _ = written(tmp_path, arms_cell(tmp_path, MCON))
    print(f"  A li1 {pin_rects(text, 'A', 'li1')}", flush=True)
    assert pin_rects(text, "A", "li1")[0] == "0.405 0.600 0.775 0.770"


def test_arms_just_short_of_an_mcon_are_refused(tmp_path):
    gds = arms_cell(tmp_path, MCON - 5)
    with pytest.raises(lef.LefError, match="signal pin A has no li1 that holds") as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"  refused: {error.value}", flush=True)


def test_no_li1_holds_no_mcon():
    print("empty region: expecting no track", flush=True)
    assert lef.mcon_track(db.Region()) is None


def test_met1_only_signal_pin_is_refused(tmp_path):
    def met1_a(canvas):
        x = tp.vertical_track(0)
        canvas.pin("A", "met1", x - 145, 780, x + 145, 920)

    gds = small_cell(tmp_path, "met1_pin", pins=(("Y", 1, 0),), extra=met1_a)
    print("met1_pin: A drawn on met1 alone", flush=True)
    with pytest.raises(lef.LefError, match="signal pin A has no li1 in its PORT") as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"  refused: {error.value}", flush=True)


def test_supply_pins_are_not_judged(tmp_path):
    def off_track_vpwr(canvas):
        x = tp.vertical_track(1) + 40
        canvas.pin("VPWR", "li1", x, 1800, x + 100, 1900)

    gds = mcon_cell(tmp_path, extra=off_track_vpwr)
    text, _ = written(tmp_path, gds)
    for pin in cdl.SUPPLIES:
        print(f"mcon_pin: {pin} li1 {pin_rects(text, pin, 'li1')}, met1 {pin_rects(text, pin, 'met1')}", flush=True)
    assert pin_rects(text, "VGND", "li1") == [] and pin_rects(text, "VGND", "met1")
    assert pin_rects(text, "VPWR", "li1") == ["0.730 1.800 0.830 1.900"]


# a pin's li1 that holds the cell's own contact offers only that contact (design review S10)
def own_contact_cell(folder, shifts, width=MCON):
    """Write mcon_pin with A as li1 from 500 to 1300 nm on track 0 and the cell's contacts at the given
    sideways shifts, stacked 400 nm apart from 520 nm."""
    def contacts(canvas):
        canvas.pin("A", "li1", tp.vertical_track(0) - MCON // 2, 500, tp.vertical_track(0) + MCON // 2, 1300)
        for index, shift in enumerate(shifts):
            x = tp.vertical_track(0) - MCON // 2 + shift
            bottom = 520 + 400 * index
            canvas.rect("li1", x, bottom, x + MCON, bottom + MCON)
            canvas.rect("mcon", x, bottom, x + width, bottom + MCON)
            canvas.rect("met1", x - 60, bottom - 30, x + MCON + 60, bottom + MCON + 30)

    return small_cell(folder, "mcon_pin", pins=(("Y", 1, 0),), extra=contacts)


def test_pin_with_its_own_contact_offers_only_that_contact(tmp_path):
    text, _ = written(tmp_path, own_contact_cell(tmp_path, [0]))
    obstruction = re.search(r"OBS\n.*?END\n", text, re.S).group(0)
    print(f"mcon_pin: A li1 {pin_rects(text, 'A', 'li1')}; OBS {obstruction.split()}", flush=True)
    assert pin_rects(text, "A", "li1") == ["0.145 0.520 0.315 0.690"]
    assert "RECT 0.145 0.690 0.315 1.300 ;" in obstruction
    assert "RECT 0.145 0.500 0.315 0.520 ;" in obstruction


def test_pin_with_two_contacts_offers_both(tmp_path):
    text, _ = written(tmp_path, own_contact_cell(tmp_path, [0, 0]))
    print(f"mcon_pin: A li1 {pin_rects(text, 'A', 'li1')}", flush=True)
    assert pin_rects(text, "A", "li1") == ["0.145 0.520 0.315 0.690", "0.145 0.920 0.315 1.090"]


def test_contact_past_the_end_of_the_pin_is_refused(tmp_path):
    def low_contact(canvas):
        x = tp.vertical_track(0) - MCON // 2
        canvas.rect("li1", x, 335, x + MCON, 505)
        canvas.rect("mcon", x, 335, x + MCON, 505)

    gds = small_cell(tmp_path, "mcon_pin", pins=(("A", 0, 0), ("Y", 1, 0)), extra=low_contact)
    with pytest.raises(lef.LefError, match="contact at y = 0.420 reaches past its li1 pin shape") as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"mcon_pin: a contact 5 nm into the bottom of A's pin: {error.value}", flush=True)


def test_pin_without_a_contact_offers_all_its_li1(tmp_path):
    text, _ = written(tmp_path, small_cell(tmp_path, "mcon_pin", pins=(("A", 0, 0), ("Y", 1, 0))))
    print(f"mcon_pin: A li1 {pin_rects(text, 'A', 'li1')}", flush=True)
    assert pin_rects(text, "A", "li1") == ["0.145 0.500 0.315 1.000"]


@pytest.mark.parametrize("shifts", [[5], [-5], [0, 5], [5, 0]], ids=["right-5", "left-5", "second-5", "first-5"])
def test_own_contact_just_off_the_track_is_refused(tmp_path, shifts):
    gds = own_contact_cell(tmp_path, shifts)
    print(f"mcon_pin: A's contacts {shifts} nm off track 0", flush=True)
    with pytest.raises(lef.LefError, match="pin A holds a contact at x = 0.2(35|25), off the vertical tracks") as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"  refused: {error.value}", flush=True)


def test_contact_narrower_than_an_mcon_is_refused(tmp_path):
    gds = own_contact_cell(tmp_path, [0], width=MCON - 5)
    with pytest.raises(lef.LefError, match="holds a contact .* that is not one mcon") as error:
        lef.abstract(gds, SCHEMATIC)
    print(f"mcon_pin: a contact 5 nm narrower than an mcon: {error.value}", flush=True)


@pytest.mark.parametrize("name", cells.CELLS)
def test_committed_signal_pins_hold_an_mcon_on_a_track(name):
    text = view("lef", name).read_text()
    subckt = cdl.cell(view("cdl", name), name)
    for pin in subckt.ports:
        if pin in cdl.SUPPLIES:
            continue
        region = db.Region()
        for rect in pin_rects(text, pin, "li1"):
            left, bottom, right, top = (round(float(value) * 1000) for value in rect.split())
            region.insert(db.Box(left, bottom, right, top))
        x = lef.mcon_track(region)
        print(f"{name} {pin}: li1 x {region.bbox().left / 1000:.3f} to {region.bbox().right / 1000:.3f} um, "
              f"mcon on the track at {x if x is None else x / 1000} um", flush=True)
        assert x is not None


# cuts the block's router may drop next to the cell's own (design review R5-1)
def cut_macro(pin_rects_by_layer, obstructions=None):
    return access.Macro("cut_pin", 2000, 2380, {"A": pin_rects_by_layer}, obstructions or {})


@pytest.mark.parametrize("bottom, clashes", [(1190, False), (1185, True)], ids=["at-190", "185"])
def test_mcon_spacing_to_a_cell_contact_beyond_the_li1(bottom, clashes):
    macro = cut_macro({"li1": [(145, 500, 315, 1000)]})
    found = access.cut_clashes(macro, {"mcon": [(145, bottom, 315, bottom + 170)]})
    print(f"cut_pin: A's li1 up to 1.000 um, a cell mcon from {bottom / 1000:.3f} um: {len(found)} clashing places",
          flush=True)
    assert bool(found) == clashes


@pytest.mark.parametrize("left, clashes", [(570, False), (565, True)], ids=["at-170", "165"])
def test_via_spacing_to_a_cell_via_beside_the_met1(left, clashes):
    macro = cut_macro({"li1": [(145, 500, 315, 670)], "met1": [(0, 500, 400, 800)]})
    found = access.cut_clashes(macro, {"via": [(left, 575, left + 150, 725)]})
    print(f"cut_pin: A's met1 up to 0.400 um, a cell via from {left / 1000:.3f} um: {len(found)} clashing places",
          flush=True)
    assert bool(found) == clashes


def test_mcon_whose_pad_meets_an_obstruction_is_not_a_place():
    macro = cut_macro({"li1": [(145, 500, 315, 670)]}, {"met1": [(0, 700, 460, 900)]})
    found = access.cut_clashes(macro, {"mcon": [(145, 840, 315, 1010)]})
    print(f"cut_pin: the router's pad would meet met1 OBS, so its place is not counted: {found}", flush=True)
    assert found == []


def test_contact_landed_on_exactly_is_not_a_clash():
    macro = cut_macro({"li1": [(145, 500, 315, 670)]})
    assert access.cut_clashes(macro, {"mcon": [(145, 500, 315, 670)]}) == []


@pytest.mark.parametrize("order", [(100, 150), (150, 100)], ids=["near-first", "near-second"])
def test_refusal_names_the_nearest_clash(order):
    text = lef_text_with_a_strip()
    cuts = {"mcon": [(145 + 170 + gap, 500, 315 + 170 + gap, 670) for gap in order]}
    with pytest.raises(lef.LefError, match="0.100 um from the cell's own at \\(0.415, 0.500\\) um") as error:
        lef.check_cuts("cut_pin", text, cuts)
    print(f"cells mcons {order[0]} and {order[1]} nm beside A's li1: {error.value}", flush=True)


def test_garbled_abstract_fails_the_cut_check():
    text = lef_text_with_a_strip().replace("END cut_pin", "")
    with pytest.raises(access.AccessError, match="has no END cut_pin") as error:
        lef.check_cuts("cut_pin", text, {"mcon": []})
    print(f"abstract without its END: {error.value}", flush=True)


def lef_text_with_a_strip():
    return "\n".join(["MACRO cut_pin", "  SIZE 2.000 BY 2.380 ;", "  PIN A", "    PORT", "      LAYER li1 ;",
                      "        RECT 0.145 0.500 0.315 1.000 ;", "    END", "  END A", "END cut_pin", ""])
