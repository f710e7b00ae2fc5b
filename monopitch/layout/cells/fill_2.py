"""Fill, two sites."""

from monopitch.layout.cells.fill_1 import fill


def draw():
    return fill(2)
