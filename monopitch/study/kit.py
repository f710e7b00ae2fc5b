"""Kit figures of the spec benches"""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .spice import CORNERS, INIT, ROOT, SimulationError, kit_netlist, local_setting
from .waves import MeasureError

FIXTURE = ROOT / "benches" / "kit_figures.toml"
RUNS = ROOT / "build" / "kit_figures"
GENERATOR = "monopitch.study.kit"


class KitFigureError(SimulationError):
    pass


# digests
def digest_bytes(data):
    return hashlib.sha256(data).hexdigest()


def canonical(text):
    """Lines without trailing blanks, and without empty lines."""
    return "\n".join(line.rstrip() for line in text.splitlines() if line.strip()) + "\n"


def netlist_digest(path):
    return digest_bytes(Path(path).read_bytes())


INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(\s+\S+)?", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def kit_root():
    """The PDK root as written in headers, which digests name by a token so that a fixture moves between machines."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitFigureError("PDK_ROOT is unset, so no model file can be found")
    return str(Path(root))


def portable(text):
    return text.replace(kit_root(), "$PDK_ROOT")


def header_line(line):
    """A header line with words split on blanks and '=', and numbers read as numbers, so 27 and 27.0 agree."""
    words = []
    for word in re.split(r"(\s+|=)", line.strip()):
        if not word.strip():
            continue
        words.append(repr(float(word)) if NUMBER.match(word) else word)
    return " ".join(words)


def included(path, line):
    """The file that a line of a model file includes, or None."""
    match = INCLUDE.match(line)
    if not match:
        return None
    # a .lib line with one word starts a section and names no file
    if match.group(1).lower() == "lib" and not match.group(3):
        return None
    target = Path(match.group(2).strip("\"'"))
    return target if target.is_absolute() else path.parent / target


def model_files(path, found):
    """Every file that a model file reaches through its includes, each once, in the order reached."""
    path = Path(os.path.normpath(path))
    if path in found:
        return
    if not path.is_file():
        raise KitFigureError(f"no included model file {path}")
    found[path] = digest_bytes(path.read_bytes())
    for line in path.read_text(errors="replace").splitlines():
        target = included(path, line)
        if target is not None:
            model_files(target, found)


def header_digest(path):
    """Digest of a corner's model header: its lines with numbers read as numbers, and the content of every
    file that it reaches through nested includes, named from the PDK root."""
    path = Path(path)
    if not path.is_file():
        raise KitFigureError(f"no model header {path}")
    lines = [header_line(portable(line)) for line in canonical(path.read_text()).splitlines()]
    found = {}
    for line in canonical(path.read_text()).splitlines():
        target = included(path, line)
        if target is not None:
            model_files(target, found)
    files = [f"{portable(str(name))} {digest}" for name, digest in found.items()]
    return digest_bytes("\n".join([*lines, *files, ""]).encode())


def simulator():
    """The first line of ngspice's version report."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise KitFigureError(f"cannot ask ngspice for its version: {error}") from None
    lines = [line.strip("* ") for line in result.stdout.splitlines() if "ngspice-" in line]
    if result.returncode != 0 or not lines:
        raise KitFigureError("ngspice -v names no version")
    return lines[0]


def deck_digest(decks, version=None):
    """Digest of a bench's kit decks in their order, with the start-up lines and the ngspice version that run them."""
    if not decks:
        raise KitFigureError("no kit deck to digest")
    version = simulator() if version is None else version
    parts = [canonical("\n".join(INIT)), f"{version}\n", *(canonical(text) for text in decks)]
    return digest_bytes("".join(parts).encode())


def without_includes(text):
    return canonical("\n".join(line for line in text.splitlines() if not line.lower().startswith(".include ")))


def check_decks(decks, folder):
    """Refuse kit decks that the run in the folder did not write, comment-only parts aside."""
    written = {without_includes(path.read_text()) for path in Path(folder).glob("*.sp")}
    for text in decks:
        if all(line.startswith("*") for line in canonical(text).splitlines()):
            continue
        if canonical(text) not in written:
            raise KitFigureError(f"the kit deck {text.splitlines()[0]} was not run as written in {folder}")


# fixture
def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def render(entries):
    """The fixture's text from entries keyed by (bench, corner)."""
    out = [f"# Generated by {GENERATOR} (make kit-figures); do not edit.",
           "# Figures of the kit's cells in the spec benches at each corner, with the digests of the kit's",
           "# netlists, the corner's model header and the kit's decks that made them.",
           f"generator = {quoted(GENERATOR)}", ""]
    for (bench, corner), entry in sorted(entries.items()):
        out += [f"[{bench}.{corner}]", f"header = {quoted(entry['header'])}", f"deck = {quoted(entry['deck'])}"]
        out.append(f"[{bench}.{corner}.netlists]")
        out += [f"{cell} = {quoted(value)}" for cell, value in sorted(entry["netlists"].items())]
        out.append(f"[{bench}.{corner}.figures]")
        for name, value in entry["figures"].items():
            if not isinstance(value, float) or not math.isfinite(value):
                raise KitFigureError(f"{bench} at {corner}: figure {name} is not a finite number: {value!r}")
            out.append(f"{name} = {value!r}")
        out.append("")
    return "\n".join(out)


def read(path=FIXTURE):
    """Entries of the fixture by (bench, corner), refusing a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise KitFigureError(f"no {path}: run make kit-figures")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitFigureError(f"{path} is garbled: {error}") from None
    if data.pop("generator", None) != GENERATOR:
        raise KitFigureError(f"{path} does not name its generator {GENERATOR}")
    entries = {}
    for bench, corners in data.items():
        if not isinstance(corners, dict):
            raise KitFigureError(f"{path}: {bench} is no table of corners")
        for corner, entry in corners.items():
            where = f"{path}: {bench} at {corner}"
            if not isinstance(entry, dict):
                raise KitFigureError(f"{where} is no table")
            for key, kind in (("header", str), ("deck", str), ("netlists", dict), ("figures", dict)):
                if not isinstance(entry.get(key), kind):
                    raise KitFigureError(f"{where} has no {key}")
            for name, value in entry["figures"].items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise KitFigureError(f"{where}: figure {name} is not a finite number: {value!r}")
            if not entry["figures"]:
                raise KitFigureError(f"{where} holds no figure")
            entries[bench, corner] = entry
    return entries


def inputs(bench, setting, extracted=None):
    """Digests of what a bench's kit figures depend on at the setting's corner."""
    module = module_of(bench)
    return {"header": header_digest(setting.header),
            "deck": deck_digest(module.kit_decks(bench, setting.vdd)),
            "netlists": {cell: netlist_digest(kit_netlist(cell, extracted)) for cell in module.kit_cells(bench)}}


def figures(bench, setting, path=FIXTURE, extracted=None):
    """The kit's figures of a bench at the setting's corner, refused where any input has changed since."""
    entries = read(path)
    entry = entries.get((bench, setting.corner))
    if entry is None:
        raise KitFigureError(f"{path} holds no {bench} figures at {setting.corner}: run make kit-figures")
    found = inputs(bench, setting, extracted)
    changed = [key for key in ("header", "deck") if found[key] != entry[key]]
    changed += [f"netlist of {cell}" for cell in sorted(set(found["netlists"]) | set(entry["netlists"]))
                if found["netlists"].get(cell) != entry["netlists"].get(cell)]
    if changed:
        raise KitFigureError(f"the {bench} kit figures at {setting.corner} were made from another "
                             f"{', '.join(changed)}: run make kit-figures")
    return {name: float(value) for name, value in entry["figures"].items()}


# generator
def module_of(bench):
    """The bench module that measures a bench's kit figures."""
    from . import carry, icg, latch
    modules = {"carry": carry, "dlxtp": latch, "dlxtn": latch, "icg": icg}
    if bench not in modules:
        raise KitFigureError(f"no kit figures for bench {bench}: give one of {', '.join(modules)}")
    return modules[bench]


def measure(bench, corner, folder):
    """Kit figures and input digests of one bench at one corner, in a folder of its own."""
    module = module_of(bench)
    cells = module.kit_cells(bench)
    # Start from an empty folder, because the deck check must not find decks of an earlier run.
    shutil.rmtree(folder, ignore_errors=True)
    setting = local_setting(corner, folder, kit_netlist(cells[0]))
    begun = time.monotonic()
    values = module.measure_kit(bench, setting)
    check_decks(module.kit_decks(bench, setting.vdd), folder)
    entry = dict(inputs(bench, setting), figures={name: float(value) for name, value in values.items()})
    return entry, time.monotonic() - begun


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the kit's figures of the spec benches.")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="workers, one ngspice each")
    parser.add_argument("--out", default=str(FIXTURE))
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)
    work = [(bench, corner) for bench in ("carry", "dlxtp", "dlxtn", "icg") for corner in CORNERS]
    entries, failed = {}, []
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = {key: pool.submit(measure, *key, Path(args.runs) / key[0] / key[1]) for key in work}
        for (bench, corner), job in jobs.items():
            try:
                entries[bench, corner], seconds = job.result()
            except (SimulationError, MeasureError) as error:
                failed.append(f"{bench} at {corner}: {error}")
                print(f"kit figures: {bench} at {corner} failed: {error}", file=sys.stderr, flush=True)
                continue
            print(f"kit figures: {bench} at {corner} took {seconds:.1f} s", file=sys.stderr, flush=True)
    if failed:
        print(f"kit figures: {len(failed)} of {len(work)} runs failed, {args.out} is left as it was", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(entries))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
