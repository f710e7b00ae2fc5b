"""Cut size and spacing in a routed block."""

import argparse
import sys

import klayout.db as db

from monopitch.layout import template as tp

RULES = {"mcon": (170, 190), "via": (150, 170)}


def check(gds, top=None):
    """Print every merged cut that is not one square and every pair of cuts under their spacing."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top) if top else layout.top_cell()
    failed = 0
    for layer, (size, space) in RULES.items():
        index = layout.find_layer(*tp.LAYERS[layer])
        cuts = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        raw = cuts.count()
        cuts.merge()
        odd = [polygon.bbox() for polygon in cuts.each()
               if not polygon.is_box() or polygon.bbox().width() != size or polygon.bbox().height() != size]
        close = cuts.space_check(space, False, db.Metrics.Euclidian)
        print(f"{layer}: {raw} drawn, {cuts.count()} after merging, {len(odd)} not one {size} nm square, "
              f"{close.count()} edge pairs under {space} nm", flush=True)
        for box in odd[:10]:
            print(f"  {layer} not one square at {box}", flush=True)
        for pair in list(close.each())[:10]:
            print(f"  {layer} {pair.distance()} nm apart at {pair.bbox()}", flush=True)
        failed += len(odd) + close.count()
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the cuts of a routed block for size and spacing.")
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    return 1 if check(args.gds, args.top) else 0


if __name__ == "__main__":
    sys.exit(main())
