"""LEF abstracts from the layout and the schematic."""

from pathlib import Path

import klayout.db as db

from monopitch.layout import access, pcells
from monopitch.layout import template as tp
from monopitch.netlist import cdl

METALS = ("li1", "met1", "met2")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
GENERATOR = "python -m monopitch.layout.build"
CLASSES = {"tap": "CORE WELLTAP", "fill_1": "CORE SPACER", "fill_2": "CORE SPACER"}


class LefError(ValueError):
    pass


def um(value):
    return f"{value * tp.DBU_UM:.3f}"


def rect_lines(region, indent="        "):
    lines = []
    for polygon in region.each_merged():
        for part in db.Region(polygon).decompose_convex(db.Polygon.PO_horizontal):
            box = part.bbox()
            lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
    return sorted(lines)


def layer_region(layout, cell, name):
    index = layout.find_layer(*tp.LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, name):
    index = layout.find_layer(*tp.LAYERS[name])
    if index is None:
        return []
    return [(item.shape().text_string, item.trans() * item.shape().text.trans.disp.to_p())
            for item in cell.begin_shapes_rec(index).each() if item.shape().is_text()]


def mcon_track(region):
    """The x of a vertical track where the region holds a whole mcon, or None."""
    box = region.bbox()
    if box.empty():
        return None
    half = pcells.MCON // 2
    first = -(-(box.left + half - tp.VERTICAL_TRACK_OFFSET) // tp.VERTICAL_TRACK_PITCH)
    last = (box.right - half - tp.VERTICAL_TRACK_OFFSET) // tp.VERTICAL_TRACK_PITCH
    for index in range(first, last + 1):
        x = tp.vertical_track(index)
        strip = db.Region(db.Box(x - half, box.bottom, x + half, box.top))

        # find the heights where the whole strip is li1
        gaps = sorted((part.bbox().bottom, part.bbox().top) for part in (strip - region).each_merged())
        low = box.bottom
        for bottom, top in gaps + [(box.top, box.top)]:
            if bottom - low >= pcells.MCON:
                return x
            low = max(low, top)
    return None


def own_contacts(name, pin, li1, contacts):
    """The li1 PORT of a signal pin: the cell's own contacts in its li1, or all of its li1 if it has none.

    The block's router lands its contact in a pin's li1 without seeing the cell's contacts, so where
    the cell has one it offers only that contact's square, on a vertical track, for the router's
    contact to land on exactly; any other place in the li1 might overlap it or come closer than the
    contact spacing (design review S10).
    """
    own = contacts.interacting(li1)
    if own.is_empty():
        return li1
    for polygon in own.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != pcells.MCON or box.height() != pcells.MCON:
            raise LefError(f"{name}: pin {pin} holds a contact {box} that is not one mcon")
        if (box.center().x - tp.VERTICAL_TRACK_OFFSET) % tp.VERTICAL_TRACK_PITCH:
            raise LefError(f"{name}: pin {pin} holds a contact at x = {um(box.center().x)}, off the vertical "
                           f"tracks, where the block's contact would overlap it")
        if not db.Region(box).not_inside(li1).is_empty():
            raise LefError(f"{name}: pin {pin}'s contact at y = {um(box.center().y)} reaches past its li1 pin shape")
    return own


def check_signal_pins(name, pins):
    """Refuse a signal pin whose PORT holds no li1 where an mcon lands on a vertical track."""
    for port, layers in pins.items():
        if port in cdl.SUPPLIES:
            continue
        if "li1" not in layers:
            raise LefError(f"{name}: signal pin {port} has no li1 in its PORT")
        if mcon_track(layers["li1"]) is None:
            raise LefError(f"{name}: signal pin {port} has no li1 that holds a "
                           f"{um(pcells.MCON)} um mcon on a vertical track")


def abstract(gds, schematic, name=None):
    """Return the LEF text of one cell."""
    layout = db.Layout()
    layout.read(str(gds))
    name = name or Path(gds).stem
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell {name}")
    subckt = cdl.cell(schematic, name)
    outline = layer_region(layout, cell, "areaid.sc").bbox()
    if outline.empty():
        raise LefError(f"{name}: no areaid.sc outline")
    if outline.left != 0 or outline.bottom != 0 or outline.width() % tp.SITE_WIDTH or \
            outline.height() % tp.ROW_HEIGHT:
        raise LefError(f"{name}: outline {outline} is not a whole number of sites from the origin")
    site = {1: tp.SITE, 2: tp.SITE_DOUBLE}.get(outline.height() // tp.ROW_HEIGHT)
    if site is None:
        raise LefError(f"{name}: no site is {um(outline.height())} um high")

    # pins from the labelled pin shapes
    pins, covered = {}, {metal: db.Region() for metal in METALS}
    for metal in METALS:
        shapes = layer_region(layout, cell, metal + ".pin")
        shapes.merge()
        for text, position in labels(layout, cell, metal + ".label"):
            if text not in subckt.ports:
                raise LefError(f"{name}: label {text} on {metal} names no port of the schematic")
            if text not in cdl.SUPPLIES and (position.x - tp.VERTICAL_TRACK_OFFSET) % tp.VERTICAL_TRACK_PITCH:
                raise LefError(f"{name}: pin {text} is labelled at x = {um(position.x)}, off the vertical tracks")
            hit = db.Region([polygon for polygon in shapes.each() if polygon.inside(position)])
            if hit.is_empty():
                raise LefError(f"{name}: label {text} on {metal} lies on no pin shape")
            pins.setdefault(text, {}).setdefault(metal, db.Region())
            pins[text][metal] += hit
    contacts = layer_region(layout, cell, "mcon")
    for text, layers in pins.items():
        if text not in cdl.SUPPLIES and "li1" in layers:
            layers["li1"] = own_contacts(name, text, layers["li1"], contacts)
        for metal in METALS:
            covered[metal] += layers.get(metal, db.Region())
    nwell = layer_region(layout, cell, "nwell")
    nwell.merge()
    if "VPB" in subckt.ports and not nwell.is_empty():
        pins.setdefault("VPB", {})["nwell"] = nwell
    if "VNB" in subckt.ports:
        pins.setdefault("VNB", {})["pwell"] = db.Region(outline) - nwell
    missing = [port for port in subckt.ports if port not in pins]
    if missing:
        raise LefError(f"{name}: no pin shape for port {' '.join(missing)}")
    check_signal_pins(name, pins)

    lines = [
        f"# Generated by {GENERATOR} from the layout and schematics/{name}.cdl; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        f"  CLASS {CLASSES.get(name, 'CORE')} ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for port in subckt.ports:
        direction = DIRECTIONS[subckt.directions.get(port, "B")]
        use = {"VGND": "GROUND", "VNB": "GROUND", "VPWR": "POWER", "VPB": "POWER"}.get(port, "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in ("VGND", "VPWR"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, region in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += rect_lines(region)
        lines += ["    END", f"  END {port}"]
    obstruction = []
    for metal in METALS:
        rest = layer_region(layout, cell, metal) - covered[metal]
        if not rest.is_empty():
            obstruction.append(f"      LAYER {metal} ;")
            obstruction += rect_lines(rest)
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    text = "\n".join(lines)
    check_cuts(name, text, {layer: [(box.left, box.bottom, box.right, box.top)
                                    for box in (polygon.bbox() for polygon in layer_region(layout, cell, layer).each())]
                            for layer in ("mcon", "via")})
    return text


def check_cuts(name, text, cuts):
    """Refuse an abstract that lets the block's router put a cut too near one of the cell's own."""
    clashes = access.cut_clashes(access.parse(text, name), cuts)
    if clashes:
        pin, layer, (x, y), cut, distance = min(clashes, key=lambda item: item[4])
        raise LefError(f"{name}: pin {pin} lets the router put an {layer} at ({um(x)}, {um(y)}) um, "
                       f"{distance / 1000:.3f} um from the cell's own at ({um(cut[0])}, {um(cut[1])}) um, "
                       f"and {len(clashes)} such places in all")


def sites():
    """LEF text of the template's two sites."""
    lines = [f"# Generated by {GENERATOR} from monopitch/layout/template.py; do not edit.", "VERSION 5.7 ;"]
    for site, rows in ((tp.SITE, 1), (tp.SITE_DOUBLE, 2)):
        lines += [f"SITE {site}", "  CLASS CORE ;", "  SYMMETRY Y ;",
                  f"  SIZE {um(tp.SITE_WIDTH)} BY {um(tp.ROW_HEIGHT * rows)} ;", f"END {site}", ""]
    lines += ["END LIBRARY", ""]
    return "\n".join(lines)
