"""LEF writer on small cells."""

import re

import pytest

from conftest import CASES, schematic
from monopitch.layout import lef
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
