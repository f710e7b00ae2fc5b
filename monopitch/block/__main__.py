"""Slice stack generator."""

import argparse
import sys
import time
from pathlib import Path

from monopitch.block import macros as abstracts
from monopitch.block import stack, writers

CELLS = ("tap", "fill_1", "fill_2", "fa_1", "dbfa_1", "dlxtp_1", "dlxtn_1", "icg_1", "inv_1", "tie")


def generate(arrangement, lef_folder, out_folder):
    """Write the netlist and DEF of one arrangement, or nothing if any rule is broken."""
    if arrangement not in stack.ARRANGEMENTS:
        raise abstracts.BlockError(f"unknown arrangement {arrangement}: choose one of "
                                   f"{', '.join(stack.ARRANGEMENTS)}")
    macros = abstracts.library(lef_folder, CELLS)
    built = stack.build(arrangement, macros)
    netlist = writers.verilog(built, macros)
    placement = writers.def_text(built, macros)
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    (out_folder / f"{writers.MODULE}.v").write_text(netlist)
    (out_folder / f"{writers.MODULE}.def").write_text(placement)
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the netlist and placed DEF of the 32-bit slice stack.")
    parser.add_argument("--arrangement", required=True, help="hybrid or sixteen")
    parser.add_argument("--lef", default="build/lef", help="folder of the cells' LEF abstracts")
    parser.add_argument("--out", help="output folder (default build/block/ARRANGEMENT)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    out = args.out or f"build/block/{args.arrangement}"
    try:
        built = generate(args.arrangement, args.lef, out)
    except abstracts.BlockError as error:
        print(f"monopitch.block: {error}; nothing written", file=sys.stderr, flush=True)
        return 1
    cells = sum(1 for row in built.rows for slot in row.slots if not slot.upper)
    print(f"{args.arrangement}: {len(built.rows)} rows of {built.width} sites, {cells} cells, "
          f"written to {out} in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
