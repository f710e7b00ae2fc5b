"""Fill, one site."""

from monopitch.layout.cell import Canvas


def fill(sites):
    """Rails, wells, implants and the marker of the row template, with no device."""
    canvas = Canvas(f"fill_{sites}", sites=sites)
    canvas.row_template()
    return canvas


def draw():
    return fill(1)
