"""Probe figures against a second deck."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class FigureError(ValueError):
    pass


def figures(path):
    """Every 'name = value' line of an ngspice log, refusing a value that is not a number."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no log {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FigureError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
    return found


def compare(pairs, tolerance):
    """Relative differences of (label, probe value, second value) and the labels past the tolerance."""
    rows, misses = [], []
    for label, probe, second in pairs:
        if probe <= 0 or second <= 0:
            raise FigureError(f"{label}: a delay of {probe} or {second} ps is no delay")
        difference = abs(probe - second) / second
        rows.append((label, probe, second, difference))
        if difference > tolerance:
            misses.append(label)
    return rows, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare probe figures with the same figures of a second deck.")
    parser.add_argument("second", help="log of the second deck")
    parser.add_argument("pairs", nargs="+", help="PROBE_LOG:FIGURE=SECOND_FIGURE")
    parser.add_argument("--tolerance", type=float, default=0.01)
    args = parser.parse_args(argv)
    try:
        second = figures(args.second)
        pairs, logs = [], {}
        for pair in args.pairs:
            match = re.fullmatch(r"([^:]+):([a-z0-9_]+)=([a-z0-9_]+)", pair)
            if not match:
                raise FigureError(f"cannot read the pair {pair}")
            log, name, other = match.groups()
            probe = logs.setdefault(log, figures(log))
            if name not in probe:
                raise FigureError(f"{log} has no figure {name}")
            if other not in second:
                raise FigureError(f"{args.second} has no figure {other}")
            pairs.append((f"{Path(log).stem}:{name}", probe[name], second[other]))
        rows, misses = compare(pairs, args.tolerance)
    except FigureError as error:
        print(f"second deck: {error}", file=sys.stderr)
        return 1
    for label, probe, second_value, difference in rows:
        print(f"  {label}: probe {probe:.3f} ps, second deck {second_value:.3f} ps, {100 * difference:.2f} %")
    if misses:
        print(f"second deck: {len(misses)} of {len(rows)} figures differ by more than "
              f"{100 * args.tolerance:.1f} %: {' '.join(misses)}", file=sys.stderr)
        return 1
    print(f"second deck: {len(rows)} figures agree within {100 * args.tolerance:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
