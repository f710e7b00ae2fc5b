#!/usr/bin/env python3
"""Icarus bench of the block netlist against the RTL."""

import argparse
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "adder32_tb.v"
RTL = "rtl/adder32.v"
MODELS = ROOT / "verilog"
TOP = "monopitch_adder32"
# carry chains 76, enable changes 108, held banks 32, random pairs 2000, random enables 500
CYCLES = 2716
CLOSING_LINE = re.compile(r"^(\d+) cycles compared, (\d+) mismatches$")
IDENTIFIER = r"(?:[A-Za-z_][\w$]*|\\\S+)"
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})(.*?)\bendmodule\b", re.DOTALL)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s*(?:#\s*\(.*\)\s*)?{IDENTIFIER}\s*(?:\[[^\]]*\]\s*)?\(", re.DOTALL)
KEYWORDS = {
    "assign", "always", "and", "buf", "bufif0", "bufif1", "case", "defparam", "else", "end", "for", "function",
    "generate", "genvar", "if", "initial", "inout", "input", "integer", "localparam", "nand", "nor", "not",
    "notif0", "notif1", "or", "output", "parameter", "pulldown", "pullup", "real", "reg", "specify", "supply0",
    "supply1", "task", "time", "tri", "tri0", "tri1", "wand", "wire", "wor", "xnor", "xor",
}


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)


def netlist_cells(text):
    """Count the instances of every module that the netlist uses but does not define."""
    modules = MODULE.findall(strip_comments(text))
    defined = {name for name, _ in modules}
    if TOP not in defined:
        raise BenchError(f"the netlist defines no module {TOP}")
    cells = Counter()
    for _, body in modules:
        # skip the port list
        for statement in body.split(";")[1:]:
            instance = INSTANCE.match(statement.strip())
            if instance and instance.group(1) not in KEYWORDS and instance.group(1) not in defined:
                cells[instance.group(1)] += 1
    return cells


def cell_models(cells, models=MODELS):
    """The model of every cell, failing when any is missing."""
    missing = [name for name in sorted(cells) if not (models / f"{name}.v").is_file()]
    if missing:
        paths = ", ".join(f"{models.name}/{name}.v" for name in missing)
        raise BenchError(f"no model {paths} for the cells that the netlist instantiates")
    return [models / f"{name}.v" for name in sorted(cells)]


def run(command, what):
    """Run one tool from the repository root and return its output and exit code."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what} did not start: {error}") from error
    output = result.stdout + result.stderr
    if output:
        print(output, end="" if output.endswith("\n") else "\n", flush=True)
    if result.returncode < 0:
        raise BenchError(f"{what} was killed by signal {-result.returncode}")
    return result.stdout, result.returncode


def check_report(output, cycles=CYCLES):
    """Demand one closing count line with the expected cycles and no mismatch."""
    closing = [line for line in output.splitlines() if "cycles compared" in line]
    if not closing:
        raise BenchError("the bench printed no closing count line")
    if len(closing) > 1:
        raise BenchError(f"the bench printed {len(closing)} closing count lines: {closing}")
    counts = CLOSING_LINE.match(closing[0])
    if not counts:
        raise BenchError(f"closing count line does not parse: {closing[0]!r}")
    compared, mismatches = int(counts.group(1)), int(counts.group(2))
    if mismatches != 0:
        raise BenchError(f"{mismatches} mismatches in {compared} cycles")
    if compared != cycles:
        raise BenchError(f"{compared} cycles compared, needs {cycles}")


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Check the generated block netlist against the RTL with Icarus Verilog.")
    parser.add_argument("--netlist", required=True, help=f"structural netlist of module {TOP}")
    parser.add_argument("--rtl", default=RTL, help="RTL of module adder32")
    parser.add_argument("--build", default="build/icarus", help="folder for the compiled bench")
    args = parser.parse_args(arguments)

    try:
        iverilog, vvp = tool("iverilog"), tool("vvp")
        netlist, rtl = Path(args.netlist).resolve(), Path(args.rtl).resolve()
        for name, path in (("netlist", netlist), ("RTL", rtl)):
            if not path.is_file():
                raise BenchError(f"no {name} {path}")
        build = ROOT / args.build
        build.mkdir(parents=True, exist_ok=True)

        # find the cell models
        cells = netlist_cells(netlist.read_text())
        listed = ", ".join(f"{count} {name}" for name, count in sorted(cells.items())) or "no library cell"
        print(f"netlist {netlist}: {listed}", flush=True)
        models = cell_models(cells)

        # compile the bench
        print(f"compiling tb/adder32_tb.v with {rtl} and the netlist", flush=True)
        bench = build / "adder32_tb.vvp"
        bench.unlink(missing_ok=True)
        _, code = run([iverilog, "-g2012", "-Wall", "-s", "adder32_tb", "-o", bench, BENCH, rtl, netlist, *models],
                      "iverilog on the block bench")
        if code != 0:
            raise BenchError(f"iverilog on the block bench exited with {code}")

        # run the bench
        print(f"running the block bench, {CYCLES} cycles", flush=True)
        output, code = run([vvp, "-n", bench], "vvp on the block bench")
        check_report(output)
        if code != 0:
            raise BenchError(f"vvp on the block bench exited with {code} after a clean report")
    except BenchError as error:
        print(f"block bench FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print("block bench passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
