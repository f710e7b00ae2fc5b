"""Block netlist bench against the RTL."""

import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from monopitch.block import __main__ as generator

from conftest import CASES, ROOT

RUNNER = ROOT / "tb" / "run_block_bench.py"
RTL = ROOT / "rtl" / "adder32.v"
BLOCK_CASES = CASES / "block"
PLANTED = BLOCK_CASES / "adder32_sum_bit_inverted.v"
CLOSING = re.compile(r"^(\d+) cycles compared, (\d+) mismatches$", re.MULTILINE)

spec = importlib.util.spec_from_file_location("run_block_bench", RUNNER)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def run(command, **options):
    """Run a command, echo its output and return its result."""
    command = [str(part) for part in command]
    print(f"$ {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, **options)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", flush=True)
    print(f"exit {result.returncode}", flush=True)
    return result


def bench(build, netlist, rtl=RTL, env=None):
    return run([sys.executable, RUNNER, "--netlist", netlist, "--rtl", rtl, "--build", build], cwd=ROOT, env=env)


def rtl_netlist(folder):
    """The RTL under the netlist's module names, standing in for a generated netlist."""
    text = RTL.read_text().replace("adder32_clock_gate", "monopitch_adder32_clock_gate")
    text = re.sub(r"^module adder32 \(", "module monopitch_adder32 (", text, flags=re.MULTILINE)
    path = folder / "monopitch_adder32.v"
    path.write_text(text)
    return path


def tool_folder(folder, fakes, real=()):
    """A PATH folder holding fake tools and links to real ones."""
    folder.mkdir()
    for name, script in fakes.items():
        path = folder / name
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
    for name in real:
        found = shutil.which(name)
        assert found, f"{name} is not on PATH"
        (folder / name).symlink_to(found)
    return {**os.environ, "PATH": str(folder)}


# RTL
def test_rtl_compiles_without_warnings(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    result = run([iverilog, "-g2005", "-Wall", "-o", tmp_path / "adder32.vvp", RTL], cwd=ROOT)
    assert result.returncode == 0
    assert result.stdout + result.stderr == ""


def test_rtl_synthesises_to_latches_and_three_clock_gates(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    report = tmp_path / "stat.json"
    script = f"read_verilog {RTL}; synth -top adder32; tee -q -o {report} stat -json"
    result = run([yosys, "-q", "-p", script], cwd=tmp_path)
    assert result.returncode == 0
    warnings = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Warning:")]
    latches = sorted(re.findall(r"Latch inferred for signal `\\[\w.]+\\(\w+)'", "\n".join(warnings)))
    assert latches == ["enable", "operand_a", "operand_b", "result"] and len(warnings) == 4
    modules = json.loads(report.read_text())["modules"]
    top = modules["\\adder32"]["num_cells_by_type"]
    gate = modules["\\adder32_clock_gate"]["num_cells_by_type"]
    print(f"adder32: {top}\nadder32_clock_gate: {gate}", flush=True)
    assert top["$_DLATCH_P_"] == 64 + 33
    assert top["adder32_clock_gate"] == 3
    assert gate == {"$_AND_": 1, "$_DLATCH_N_": 1}
    assert not [kind for kind in top if "FF" in kind]


def test_planted_case_inverts_one_line():
    planted = PLANTED.read_text().splitlines()
    rtl = RTL.read_text().splitlines()
    assert "deliberate test bug" in planted[0]
    assert len(planted) - 2 == len(rtl) - 1
    changed = [(ours, theirs) for ours, theirs in zip(planted[2:], rtl[1:]) if ours != theirs]
    print(f"changed lines: {changed}", flush=True)
    assert len(changed) == 1
    assert "SUM" in changed[0][0]


# report parser
GOOD_REPORT = "carry chains: 76 cycles, 0 mismatches so far\n2716 cycles compared, 0 mismatches\n"
BAD_REPORTS = [
    ("missing", "carry chains: 76 cycles, 0 mismatches so far\n", "printed no closing count line"),
    ("empty", "", "printed no closing count line"),
    ("garbled", "2716 cycles compared, no mismatches\n", "does not parse"),
    ("trailing", "2716 cycles compared, 0 mismatches so far\n", "does not parse"),
    ("one_short", "2715 cycles compared, 0 mismatches\n", "2715 cycles compared, needs 2716"),
    ("one_over", "2717 cycles compared, 0 mismatches\n", "2717 cycles compared, needs 2716"),
    ("mismatch", "2716 cycles compared, 1 mismatches\n", "1 mismatches in 2716 cycles"),
    ("twice", "2716 cycles compared, 0 mismatches\n" * 2, "2 closing count lines"),
]


def test_report_passes():
    runner.check_report(GOOD_REPORT)


@pytest.mark.parametrize("name, report, message", BAD_REPORTS, ids=[name for name, _, _ in BAD_REPORTS])
def test_report_fails(name, report, message):
    with pytest.raises(runner.BenchError, match=re.escape(message)):
        runner.check_report(report)


# netlist cells
def test_cells_of_netlist():
    cells = runner.netlist_cells((BLOCK_CASES / "cells.v").read_text())
    print(f"cells: {dict(cells)}", flush=True)
    assert cells == {"icg_1": 2, "fa_1": 1, "dbfa_1": 1, "dlxtp_1": 2}


def test_netlist_without_top_fails():
    with pytest.raises(runner.BenchError, match="defines no module monopitch_adder32"):
        runner.netlist_cells((BLOCK_CASES / "no_top.v").read_text())


# runner
def test_bench_passes_on_rtl_stand_in(tmp_path):
    result = bench(tmp_path / "build", rtl_netlist(tmp_path))
    assert result.returncode == 0
    assert "2716 cycles compared, 0 mismatches" in result.stdout.splitlines()
    assert "random pairs: 2000 cycles, 0 mismatches so far" in result.stdout.splitlines()


def test_bench_fails_on_planted_case(tmp_path):
    result = bench(tmp_path / "build", rtl_netlist(tmp_path), rtl=PLANTED)
    assert result.returncode != 0
    counts = CLOSING.findall(result.stdout)
    assert len(counts) == 1 and counts[0][0] == "2716" and int(counts[0][1]) > 0
    assert "mismatch at " in result.stdout
    assert f"{counts[0][1]} mismatches in 2716 cycles" in result.stderr


def test_bench_fails_on_cell_without_model(tmp_path):
    result = bench(tmp_path / "build", BLOCK_CASES / "unknown_cell.v")
    assert result.returncode != 0
    assert "no model verilog/nand2_1.v" in result.stderr


def test_bench_fails_without_netlist(tmp_path):
    result = bench(tmp_path / "build", tmp_path / "absent.v")
    assert result.returncode != 0
    assert "no netlist" in result.stderr


def test_bench_fails_when_vvp_exits_after_a_clean_report(tmp_path):
    env = tool_folder(tmp_path / "bin", {"vvp": "echo '2716 cycles compared, 0 mismatches'\nexit 3\n"},
                      real=["iverilog"])
    result = bench(tmp_path / "build", rtl_netlist(tmp_path), env=env)
    assert result.returncode != 0
    assert "exited with 3 after a clean report" in result.stderr


def test_bench_fails_when_vvp_crashes(tmp_path):
    env = tool_folder(tmp_path / "bin", {"vvp": "echo '2716 cycles compared, 0 mismatches'\nkill -SEGV $$\n"},
                      real=["iverilog"])
    result = bench(tmp_path / "build", rtl_netlist(tmp_path), env=env)
    assert result.returncode != 0
    assert "vvp on the block bench was killed by signal" in result.stderr


# generated netlists
@pytest.mark.parametrize("arrangement", ["hybrid", "sixteen"])
def test_bench_passes_on_generated_netlist(tmp_path, arrangement):
    generator.generate(arrangement, ROOT / "lef", tmp_path / "netlist")
    result = bench(tmp_path / "build", tmp_path / "netlist" / "monopitch_adder32.v")
    assert result.returncode == 0
    assert "2716 cycles compared, 0 mismatches" in result.stdout.splitlines()
