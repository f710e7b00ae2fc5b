"""CDL schematics: port order, directions and devices."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from monopitch.layout import template as tp

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
MODELS = (NFET, SPECIAL_NFET, PFET)


class CdlError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    width: float
    length: float
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


def joined_lines(text):
    """Yield (line number, logical line) with '+' continuations joined."""
    number, current = 0, None
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if current is None:
                raise CdlError(f"line {index}: continuation with nothing to continue")
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield number, current
        number, current = index, line
    if current is not None:
        yield number, current


def parse(text, source="CDL"):
    """Read every subcircuit; any line that is not understood is an error."""
    cells, open_cell = {}, None
    for number, line in joined_lines(text):
        lower = line.lower()
        if not line or (line.startswith("*") and not lower.startswith("*.pininfo")):
            continue
        if lower.startswith(".subckt"):
            words = line.split()
            if len(words) < 2 or open_cell:
                raise CdlError(f"{source}:{number}: malformed .subckt line")
            open_cell = Subckt(words[1], words[2:])
        elif lower.startswith(".ends"):
            if not open_cell:
                raise CdlError(f"{source}:{number}: .ends without .subckt")
            cells[open_cell.name] = open_cell
            open_cell = None
        elif lower.startswith("*.pininfo"):
            if not open_cell:
                raise CdlError(f"{source}:{number}: *.PININFO outside a subcircuit")
            for item in line.split()[1:]:
                port, _, direction = item.partition(":")
                if direction not in ("I", "O", "B") or port not in open_cell.ports:
                    raise CdlError(f"{source}:{number}: bad *.PININFO entry {item}")
                open_cell.directions[port] = direction
        elif line[0] in "Mm":
            if not open_cell:
                raise CdlError(f"{source}:{number}: device outside a subcircuit")
            open_cell.devices.append(device(line, number, source))
        else:
            raise CdlError(f"{source}:{number}: line not understood: {line}")
    if open_cell:
        raise CdlError(f"{source}: subcircuit {open_cell.name} has no .ends")
    return cells


def device(line, number, source):
    words = line.split()
    if len(words) < 6:
        raise CdlError(f"{source}:{number}: a transistor needs four nets and a model: {line}")
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise CdlError(f"{source}:{number}: parameter without a value: {word}")
        params[key.lower()] = value
    if "=" in words[5]:
        raise CdlError(f"{source}:{number}: a transistor needs four nets and a model: {line}")
    if words[5] not in MODELS:
        raise CdlError(f"{source}:{number}: unknown model {words[5]}")
    try:
        width, length = float(params["w"]), float(params["l"])
    except (KeyError, ValueError):
        raise CdlError(f"{source}:{number}: a transistor needs numeric w and l: {line}") from None
    return Device(words[0], words[1:5], words[5], width, length, number)


def read(path):
    path = Path(path)
    if not path.exists():
        raise CdlError(f"{path}: no such schematic")
    return parse(path.read_text(), str(path))


def cell(path, name=None):
    cells = read(path)
    name = name or Path(path).stem
    if name not in cells:
        raise CdlError(f"{path}: no subcircuit {name}")
    return cells[name]


def port_order(path, name=None):
    return cell(path, name).ports


def expected_model(device_):
    """The model that Magic extracts for this finger under areaid.sc."""
    if device_.model == PFET:
        return PFET
    return SPECIAL_NFET if round(device_.width * 1000) < tp.NFET_MIN_WIDTH else NFET


def name_faults(subckt):
    """Each transistor whose model does not match its finger width."""
    faults = []
    for item in subckt.devices:
        wanted = expected_model(item)
        if item.model != wanted:
            faults.append(f"{subckt.name} {item.name}: w={item.width} needs {wanted}, not {item.model}")
            continue
        least = tp.SPECIAL_NFET_MIN_WIDTH if item.model == SPECIAL_NFET else tp.NFET_MIN_WIDTH
        if round(item.width * 1000) < least:
            faults.append(f"{subckt.name} {item.name}: w={item.width} is under the kit's {least / 1000} um")
    return faults
