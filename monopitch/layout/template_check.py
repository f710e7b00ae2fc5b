"""Template arithmetic checks."""

import os
import re
from pathlib import Path

from monopitch.layout import pcells
from monopitch.layout import template as tp

KIT = "sky130A"
MET1_WIDTH = 140              # met1.1
MET1_SPACE = 140              # met1.2
NDIFF_TO_NWELL = 340          # difftap.9

# template numbers that must lie on the drawn grid
GRID_NAMES = ("SITE_WIDTH", "ROW_HEIGHT", "RAIL_WIDTH", "LI_RAIL_WIDTH", "MET1_TRACK_OFFSET", "MET1_TRACK_PITCH",
              "VERTICAL_TRACK_OFFSET", "VERTICAL_TRACK_PITCH", "NDIFF_BOTTOM", "PDIFF_TOP", "NFET_MAX_FINGER",
              "PFET_MAX_FINGER", "MIDDLE_GAP", "CONTACTED_GATE_PITCH", "POLY_CONTACT_BOTTOM", "POLY_CONTACT_TOP",
              "NWELL_BOTTOM", "NSDM_TOP", "PSDM_BOTTOM", "NPC_BOTTOM", "NPC_TOP")


class TemplateError(ValueError):
    pass


def number(numbers, name):
    """Return one template number in nanometres, refusing a missing or garbled entry."""
    if name not in numbers:
        raise TemplateError(f"template number {name} is missing")
    value = numbers[name]
    if isinstance(value, bool) or not isinstance(value, int):
        raise TemplateError(f"template number {name} = {value!r} is not a whole number of nanometres")
    return value


def template_numbers():
    return {name: getattr(tp, name) for name in dir(tp) if name.isupper()}


def middle_gap(n_pad_to_diff=pcells.N_PAD_TO_DIFF, pad=pcells.LICON, p_pad_to_diff=pcells.P_PAD_TO_DIFF):
    return n_pad_to_diff + pad + p_pad_to_diff


def finger_budget(numbers):
    """Room left for one nfet and one pfet finger between the edge margins and the middle gap."""
    row = number(numbers, "ROW_HEIGHT")
    bottom = number(numbers, "NDIFF_BOTTOM")
    top_margin = row - number(numbers, "PDIFF_TOP")
    return row - bottom - top_margin - middle_gap()


def check_fingers(numbers):
    budget = finger_budget(numbers)
    total = number(numbers, "NFET_MAX_FINGER") + number(numbers, "PFET_MAX_FINGER")
    if total > budget:
        raise TemplateError(f"fingers add up to {total / 1000} um, over the row's {budget / 1000} um")
    return budget - total


def check_middle_gap(numbers):
    gap = number(numbers, "MIDDLE_GAP")
    if gap < middle_gap():
        raise TemplateError(f"middle gap {gap / 1000} um is under {middle_gap() / 1000} um (licon.14, licon.9)")
    return gap - middle_gap()


def free_met1_tracks(numbers, width=MET1_WIDTH, space=MET1_SPACE):
    """Met1 tracks of one row that a wire of the given width can use beside both rails."""
    row = number(numbers, "ROW_HEIGHT")
    offset = number(numbers, "MET1_TRACK_OFFSET")
    pitch = number(numbers, "MET1_TRACK_PITCH")
    rail_half = number(numbers, "RAIL_WIDTH") // 2
    if pitch <= 0:
        raise TemplateError(f"met1 track pitch {pitch} nm is not positive")
    free = []
    for y in range(offset, row, pitch):
        if y - width // 2 >= rail_half + space and row - y - width // 2 >= rail_half + space:
            free.append(y)
    return tuple(free)


def check_free_tracks(numbers):
    claimed = tuple(numbers.get("FREE_MET1_TRACKS", ()))
    found = free_met1_tracks(numbers)
    if claimed != found:
        raise TemplateError(f"free met1 tracks {claimed} differ from {found} beside the "
                            f"{number(numbers, 'RAIL_WIDTH') / 1000} um rails")
    return found


def check_grid(numbers, names=GRID_NAMES):
    off = [name for name in names if number(numbers, name) % tp.GRID]
    if off:
        raise TemplateError(f"off the {tp.GRID / 1000} um grid: {', '.join(off)}")


def nwell_window(numbers):
    """Lowest and highest n-well edge between the widest fingers (difftap.9, difftap.8)."""
    ndiff_top = number(numbers, "NDIFF_BOTTOM") + number(numbers, "NFET_MAX_FINGER")
    pdiff_bottom = number(numbers, "PDIFF_TOP") - number(numbers, "PFET_MAX_FINGER")
    return ndiff_top + NDIFF_TO_NWELL, pdiff_bottom - pcells.NWELL_ENCLOSE


def check_nwell(numbers):
    low, high = nwell_window(numbers)
    edge = number(numbers, "NWELL_BOTTOM")
    if not low <= edge <= high:
        raise TemplateError(f"n-well edge {edge / 1000} um lies outside {low / 1000} to {high / 1000} um "
                            f"(difftap.9, difftap.8)")
    return edge - low, high - edge


def pad_margins(pad_bottom, pad_top, ndiff_top, pdiff_bottom):
    """Spare of a poly contact against licon.14 below it and licon.9 with psdm.5a above it."""
    return {"licon.14": pad_bottom - ndiff_top - pcells.N_PAD_TO_DIFF,
            "licon.9 + psdm.5a": pdiff_bottom - pad_top - pcells.P_PAD_TO_DIFF}


def tightest(margins):
    if not margins:
        raise TemplateError("no margins to compare")
    name = min(margins, key=lambda key: (margins[key], key))
    return name, margins[name]


def check_pad(pad_bottom, pad_top, ndiff_top, pdiff_bottom):
    name, spare = tightest(pad_margins(pad_bottom, pad_top, ndiff_top, pdiff_bottom))
    if spare < 0:
        raise TemplateError(f"poly contact at y = {pad_bottom / 1000} um is {-spare / 1000} um short of {name}")
    return name, spare


def pad_row(kind, width, bottom):
    """The poly contact cut that a one-finger fet draws with its diffusion bottom at the given y."""
    pad = "t" if kind == "nfet" else "b"
    shapes, _, _ = pcells.fet_shapes(kind, width / 1000, tp.GATE_LENGTH / 1000, gate_contacts=pad)
    poly_cut = min(shapes["licon"], key=lambda item: item.bottom if pad == "b" else -item.top)
    return poly_cut.bottom + bottom, poly_cut.top + bottom


def check(numbers=None):
    """Every template check; returns the finger spare and the middle gap spare in nanometres."""
    numbers = template_numbers() if numbers is None else numbers
    check_grid(numbers)
    gap_spare = check_middle_gap(numbers)
    finger_spare = check_fingers(numbers)
    check_free_tracks(numbers)
    check_nwell(numbers)
    return finger_spare, gap_spare


# kit rules from the PDK's own decks
def kit_file(kit, *parts):
    if not os.environ.get("PDK_ROOT"):
        raise TemplateError("PDK_ROOT is not set, so the kit's rule decks cannot be read")
    root = Path(os.environ["PDK_ROOT"])
    path = root.joinpath(kit, "libs.tech", *parts)
    if not path.is_file():
        raise TemplateError(f"kit {kit}: no {Path(*parts)} under {root}")
    return path


def magic_rules(kit=KIT):
    """Values in nanometres of each rule name in the drc section of the kit's Magic technology file."""
    text = kit_file(kit, "magic", f"{kit}.tech").read_text()
    section = re.search(r"^drc\n(.*?)^end", text, re.S | re.M)
    if section is None:
        raise TemplateError(f"kit {kit}: the Magic technology file has no drc section")
    rules = {}
    for statement in re.sub(r"\\\n", " ", section.group(1)).splitlines():
        found = re.match(r"\s*(width|spacing|surround|overhang|extend|area)\s+(.*?)\"[^\"]*\(([^)]+)\)\"", statement)
        if not found:
            continue
        values = [int(token) for token in found.group(2).split() if token.isdigit()]
        if values:
            name = found.group(3).replace("diff/tap", "difftap").strip()
            rules.setdefault(name, set()).add(values[0])
    return rules


def klayout_rules(kit=KIT):
    """Values in nanometres of each width, spacing or enclosure rule of the kit's KLayout deck."""
    text = kit_file(kit, "klayout", "drc", f"{kit}_mr.drc").read_text()
    rules = {}
    for line in text.splitlines():
        found = re.search(r"\.(?:width|space|separation|enclosing)\(\s*(?:\w+\s*,\s*)?([\d.]+)\s*,.*"
                          r"\.output\(\"([^\"]+)\"", line)
        if found:
            rules.setdefault(found.group(2), set()).add(round(float(found.group(1)) * 1000))
    return rules
