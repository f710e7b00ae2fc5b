"""Carry jumpers under the power grid's via stacks."""

import argparse
import re
import sys
from pathlib import Path

COMPONENT = re.compile(r"^\s*- (\S+) (\S+) \+ FIXED \( (-?\d+) (-?\d+) \) (N|FS) ;")
VIA_AT = re.compile(r"NEW (met\d) 0 \+ SHAPE STRIPE \( (-?\d+) (-?\d+) \) (\S+)")
NET = re.compile(r"^\s*- (c\[\d+\]) \( (\S+) COUT \) \( (\S+) CIN \)")
RECT = re.compile(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;")


def pin_box(lef, pin):
    """The li1 box of one pin of a LEF macro, in nm."""
    text = Path(lef).read_text()
    block = text[text.index(f"PIN {pin}\n"):text.index(f"END {pin}\n")]
    layer = block[block.index("LAYER li1"):]
    x0, y0, x1, y1 = (round(float(value) * 1000) for value in RECT.search(layer).groups())
    return x0, y0, x1, y1


def main(argv=None):
    parser = argparse.ArgumentParser(description="List carry jumpers that cross a rail under a via stack.")
    parser.add_argument("def_path", help="DEF after pdngen")
    parser.add_argument("--lef", default="build/lef/dbfa_1.lef")
    parser.add_argument("--half-width", type=int, default=800, help="half width of a via stack, nm")
    args = parser.parse_args(argv)

    lines = Path(args.def_path).read_text().splitlines()
    places = {m.group(1): (m.group(2), int(m.group(3)), int(m.group(4))) for m in map(COMPONENT.match, lines) if m}
    stacks = {(int(m.group(2)), int(m.group(3))) for line in lines for m in [VIA_AT.search(line)] if m}
    cout = pin_box(args.lef, "COUT")
    cin = pin_box(args.lef, "CIN")
    crossed = 0
    for match in filter(None, map(NET.match, lines)):
        net, low, high = match.groups()
        if places[low][0] != "dbfa_1" or places[high][0] != "dbfa_1":
            continue
        _, x, y = places[low]
        column = x + (cout[0] + cout[2]) // 2
        rail = places[high][2]
        under = [sx for sx, sy in stacks if sy == rail and abs(sx - column) <= args.half_width]
        crossed += bool(under)
        print(f"{net}: {low} COUT at x {column / 1000:.3f} um to {high} CIN at x "
              f"{(x + (cin[0] + cin[2]) // 2) / 1000:.3f} um across the rail at y {rail / 1000:.2f} um: "
              + (f"under the via stack at x {under[0] / 1000:.2f} um" if under else "clear"), flush=True)
    print(f"{crossed} carry jumpers cross a rail under a via stack", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
