"""Cell layout modules, one per cell."""

import importlib

CELLS = ("tap", "fa_1", "dbfa_1", "dlxtp_1", "dlxtn_1", "icg_1", "inv_1", "tie", "fill_1", "fill_2")


def draw(name):
    """Draw one cell and return its canvas."""
    if name not in CELLS:
        raise KeyError(f"no layout module for cell {name}")
    return importlib.import_module(f"monopitch.layout.cells.{name}").draw()
