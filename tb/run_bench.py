#!/usr/bin/env python3
"""Icarus bench of the adder logic views."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = "tests/fixtures/dbfa_truth_table.txt"
CELL_VIEWS = ["verilog/dbfa_1.v", "verilog/fa_1.v"]
SOURCES = ["tb/dbfa_tb.v", *CELL_VIEWS, "rtl/dbfa.v", "rtl/dbfa_13cell.v", "rtl/dbfa_12cell.v"]
KIT = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
KIT_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
MODELS = {"bench a+b+cin": 32, "dbfa_1": 32, "dbfa": 32, "dbfa_13cell": 32, "dbfa_12cell": 32, "fa_1": 8}
MODEL_LINE = re.compile(r"^(.+): (\d+) of (\d+) rows pass$")
CLOSING_LINE = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    models = [Path(pdk_root) / KIT / name for name in KIT_MODELS]
    for model in models:
        if not model.is_file():
            raise BenchError(f"no kit model {model}")
    return [str(model) for model in models]


def run(command, what):
    """Run one tool from the repository root and return its output, failing on any error."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what} did not start: {error}") from error
    output = result.stdout + result.stderr
    if output:
        print(output, end="" if output.endswith("\n") else "\n", flush=True)
    if result.returncode < 0:
        raise BenchError(f"{what} was killed by signal {-result.returncode}")
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}")
    return result.stdout


def check_report(output):
    """Demand every model line with all its rows passing and one closing count line with no failure."""
    counts = {}
    closing = []
    for line in output.splitlines():
        model = MODEL_LINE.match(line)
        if model and model.group(1) in MODELS:
            counts[model.group(1)] = (int(model.group(2)), int(model.group(3)))
        if CLOSING_LINE.match(line):
            closing.append(line)
    for name, rows in MODELS.items():
        if name not in counts:
            raise BenchError(f"the bench printed no count for {name}")
        if counts[name] != (rows, rows):
            raise BenchError(f"{name}: {counts[name][0]} of {counts[name][1]} rows pass, needs {rows} of {rows}")
    expected = f"{sum(MODELS.values())} passed, 0 failed"
    if closing != [expected]:
        raise BenchError(f"closing count line is {closing or 'missing'}, needs ['{expected}']")


def main():
    parser = argparse.ArgumentParser(description="Check the DBFA and full adder logic views with Icarus Verilog.")
    parser.add_argument("--fixture", default=FIXTURE, help="truth table to check against")
    parser.add_argument("--build", default="build/icarus", help="folder for the compiled benches")
    args = parser.parse_args()

    try:
        iverilog, vvp = tool("iverilog"), tool("vvp")
        kit = kit_models()
        build = ROOT / args.build
        build.mkdir(parents=True, exist_ok=True)
        fixture = Path(args.fixture).resolve()
        if fixture.is_relative_to(ROOT):
            fixture = fixture.relative_to(ROOT)

        # compile the cell views with their supplies
        print("compiling the cell views with USE_POWER_PINS", flush=True)
        run([iverilog, "-g2012", "-Wall", "-DUSE_POWER_PINS", "-o", str(build / "power_pins.vvp"), *CELL_VIEWS],
            "iverilog on the cell views with USE_POWER_PINS")

        # compile the bench against the kit's cell models
        print("compiling tb/dbfa_tb.v against the kit's sky130_fd_sc_hd models", flush=True)
        bench = build / "dbfa_tb.vvp"
        bench.unlink(missing_ok=True)
        # Define FUNCTIONAL for the kit's models without timing checks, and UNIT_DELAY because their
        # sequential cells expand it even then.
        run([iverilog, "-g2012", "-Wall", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "dbfa_tb", "-o", str(bench),
             *SOURCES, *kit], "iverilog on the bench")

        # run the bench
        print(f"running the bench on {fixture}", flush=True)
        output = run([vvp, "-n", str(bench), f"+fixture={fixture}"], "vvp on the bench")
        check_report(output)
    except BenchError as error:
        print(f"icarus bench FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print("icarus bench passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
