"""LEF writer on pin shapes that lie inside another pin's outline."""

import re

from conftest import CASES
from monopitch.layout import lef
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas

SCHEMATIC = CASES / "lef" / "cells.cdl"


def port_rects(text, pin):
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", text, re.M | re.S).group(1)
    found, layer = {}, None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(layer, []).append(tuple(words[1:5]))
    return found


def test_pin_inside_the_outline_of_another_keeps_its_own_metal(tmp_path):
    # A's met1 is a U round Y's met1, so Y's label lies inside A's bounding box but off A's metal
    canvas = Canvas("wide", sites=4)
    canvas.row_template()
    for text, track in (("A", 0), ("Y", 3)):
        x = tp.vertical_track(track)
        canvas.pin(text, "li1", x - 85, 865, x + 85, 1195)
    for box in ((70, 380, 390, 1660), (70, 1460, 1710, 1600), (1390, 380, 1710, 1660)):
        canvas.rect("met1", *box)
        canvas.rect("met1.pin", *box)
    canvas.label("A", "met1.label", 230, 1000)
    canvas.pin("Y", "met1", 600, 700, 1180, 1200, label_x=690)
    gds = tmp_path / "wide.gds"
    canvas.write(gds)

    text = lef.abstract(gds, SCHEMATIC)
    ports = {pin: port_rects(text, pin) for pin in ("A", "Y")}
    print(f"nested: A met1 {ports['A']['met1']}, Y met1 {ports['Y']['met1']}", flush=True)
    assert ports["Y"]["met1"] == [("0.600", "0.700", "1.180", "1.200")]
    assert len(ports["A"]["met1"]) >= 3
    assert not set(ports["A"]["met1"]) & set(ports["Y"]["met1"])
