"""Device and contact PCells."""

import klayout.db as db

from monopitch.layout import template as tp

LIBRARY = "monopitch"

# kit rules, nanometres
LICON = 170
LICON_SPACE = 170
LICON_TO_GATE = 55            # licon.11
DIFF_ENCLOSE = 40             # licon.5a
DIFF_ENCLOSE_END = 60         # licon.5c
TAP_ENCLOSE = 120             # licon.7
POLY_ENCLOSE = 50             # licon.8
POLY_ENCLOSE_END = 80         # licon.8a
LI_ENCLOSE_END = 80           # li.5
DIFF_PAST_GATE = 250          # poly.7
POLY_PAST_DIFF = 130          # poly.8
POLY_SPACE = 210              # poly.2
N_PAD_TO_DIFF = 190           # licon.14
P_PAD_TO_DIFF = 235           # licon.9 with psdm.5a
TAP_MIN_AREA = 70110            # nsd.10b, psd.10b, in nm2
IMPLANT_ENCLOSE = 125         # nsd.5a, psd.5a
NWELL_ENCLOSE = 180           # diff/tap.8, diff/tap.10
HVTP_ENCLOSE = 180
NPC_ENCLOSE = 100
MCON = 170
MCON_SPACE = 190
MET1_ENCLOSE = 30             # met1.4
MET1_ENCLOSE_END = 60         # met1.5
VIA = 150
VIA_SPACE = 170
VIA_MET_ENCLOSE = 55
VIA_MET_ENCLOSE_END = 85

CONTACT_PITCH = LICON + LICON_SPACE
GATE_HALF = tp.GATE_LENGTH // 2
DEFAULT_GAP = tp.CONTACTED_GATE_PITCH - tp.GATE_LENGTH


class ParameterError(ValueError):
    pass


def nm(value_um):
    """Convert micrometres to nanometres, refusing values off the drawn grid."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % tp.GRID:
        raise ParameterError(f"{value_um} um is off the {tp.GRID / 1000} um grid")
    return value


def numbers(text):
    return [float(item) for item in text.split(",") if item.strip()] if text.strip() else []


def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def fet_model(kind, width_nm):
    if kind == "pfet":
        return "sky130_fd_pr__pfet_01v8_hvt"
    if width_nm < tp.NFET_MIN_WIDTH:
        return "sky130_fd_pr__special_nfet_01v8"
    return "sky130_fd_pr__nfet_01v8"


def check_fet(kind, w, l, fingers, gaps, contacts, contact_rows, gate_contacts):
    """Check a transistor's parameters and return them in nanometres."""
    if kind not in ("nfet", "pfet"):
        raise ParameterError(f"unknown device {kind}")
    if fingers < 1:
        raise ParameterError(f"{kind} needs at least one finger, got {fingers}")
    width, length = nm(w), nm(l)
    least = tp.SPECIAL_NFET_MIN_WIDTH if kind == "nfet" else tp.PFET_MIN_WIDTH
    most = tp.NFET_MAX_FINGER if kind == "nfet" else tp.PFET_MAX_FINGER
    if width < least:
        raise ParameterError(f"{kind} finger width {w} um is under the kit's minimum of {least / 1000} um")
    if width > most:
        raise ParameterError(f"{kind} finger width {w} um is over the template's {most / 1000} um; add fingers")
    if length < tp.GATE_LENGTH:
        raise ParameterError(f"gate length {l} um is under {tp.GATE_LENGTH / 1000} um")
    gap_list = [nm(value) for value in numbers(gaps)] or [DEFAULT_GAP] * (fingers - 1)
    if len(gap_list) != fingers - 1:
        raise ParameterError(f"{fingers} fingers need {fingers - 1} gaps, got {len(gap_list)}")
    pattern = contacts or "c" * (fingers + 1)
    if len(pattern) != fingers + 1 or set(pattern) - set("c-"):
        raise ParameterError(f"contacts '{contacts}' must give c or - for each of {fingers + 1} diffusions")
    pads = gate_contacts or "-" * fingers
    if len(pads) != fingers or set(pads) - set("tb-"):
        raise ParameterError(f"gate contacts '{gate_contacts}' must give t, b or - for each of {fingers} gates")
    if contact_rows < 1:
        raise ParameterError("a contacted diffusion needs at least one contact row")
    if 110 + LICON + CONTACT_PITCH * (contact_rows - 1) + DIFF_ENCLOSE > width:
        raise ParameterError(f"{contact_rows} contact rows do not fit a {w} um finger")
    for index, gap in enumerate(gap_list):
        contacted = pattern[index + 1] == "c"
        least_gap = 2 * LICON_TO_GATE + LICON if contacted else POLY_SPACE
        side_pads = {pads[index], pads[index + 1]} - {"-"}
        if pads[index] != "-" and pads[index] == pads[index + 1]:
            least_gap = max(least_gap, 2 * POLY_ENCLOSE + LICON + POLY_SPACE - length)
        elif side_pads:
            least_gap = max(least_gap, POLY_ENCLOSE + LICON // 2 - length // 2 + POLY_SPACE)
        if gap < least_gap:
            raise ParameterError(f"gap {index} of {gap / 1000} um is under {least_gap / 1000} um (licon.11, poly.2)")
    return width, length, gap_list, pattern, pads


def check_poly_extension(value):
    extension = nm(value)
    if extension < POLY_PAST_DIFF:
        raise ParameterError(f"poly extension {value} um is under {POLY_PAST_DIFF / 1000} um past the diffusion (poly.8)")
    return extension


def fet_shapes(kind, w, l, fingers=1, gaps="", contacts="", contact_rows=1, gate_contacts="",
               poly_below=POLY_PAST_DIFF / 1000, poly_above=POLY_PAST_DIFF / 1000, shifts=""):
    """Shapes of one transistor row, diffusion from y = 0 to w and from x = 0."""
    width, length, gap_list, pattern, pads = check_fet(kind, w, l, fingers, gaps, contacts, contact_rows,
                                                      gate_contacts)
    below, above = check_poly_extension(poly_below), check_poly_extension(poly_above)
    shift_list = [nm(value) for value in numbers(shifts)] or [0] * (fingers + 1)
    if len(shift_list) != fingers + 1:
        raise ParameterError(f"shifts '{shifts}' must give one value for each of {fingers + 1} diffusions")
    shapes = {name: [] for name in ("diff", "poly", "licon", "li1", "npc", "nsdm", "psdm", "hvtp")}

    # gate positions
    end = LICON_TO_GATE + LICON + DIFF_ENCLOSE
    left_end = end if pattern[0] == "c" else DIFF_PAST_GATE
    right_end = end if pattern[-1] == "c" else DIFF_PAST_GATE
    gates = [left_end]
    for gap in gap_list:
        gates.append(gates[-1] + length + gap)
    right = gates[-1] + length + right_end
    shapes["diff"].append(box(0, 0, right, width))

    # diffusion contacts
    if kind == "nfet":
        rows = [110 + CONTACT_PITCH * index for index in range(contact_rows)]
    else:
        rows = [width - 110 - LICON - CONTACT_PITCH * index for index in range(contact_rows)]
    edges = [0] + [x for gate in gates for x in (gate, gate + length)] + [right]
    for index, mark in enumerate(pattern):
        if mark != "c":
            if shift_list[index]:
                raise ParameterError(f"diffusion {index} has no contact to shift")
            continue
        low, high = edges[2 * index], edges[2 * index + 1]
        if shift_list[index] and index in (0, fingers):
            raise ParameterError(f"contact {index} sits at the end of the diffusion and cannot be shifted")
        if index == 0:
            x0 = high - LICON_TO_GATE - LICON
        elif index == fingers:
            x0 = low + LICON_TO_GATE
        else:
            x0 = (low + high) // 2 - LICON // 2
            x0 -= x0 % tp.GRID
            x0 += shift_list[index]
            if x0 - low < LICON_TO_GATE or high - x0 - LICON < LICON_TO_GATE:
                raise ParameterError(f"contact {index} shifted by {shift_list[index] / 1000} um is under "
                                     f"{LICON_TO_GATE / 1000} um from a gate (licon.11)")
        for y in rows:
            shapes["licon"].append(box(x0, y, x0 + LICON, y + LICON))
        shapes["li1"].append(box(x0, min(rows) - LI_ENCLOSE_END, x0 + LICON, max(rows) + LICON + LI_ENCLOSE_END))

    # gates and their contacts
    pad_gap = N_PAD_TO_DIFF if kind == "nfet" else P_PAD_TO_DIFF
    for gate, pad in zip(gates, pads):
        bottom, top = -below, width + above
        centre = gate + length // 2
        x0 = centre - LICON // 2
        if pad == "t":
            cut = box(x0, width + pad_gap, x0 + LICON, width + pad_gap + LICON)
        elif pad == "b":
            cut = box(x0, -pad_gap - LICON, x0 + LICON, -pad_gap)
        if pad != "-":
            shapes["licon"].append(cut)
            shapes["poly"].append(box(cut.left - POLY_ENCLOSE, cut.bottom - POLY_ENCLOSE_END,
                                      cut.right + POLY_ENCLOSE, cut.top + POLY_ENCLOSE_END))
            shapes["li1"].append(box(cut.left, cut.bottom - LI_ENCLOSE_END, cut.right, cut.top + LI_ENCLOSE_END))
            shapes["npc"].append(cut.enlarged(NPC_ENCLOSE, NPC_ENCLOSE))
            bottom = min(bottom, cut.bottom - POLY_ENCLOSE_END)
            top = max(top, cut.top + POLY_ENCLOSE_END)
        shapes["poly"].append(box(gate, bottom, gate + length, top))

    # implants
    implant = "nsdm" if kind == "nfet" else "psdm"
    shapes[implant].append(box(0, 0, right, width).enlarged(IMPLANT_ENCLOSE, IMPLANT_ENCLOSE))
    if kind == "pfet":
        shapes["hvtp"].append(box(0, 0, right, width).enlarged(HVTP_ENCLOSE, HVTP_ENCLOSE))
    return shapes, gates, edges


def contact_row_shapes(pair, length):
    """A row of licon or poly contacts with li1 over them, along x."""
    if pair not in ("diff", "tap", "poly"):
        raise ParameterError(f"unknown layer pair {pair}-li1; use diff, tap or poly")
    size = nm(length)
    end = {"diff": DIFF_ENCLOSE_END, "tap": TAP_ENCLOSE, "poly": POLY_ENCLOSE_END}[pair]
    side = {"diff": DIFF_ENCLOSE, "tap": 0, "poly": POLY_ENCLOSE}[pair]
    count = (size - 2 * end + LICON_SPACE) // CONTACT_PITCH
    if count < 1:
        raise ParameterError(f"a {pair} contact row of {length} um holds no contact")
    used = count * CONTACT_PITCH - LICON_SPACE
    start = (size - used) // 2
    start -= start % tp.GRID
    shapes = {pair: [box(0, -side, size, LICON + side)], "licon": [], "li1": []}
    for index in range(count):
        x = start + index * CONTACT_PITCH
        shapes["licon"].append(box(x, 0, x + LICON, LICON))
    shapes["li1"].append(box(start - LI_ENCLOSE_END, 0, start + used + LI_ENCLOSE_END, LICON))
    if pair == "poly":
        shapes["npc"] = [box(start, 0, start + used, LICON).enlarged(NPC_ENCLOSE, NPC_ENCLOSE)]
    return shapes


def via_row_shapes(pair, length):
    """A row of mcon or via cuts with both metals over them, along x."""
    if pair not in ("li1-met1", "met1-met2"):
        raise ParameterError(f"unknown layer pair {pair}; use li1-met1 or met1-met2")
    size = nm(length)
    if pair == "li1-met1":
        cut, space, lower, upper, enclose, enclose_end = MCON, MCON_SPACE, "li1", "met1", MET1_ENCLOSE, MET1_ENCLOSE_END
        cut_layer = "mcon"
    else:
        cut, space, lower, upper = VIA, VIA_SPACE, "met1", "met2"
        enclose, enclose_end, cut_layer = VIA_MET_ENCLOSE, VIA_MET_ENCLOSE_END, "via"
    count = (size - 2 * enclose_end + space) // (cut + space)
    if count < 1:
        raise ParameterError(f"a {pair} row of {length} um holds no cut")
    used = count * (cut + space) - space
    start = (size - used) // 2
    start -= start % tp.GRID
    shapes = {cut_layer: [], lower: [], upper: []}
    for index in range(count):
        x = start + index * (cut + space)
        shapes[cut_layer].append(box(x, 0, x + cut, cut))
    row = box(start, 0, start + used, cut)
    shapes[upper].append(row.enlarged(enclose_end, enclose))
    lower_enclose = 0 if pair == "li1-met1" else enclose
    lower_enclose_end = 0 if pair == "li1-met1" else enclose_end
    shapes[lower].append(row.enlarged(lower_enclose_end, lower_enclose))
    return shapes


def well_tap_shapes(kind, width):
    """A contacted tap along x: n-tap in n-well, or p-tap, enclosing its contacts by 0.12 um across the row."""
    if kind not in ("n", "p"):
        raise ParameterError(f"unknown tap kind {kind}; use n or p")
    size = nm(width)
    count = (size + LICON_SPACE) // CONTACT_PITCH
    if count < 1:
        raise ParameterError(f"a {kind}-tap of {width} um holds no contact")
    used = count * CONTACT_PITCH - LICON_SPACE
    start = (size - used) // 2
    start -= start % tp.GRID
    # Grow the tap along its contacts where it is short of the minimum tap area (nsd.10b, psd.10b).
    reach = TAP_ENCLOSE
    while size * (LICON + 2 * reach) < TAP_MIN_AREA:
        reach += tp.GRID
    body = box(0, -reach, size, LICON + reach)
    shapes = {"tap": [body], "licon": [], "li1": [box(start, -LI_ENCLOSE_END, start + used, LICON + LI_ENCLOSE_END)]}
    for index in range(count):
        x = start + index * CONTACT_PITCH
        shapes["licon"].append(box(x, 0, x + LICON, LICON))
    implant = "nsdm" if kind == "n" else "psdm"
    shapes[implant] = [body.enlarged(IMPLANT_ENCLOSE, IMPLANT_ENCLOSE)]
    if kind == "n":
        shapes["nwell"] = [body.enlarged(NWELL_ENCLOSE, NWELL_ENCLOSE)]
    return shapes


class ShapesPCell(db.PCellDeclarationHelper):
    """A PCell that inserts the shapes of one drawing function."""

    def insert(self, shapes):
        for name, boxes in shapes.items():
            index = self.layout.layer(*tp.LAYERS[name])
            for item in boxes:
                self.cell.shapes(index).insert(item)


class Fet(ShapesPCell):
    kind = "nfet"

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "finger width (um)", default=DEFAULT_WIDTH[self.kind])
        self.param("l", self.TypeDouble, "gate length (um)", default=0.15)
        self.param("fingers", self.TypeInt, "fingers", default=1)
        self.param("gaps", self.TypeString, "gaps between gates (um, comma separated)", default="")
        self.param("contacts", self.TypeString, "c or - for each diffusion", default="")
        self.param("contact_rows", self.TypeInt, "contact rows per diffusion", default=1)
        self.param("gate_contacts", self.TypeString, "t, b or - for each gate", default="")
        self.param("poly_below", self.TypeDouble, "poly past the diffusion, below (um)", default=POLY_PAST_DIFF / 1000)
        self.param("poly_above", self.TypeDouble, "poly past the diffusion, above (um)", default=POLY_PAST_DIFF / 1000)
        self.param("shifts", self.TypeString, "contact shift in each diffusion (um, comma separated)", default="")

    def display_text_impl(self):
        return f"{self.kind} w={self.w} l={self.l} x{self.fingers}"

    def produce_impl(self):
        shapes, _, _ = fet_shapes(self.kind, self.w, self.l, self.fingers, self.gaps, self.contacts,
                                  self.contact_rows, self.gate_contacts, self.poly_below, self.poly_above,
                                  self.shifts)
        self.insert(shapes)


class Nfet(Fet):
    kind = "nfet"


class Pfet(Fet):
    kind = "pfet"


class ContactRow(ShapesPCell):
    def __init__(self):
        super().__init__()
        self.param("pair", self.TypeString, "lower layer: diff, tap or poly", default="diff")
        self.param("length", self.TypeDouble, "row length (um)", default=0.33)

    def produce_impl(self):
        self.insert(contact_row_shapes(self.pair, self.length))


class ViaRow(ShapesPCell):
    def __init__(self):
        super().__init__()
        self.param("pair", self.TypeString, "li1-met1 or met1-met2", default="li1-met1")
        self.param("length", self.TypeDouble, "row length (um)", default=0.29)

    def produce_impl(self):
        self.insert(via_row_shapes(self.pair, self.length))


class WellTap(ShapesPCell):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="p")
        self.param("width", self.TypeDouble, "tap length (um)", default=0.46)

    def produce_impl(self):
        self.insert(well_tap_shapes(self.kind, self.width))


def check_fet_params(kind, params):
    """Check every parameter of a transistor row by drawing it, and return the checked sizes."""
    args = (kind, params.get("w", DEFAULT_WIDTH[kind]), params.get("l", 0.15), params.get("fingers", 1),
            params.get("gaps", ""), params.get("contacts", ""), params.get("contact_rows", 1),
            params.get("gate_contacts", ""))
    fet_shapes(*args, params.get("poly_below", POLY_PAST_DIFF / 1000), params.get("poly_above", POLY_PAST_DIFF / 1000),
               params.get("shifts", ""))
    return check_fet(*args)


DEFAULT_WIDTH = {"nfet": 0.52, "pfet": 0.79}

CHECKS = {
    "nfet": lambda p: check_fet_params("nfet", p),
    "pfet": lambda p: check_fet_params("pfet", p),
    "contact_row": lambda p: contact_row_shapes(p.get("pair", "diff"), p.get("length", 0.33)),
    "via_row": lambda p: via_row_shapes(p.get("pair", "li1-met1"), p.get("length", 0.29)),
    "well_tap": lambda p: well_tap_shapes(p.get("kind", "p"), p.get("width", 0.46)),
}


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Monopitch devices and contacts"
        self.layout().register_pcell("nfet", Nfet())
        self.layout().register_pcell("pfet", Pfet())
        self.layout().register_pcell("contact_row", ContactRow())
        self.layout().register_pcell("via_row", ViaRow())
        self.layout().register_pcell("well_tap", WellTap())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = Library()
    return _library


def place(cell, name, x, y, **params):
    """Check the parameters, then place one PCell variant at (x, y) nanometres."""
    if name not in CHECKS:
        raise ParameterError(f"no PCell {name} in library {LIBRARY}")
    CHECKS[name](params)
    library()
    variant = cell.layout().create_cell(name, LIBRARY, params)
    if variant is None:
        raise ParameterError(f"library {LIBRARY} did not make {name}")
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(x, y)))
    return variant
