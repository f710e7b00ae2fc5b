"""Shared paths of the unit tests."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def view(kind, name):
    """Path of a committed view of one cell."""
    folder, suffix = {"cdl": ("schematics", "cdl"), "lef": ("lef", "lef"), "verilog": ("verilog", "v")}[kind]
    return ROOT / folder / f"{name}.{suffix}"


def schematic(name):
    """The committed schematic of a listed cell, failing the test when there is none."""
    path = view("cdl", name)
    if not path.is_file():
        pytest.fail(f"{name} is listed in monopitch.layout.cells.CELLS but has no schematics/{name}.cdl")
    return path
