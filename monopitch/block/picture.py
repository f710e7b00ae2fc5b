"""Picture of a routed block."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# layers drawn in the picture: wells, diffusion, poly, li1, the metals and their vias
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (67, 44), (68, 44), (69, 44), (70, 44)}


def draw(gds, out, width):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    if not Path(gds).is_file():
        raise RuntimeError(f"no GDS {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(pdk_root) / LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # hide every layer that the picture does not need
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    box = view.active_cellview().cell.bbox()
    height = round(width * box.height() / box.width())
    view.save_image(str(out), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a routed block's GDS to a PNG with KLayout.")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=480, help="picture width in pixels")
    args = parser.parse_args(argv)
    try:
        width, height = draw(args.gds, args.out, args.width)
    except RuntimeError as error:
        print(f"picture: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"picture: {args.out}, {width} x {height} pixels", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
