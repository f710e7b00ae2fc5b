"""Build cell layouts and abstracts."""

import argparse
import sys
import time
from pathlib import Path

from monopitch.layout import cells, lef


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw cells to GDS and write their LEF abstracts.")
    parser.add_argument("cells", nargs="*", default=list(cells.CELLS))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--schematics", default="schematics")
    args = parser.parse_args(argv)
    gds_folder, lef_folder = Path(args.gds), Path(args.lef)
    gds_folder.mkdir(parents=True, exist_ok=True)
    lef_folder.mkdir(parents=True, exist_ok=True)
    (lef_folder / "monopitch_sites.lef").write_text(lef.sites())
    for name in args.cells:
        start = time.monotonic()
        canvas = cells.draw(name)
        gds = gds_folder / f"{name}.gds"
        canvas.write(gds)
        (lef_folder / f"{name}.lef").write_text(lef.abstract(gds, Path(args.schematics) / f"{name}.cdl"))
        print(f"{name}: {canvas.sites} sites, {canvas.width / 1000:.2f} x {canvas.height / 1000:.2f} um, "
              f"{time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
