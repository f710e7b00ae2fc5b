"""Pin access from a LEF abstract."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from monopitch.layout import pcells
from monopitch.layout import template as tp

# contacts of the technology LEF, half sizes in nm: the cut, and the metal below and above in both turns
MCON_HALF = 85
LI1_MET1 = ((145, 115), (115, 145))
MET1_MET2 = (((160, 130), (130, 160)), ((130, 160), (160, 130)), ((160, 130), (160, 130)))
SPACE = {"met1": 140, "met2": 140}
WIDTH = 140
STUB = 3 * WIDTH
SUPPLIES = ("VGND", "VPWR", "VNB", "VPB")


class AccessError(ValueError):
    pass


@dataclass
class Macro:
    name: str
    width: int
    height: int
    ports: dict
    obstructions: dict


@dataclass(frozen=True)
class Point:
    """One way into a pin: "contact" (an mcon up from li1), "planar" (met1 along its track) or "via" (up to met2)."""
    pin: str
    x: int
    y: int
    kind: str


def nm(word):
    return round(float(word) * 1000)


def read(path, name=None):
    """One macro of a LEF file: its size and the rectangles of every port and of its obstruction, by layer."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no such LEF")
    return parse(path.read_text(), name or path.stem, path)


def parse(text, name, path="LEF"):
    """One macro of LEF text, as read() gives it."""
    macro, size, ports, obstructions = None, None, {}, {}
    target, layer, found = None, None, False
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == "MACRO":
            macro = words[1] if len(words) > 1 else None
            found = found or macro == name
            continue
        if macro != name:
            continue
        if keyword == "SIZE":
            if len(words) != 4 or words[2].upper() != "BY":
                raise AccessError(f"{path}:{number}: SIZE not understood")
            size = (nm(words[1]), nm(words[3]))
        elif keyword == "PIN":
            target = ports.setdefault(words[1], {})
        elif keyword == "OBS":
            target = obstructions
        elif keyword == "LAYER":
            layer = target.setdefault(words[1], []) if target is not None else None
        elif keyword == "RECT":
            if layer is None or len(words) != 5:
                raise AccessError(f"{path}:{number}: RECT outside a layer or without four numbers")
            try:
                x0, y0, x1, y1 = (nm(word) for word in words[1:])
            except ValueError:
                raise AccessError(f"{path}:{number}: RECT not understood") from None
            layer.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif keyword == "END" and len(words) > 1 and words[1] == name:
            if size is None:
                raise AccessError(f"{path}: macro {name} has no SIZE")
            return Macro(name, size[0], size[1], ports, obstructions)
        elif keyword == "END":
            layer = None
    if not found:
        raise AccessError(f"{path}: no MACRO {name}")
    raise AccessError(f"{path}: MACRO {name} has no END {name}")


def covered(box, rects):
    """Whether the union of rects covers box, tested on the grid of their own edges."""
    xs = sorted({box[0], box[2], *(r[0] for r in rects), *(r[2] for r in rects)})
    ys = sorted({box[1], box[3], *(r[1] for r in rects), *(r[3] for r in rects)})
    xs = [x for x in xs if box[0] <= x <= box[2]]
    ys = [y for y in ys if box[1] <= y <= box[3]]
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(r[0] <= cx <= r[2] and r[1] <= cy <= r[3] for r in rects):
                return False
    return True


def inside(x, y, rects):
    return any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects)


def gap(box, other):
    """Euclidean distance between two rectangles, zero where they touch or overlap."""
    dx = max(box[0] - other[2], other[0] - box[2], 0)
    dy = max(box[1] - other[3], other[1] - box[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def around(x, y, half):
    return (x - half[0], y - half[1], x + half[0], y + half[1])


def stubs(x, y, horizontal):
    """Minimum wires three widths long leaving (x, y) both ways along a layer's own direction."""
    end = STUB + WIDTH // 2
    if horizontal:
        return [(x, y - WIDTH // 2, x + end, y + WIDTH // 2), (x - end, y - WIDTH // 2, x, y + WIDTH // 2)]
    return [(x - WIDTH // 2, y, x + WIDTH // 2, y + end), (x - WIDTH // 2, y - end, x + WIDTH // 2, y)]


class Pin:
    """One signal pin of a macro, with the metal of everything else in the macro."""

    def __init__(self, macro, name):
        if name not in macro.ports:
            raise AccessError(f"{macro.name}: no pin {name}")
        self.macro = macro
        self.name = name
        self.shapes = macro.ports[name]
        self.others = {layer: [box for pin, layers in macro.ports.items() if pin != name
                               for box in layers.get(layer, [])] + macro.obstructions.get(layer, [])
                       for layer in SPACE}

    def clear(self, layer, box):
        return all(gap(box, other) >= SPACE[layer] for other in self.others[layer])

    def within(self, box):
        return box[0] >= 0 and box[1] >= 0 and box[2] <= self.macro.width and box[3] <= self.macro.height

    def escapes(self, layer, x, y, horizontal):
        return any(self.clear(layer, stub) for stub in stubs(x, y, horizontal))

    def contact(self, x, y):
        """An mcon inside the pin's li1 whose landing keeps clear and can leave along met1."""
        if not covered(around(x, y, (MCON_HALF, MCON_HALF)), self.shapes.get("li1", [])):
            return False
        return any(self.within(around(x, y, half)) and self.clear("met1", around(x, y, half))
                   for half in LI1_MET1) and self.escapes("met1", x, y, True)

    def planar(self, x, y):
        """met1 of the pin that a wire can leave along the track, past the pin's own met1."""
        met1 = self.shapes.get("met1", [])
        for stub in stubs(x, y, True):
            end = stub[2] - WIDTH // 2 if stub[0] == x else stub[0] + WIDTH // 2
            if not inside(end, y, met1) and self.clear("met1", stub):
                return True
        return False

    def via(self, x, y):
        """A met1-to-met2 via on the pin's met1 whose met2 keeps clear and can leave along met2."""
        for lower, upper in MET1_MET2:
            boxes = around(x, y, lower), around(x, y, upper)
            if all(self.within(box) for box in boxes) and self.clear("met1", boxes[0]) and \
                    self.clear("met2", boxes[1]) and self.escapes("met2", x, y, False):
                return True
        return False

    def points(self):
        """Every way into the pin at a crossing of a vertical track and a met1 track."""
        found = []
        met1 = self.shapes.get("met1", [])
        for column in range(self.macro.width // tp.VERTICAL_TRACK_PITCH + 1):
            x = tp.vertical_track(column)
            for level in range(self.macro.height // tp.MET1_TRACK_PITCH + 1):
                y = tp.met1_track(level)
                if self.contact(x, y):
                    found.append(Point(self.name, x, y, "contact"))
                if inside(x, y, met1):
                    if self.planar(x, y):
                        found.append(Point(self.name, x, y, "planar"))
                    if self.via(x, y):
                        found.append(Point(self.name, x, y, "via"))
        return found


def cut_places(rects, size):
    """Every centre on the 5 nm grid where a square cut of the size lies inside the rects."""
    half = size // 2
    found = set()
    for rect in rects:
        for x in range(rect[0] + half, rect[2] - half + 1, tp.GRID):
            for y in range(rect[1] + half, rect[3] - half + 1, tp.GRID):
                if covered((x - half, y - half, x + half, y + half), rects):
                    found.add((x, y))
    return sorted(found)


def cut_clashes(macro, cuts):
    """Places where the abstract lets a router put a cut into a signal pin too near a cut of the cell.

    cuts gives the cell's own mcon and via boxes. A router's mcon may go wherever it lies inside the
    pin's li1 and one of its met1 pads keeps clear of the other metal; its via1 wherever it lies inside
    the pin's met1 and both of its pads keep clear. It clashes when it comes nearer than the cut
    spacing to a cut of the cell other than one it lands on exactly. Returns (pin, layer, centre, cut,
    gap) for every such place.
    """
    found = []
    for name in signal_pins(macro):
        pin = Pin(macro, name)
        for layer, rects, size, space, allowed in (
                ("mcon", pin.shapes.get("li1", []), pcells.MCON, pcells.MCON_SPACE,
                 lambda x, y: any(pin.clear("met1", around(x, y, half)) for half in LI1_MET1)),
                ("via", pin.shapes.get("met1", []), pcells.VIA, pcells.VIA_SPACE,
                 lambda x, y: any(pin.clear("met1", around(x, y, lower)) and pin.clear("met2", around(x, y, upper))
                                  for lower, upper in MET1_MET2))):
            half = size // 2
            for x, y in cut_places(rects, size):
                if not allowed(x, y):
                    continue
                box = (x - half, y - half, x + half, y + half)
                for cut in cuts.get(layer, []):
                    distance = gap(box, cut)
                    if cut != box and distance < space:
                        found.append((name, layer, (x, y), cut, distance))
    return found


def signal_pins(macro):
    return [pin for pin in macro.ports if pin not in SUPPLIES]


def report(macro):
    """Access points of every signal pin, by pin."""
    return {pin: Pin(macro, pin).points() for pin in signal_pins(macro)}


def tracks(found):
    return sorted({point.y for point in found})


def main(argv=None):
    parser = argparse.ArgumentParser(description="List the access points of every signal pin of LEF macros.")
    parser.add_argument("lefs", nargs="+")
    parser.add_argument("--tracks", type=int, default=1, help="met1 tracks each pin must reach")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.lefs:
        macro = read(path)
        for pin, found in report(macro).items():
            reached = tracks(found)
            spots = " ".join(f"{p.kind}({p.x / 1000:.2f},{p.y / 1000:.2f})" for p in found)
            verdict = "ok" if len(reached) >= args.tracks else "FAIL"
            failed += verdict == "FAIL"
            print(f"{macro.name} {pin}: {verdict}, {len(reached)} tracks: {spots}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
