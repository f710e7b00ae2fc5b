"""Route one net into a crafted pin."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from monopitch.block import stream
from monopitch.layout import lef
from monopitch.layout import rowplan as rp
from monopitch.layout.cell import Canvas

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "tests" / "cases" / "lef" / "cells.cdl"
TRACK = 690

DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mini ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 9520 ) ;
ROW ROW_0 monopitch 920 2380 N DO 16 BY 1 STEP 460 0 ;
ROW ROW_1 monopitch 920 4760 FS DO 16 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
- driver inv_1 + PLACED ( 920 2380 ) N ;
- probe mcon_pin + PLACED ( 3680 2380 ) N ;
END COMPONENTS
NETS 2 ;
- into ( driver Y ) ( probe A ) ;
- back ( probe Y ) ( driver A ) ;
END NETS
END DESIGN
"""

TCL = """read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef build/lef/monopitch_sites.lef
read_lef build/lef/inv_1.lef
read_lef {folder}/mcon_pin.lef
read_def {folder}/mini.def
source flow/make_tracks.tcl
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc {folder}/route_drc.rpt
puts "detailed_route left [detailed_route_num_drvs] violations"
write_def {folder}/routed.def
"""


def draw(folder, offset, sheet=False):
    """mcon_pin with A's strip on the track at 690 nm in the p band, holding no contact of its own, and a
    contact of A offset nm to the right whose landing is A's met1; with sheet, met2 over the whole cell."""
    canvas = Canvas("mcon_pin", sites=8)
    canvas.row_template()
    row = rp.Row("row", ["A", "B"], [], start=500)
    x, y = TRACK + offset, row.y(rp.P_LI[0]) + 200
    canvas.place("via_row", x - rp.LANDING_X, y - rp.HALF_LICON, pair="li1-met1", length=2 * rp.LANDING_X / 1000)
    canvas.rect("li1", TRACK, y - rp.HALF_LICON, x + rp.HALF_LI, y + rp.HALF_LICON)
    landing = db.Region(db.Box(x - rp.LANDING_X, y - rp.LANDING_Y, x + rp.LANDING_X, y + rp.LANDING_Y))
    rp.draw_pins(canvas, {"row": row}, {"A": {1: landing}},
                 [("row", "A", TRACK, TRACK, "p"), ("row", "Y", 2530, 2530, "pad")])
    if sheet:
        canvas.rect("met2", 0, 0, 3680, 2380)
    gds = folder / "mcon_pin.gds"
    canvas.write(gds)
    (folder / "mcon_pin.lef").write_text(lef.abstract(gds, SCHEMATIC))
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route one net into a crafted pin and stream the result.")
    parser.add_argument("--offset", type=int, default=340, help="the contact's distance from A's track, nm")
    parser.add_argument("--sheet", action="store_true", help="cover the cell with met2, so no via1 reaches A")
    parser.add_argument("--out", default="build/review5/mini")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # draw, place and route
    print(f"drawing mcon_pin with A's contact {args.offset} nm beside its track", flush=True)
    gds = draw(folder, args.offset, args.sheet)
    (folder / "mini.def").write_text(DEF)
    (folder / "route.tcl").write_text(TCL.format(folder=folder))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["openroad", "-no_init", "-exit", "-log", str(folder / "route.log"),
                             str(folder / "route.tcl")], cwd=ROOT, env=env, capture_output=True, text=True)
    summary = [line for line in (folder / "route.log").read_text().splitlines() if "detailed_route left" in line]
    print(f"openroad returned {result.returncode}: {summary}", flush=True)
    if result.returncode:
        return 1

    # stream and list the router's cuts near the pin
    stream.main([str(folder / "routed.def"), "--lef", "build/lef/monopitch_sites.lef", "build/lef/inv_1.lef",
                 str(folder / "mcon_pin.lef"), "--gds", "build/gds/inv_1.gds", str(gds),
                 "--out", str(folder / "mini.gds")])
    print(f"wrote {folder / 'mini.gds'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
