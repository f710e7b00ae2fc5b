"""Router cuts against the cells' own cuts."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from monopitch.layout import access
from monopitch.layout import template as tp

MCON = 170
MCON_SPACE = 190
VIA = 150
VIA_SPACE = 170
STEP = 5
CELLS = ("fa_1", "dbfa_1", "dlxtp_1", "dlxtn_1", "icg_1", "inv_1", "tie")


def cuts(gds, name, layer):
    """The cell's own cuts on one layer, as boxes in nm."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    index = layout.find_layer(*tp.LAYERS[layer])
    if index is None:
        return []
    return [(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
            for p in db.Region(cell.begin_shapes_rec(index)).each()]


def clear(pin, layer, box):
    return all(access.gap(box, other) >= access.SPACE[layer] for other in pin.others[layer])


def candidates(rects, size):
    """Every centre on the 5 nm grid where a square cut of the size lies inside the rects."""
    half = size // 2
    found = set()
    for rect in rects:
        for x in range(rect[0] + half, rect[2] - half + 1, STEP):
            for y in range(rect[1] + half, rect[3] - half + 1, STEP):
                if access.covered((x - half, y - half, x + half, y + half), rects):
                    found.add((x, y))
    return sorted(found)


def clashes(centre, size, space, own):
    """The cell's cuts nearer than the spacing to a cut at centre, other than one exactly on it."""
    half = size // 2
    box = (centre[0] - half, centre[1] - half, centre[0] + half, centre[1] + half)
    return [(cut, access.gap(box, cut)) for cut in own if cut != box and access.gap(box, cut) < space]


def mcon_faults(macro, pin_name, own):
    """Router mcons in the pin's li1 whose met1 pad the LEF allows, yet that come too near a cell mcon."""
    pin = access.Pin(macro, pin_name)
    faults = []
    for centre in candidates(pin.shapes.get("li1", []), MCON):
        pads = [access.around(*centre, half) for half in access.LI1_MET1]
        if not any(clear(pin, "met1", pad) for pad in pads):
            continue
        near = clashes(centre, MCON, MCON_SPACE, own)
        if near:
            faults.append((centre, near))
    return faults


def via_faults(macro, pin_name, own):
    """Router via1 on the pin's met1 whose pads the LEF allows, yet that come too near a cell via1."""
    pin = access.Pin(macro, pin_name)
    faults = []
    for centre in candidates(pin.shapes.get("met1", []), VIA):
        allowed = any(clear(pin, "met1", access.around(*centre, lower)) and
                      clear(pin, "met2", access.around(*centre, upper)) for lower, upper in access.MET1_MET2)
        if not allowed:
            continue
        near = clashes(centre, VIA, VIA_SPACE, own)
        if near:
            faults.append((centre, near))
    return faults


def on_grid(centre):
    x, y = centre
    return (x - tp.VERTICAL_TRACK_OFFSET) % tp.VERTICAL_TRACK_PITCH == 0 and (y - 170) % 340 == 0


def survey(lef_dir, gds_dir, names):
    """Print every pin with a place the router may put a cut that breaks cut spacing; return their count."""
    failed = 0
    for name in names:
        macro = access.read(Path(lef_dir) / f"{name}.lef")
        mcons = cuts(Path(gds_dir) / f"{name}.gds", name, "mcon")
        vias = cuts(Path(gds_dir) / f"{name}.gds", name, "via")
        for pin_name in access.signal_pins(macro):
            for kind, faults in (("mcon", mcon_faults(macro, pin_name, mcons)),
                                 ("via1", via_faults(macro, pin_name, vias))):
                if not faults:
                    continue
                failed += 1
                worst = min(faults, key=lambda item: min(gap for _, gap in item[1]))
                gridded = [centre for centre, _ in faults if on_grid(centre)]
                cut, gap = min(worst[1], key=lambda item: item[1])
                print(f"{name} {pin_name}: {len(faults)} {kind} places too near a cell {kind}, "
                      f"{len(gridded)} on a track crossing {[(x / 1000, y / 1000) for x, y in gridded][:4]}; "
                      f"worst at ({worst[0][0] / 1000:.3f}, {worst[0][1] / 1000:.3f}) "
                      f"{gap / 1000:.3f} um from the cell's cut {tuple(v / 1000 for v in cut)}", flush=True)
        print(f"{name}: surveyed {len(access.signal_pins(macro))} signal pins", flush=True)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="List places the LEF lets the router put a cut that the cell's "
                                                 "own cuts forbid.")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    failed = survey(args.lef, args.gds, args.cells)
    print(f"{failed} pin and cut kinds with a forbidden place", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
