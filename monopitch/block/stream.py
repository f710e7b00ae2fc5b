"""Stream the routed block to GDS."""

import argparse
import os
import sys
import time
from pathlib import Path

import klayout.db as db

TECH_LEF = "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
LAYER_MAP = "sky130A/libs.tech/klayout/tech/sky130A.map"


class StreamError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise StreamError(f"{name} is not set")
    return Path(value)


def existing(path, what):
    """The absolute path of an existing file, because KLayout resolves relative ones from the DEF's folder."""
    path = Path(path).resolve()
    if not path.is_file():
        raise StreamError(f"no {what} {path}")
    return str(path)


def macros(lef_files):
    names = set()
    for path in lef_files:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                names.add(words[1])
    return names


def shapes(layout, cell):
    """Shape count of a cell by GDS layer, through its hierarchy."""
    counts = {}
    for index in layout.layer_indexes():
        count = sum(1 for _ in cell.begin_shapes_rec(index).each())
        if count:
            info = layout.get_info(index)
            counts[(info.layer, info.datatype)] = counts.get((info.layer, info.datatype), 0) + count
    return counts


def stream(def_path, lef_files, gds_files, out):
    """Read the DEF with the cells' layouts in place of their abstracts and write one GDS."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = existing(environment("PDK_ROOT") / LAYER_MAP, "layer map")
    config.read_lef_with_def = False
    config.lef_files = [existing(path, "LEF") for path in lef_files]
    config.macro_layout_files = [existing(path, "cell GDS") for path in gds_files]
    config.produce_cell_outlines = False

    layout = db.Layout()
    layout.read(existing(def_path, "DEF"), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path}: {len(tops)} top cells after reading")
    top = tops[0]

    # Refuse a block in which any placed cell is not its own layout, shape for shape; vias are not cells.
    drawn = db.Layout()
    for path in gds_files:
        drawn.read(existing(path, "cell GDS"))
    library = macros(lef_files)
    placed = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    kinds = 0
    for name in sorted(placed):
        base = name.split("$")[0]
        if base not in library:
            continue
        kinds += 1
        source = drawn.cell(base)
        if source is None:
            raise StreamError(f"no layout for {base}")
        if shapes(layout, layout.cell(name)) != shapes(drawn, source):
            raise StreamError(f"{base} in the block differs from its layout")
    if kinds == 0:
        raise StreamError(f"{def_path}: no placed cell of the library")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top.name, kinds, top.bbox()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stream a routed DEF to GDS with the cells' layouts.")
    parser.add_argument("def_path", help="routed DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="the cells' LEF files and the site LEF")
    parser.add_argument("--gds", nargs="+", required=True, help="the cells' GDS files")
    parser.add_argument("--out", required=True, help="GDS to write")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        tech = existing(environment("FLOW_HOME") / TECH_LEF, "technology LEF")
        name, kinds, box = stream(args.def_path, [tech, *args.lef], args.gds, args.out)
    except (StreamError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"stream: {name} with {kinds} kinds of cell, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"written to {args.out} in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
