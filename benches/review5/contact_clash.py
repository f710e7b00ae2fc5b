"""Router cuts against the cells' own cuts."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from monopitch.layout import access
from monopitch.layout import template as tp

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


def faults(macro, pin_name, layer, own):
    """The places of one pin where the router's cut on the layer clashes, each with its near cuts."""
    found = {}
    for pin, _, centre, cut, distance in access.cut_clashes(macro, {layer: own}):
        if pin == pin_name:
            found.setdefault(centre, []).append((cut, distance))
    return sorted(found.items())


def mcon_faults(macro, pin_name, own):
    return faults(macro, pin_name, "mcon", own)


def via_faults(macro, pin_name, own):
    return faults(macro, pin_name, "via", own)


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
