"""Figures that the spec benches print"""

import math

from .waves import MeasureError


def checked(name, value):
    """A figure that is a finite number."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number: {value!r}")
    return float(value)


def worse(values):
    """Name and value of the greatest of named figures."""
    if not values:
        raise MeasureError("no figures to choose the worse from")
    for name, value in values.items():
        checked(name, value)
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def ratio(name, own, kit):
    """Own figure over the kit's, refusing a kit figure that is not above zero."""
    checked(f"{name} own", own)
    if checked(f"{name} kit", kit) <= 0:
        raise MeasureError(f"{name}: the kit's figure {kit} is not above zero")
    return own / kit


def line(name, value):
    """One 'name = value' line, as signoff reads it."""
    return f"{name} = {checked(name, value):.6g}"


class Report:
    """Figures of one bench run, printed as they are found."""

    def __init__(self, out=None):
        self.values = {}
        self.out = out

    def add(self, name, value):
        if name in self.values:
            raise MeasureError(f"figure {name} printed twice")
        text = line(name, value)
        self.values[name] = float(value)
        print(text, file=self.out, flush=True)
        return float(value)

    def ps(self, name, seconds):
        return self.add(f"{name}_ps", seconds * 1e12)
