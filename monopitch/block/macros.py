"""Cell abstracts for the stack."""

import re
from dataclasses import dataclass
from pathlib import Path

from monopitch.layout import template as tp


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Macro:
    name: str
    sites: int
    rows: int
    pins: tuple


SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")


def nanometres(text):
    return round(float(text) * 1000)


def read(path, name):
    """Size and pins of one macro from its LEF file."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"unknown cell {name}: no LEF {path}")
    size, pins, inside = None, [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[0] == "PIN" and len(words) > 1:
            pins.append(words[1])
        elif inside and words[0] == "SIZE":
            match = SIZE.match(line)
            if match is None:
                raise BlockError(f"{path}: unreadable SIZE line: {line.strip()}")
            size = nanometres(match.group(1)), nanometres(match.group(2))
        elif inside and words[:2] == ["END", name]:
            break
    if not inside:
        raise BlockError(f"unknown cell {name}: {path} has no MACRO {name}")
    if size is None:
        raise BlockError(f"{path}: MACRO {name} has no SIZE")
    width, height = size
    if width <= 0 or width % tp.SITE_WIDTH:
        raise BlockError(f"{name}: width {width / 1000:.3f} um is off the {tp.SITE_WIDTH / 1000:.2f} um site grid")
    if height <= 0 or height % tp.ROW_HEIGHT:
        raise BlockError(f"{name}: height {height / 1000:.3f} um is not a whole number of "
                         f"{tp.ROW_HEIGHT / 1000:.2f} um rows")
    return Macro(name, width // tp.SITE_WIDTH, height // tp.ROW_HEIGHT, tuple(pins))


def library(folder, names):
    """Macros of the named cells from one folder of LEF files."""
    return {name: read(Path(folder) / f"{name}.lef", name) for name in names}
