"""DBFA truth table, logic views and their Icarus bench."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "dbfa_truth_table.txt"
PATCH = ROOT / "tests" / "faults" / "dbfa_verilog_a1_a0_swap.patch"
BENCH_CASES = CASES / "dbfa_bench"
TABLE_CASES = CASES / "truth_table"
TITLE = "A Standard Cell Based Synchronous Dual-Bit Adder with Embedded Carry Look-Ahead"
MODELS = {"bench a+b+cin": 32, "dbfa_1": 32, "dbfa": 32, "dbfa_13cell": 32, "dbfa_12cell": 32, "fa_1": 8}
CLOSING = "168 passed, 0 failed"


def run(command, **options):
    """Run a command, echo its output and return its result."""
    command = [str(part) for part in command]
    print(f"$ {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, **options)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", flush=True)
    print(f"exit {result.returncode}", flush=True)
    return result


def bench(build, fixture=FIXTURE, root=ROOT, env=None):
    return run([sys.executable, root / "tb" / "run_bench.py", "--fixture", fixture, "--build", build],
               cwd=root, env=env)


def extract(text, output):
    return run([sys.executable, ROOT / "tb" / "extract_truth_table.py", text, output], cwd=ROOT)


def rows_of(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("#")]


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


# committed fixture
def test_fixture_names_its_source():
    lines = FIXTURE.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    print("\n".join(header), flush=True)
    assert lines[:len(header)] == header, "comment lines must come first"
    assert any(TITLE in line and "Appendix" in line for line in header)
    assert any(line.startswith("#   python3 tb/extract_truth_table.py ") for line in header)
    assert len(rows_of(FIXTURE)) == 32


# bench
def test_bench_passes_on_committed_fixture(tmp_path):
    result = bench(tmp_path)
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    for name, rows in MODELS.items():
        assert f"{name}: {rows} of {rows} rows pass" in lines
    assert CLOSING in lines


def test_bench_fails_on_flipped_row(tmp_path):
    result = bench(tmp_path, BENCH_CASES / "flipped_sum1.txt")
    lines = result.stdout.splitlines()
    assert result.returncode != 0
    assert "163 passed, 5 failed" in lines
    assert "fa_1: 8 of 8 rows pass" in lines
    for name in MODELS:
        if name != "fa_1":
            assert f"{name}: 31 of 32 rows pass" in lines


BAD_FIXTURES = [
    ("rows_31", "holds 31 rows, needs 32"),
    ("garbled_row", "line 24 is not a row of 8 bits"),
    ("repeated_row", "line 35 repeats inputs 11110"),
    ("absent", "cannot open fixture"),
]


@pytest.mark.parametrize("name, message", BAD_FIXTURES, ids=[name for name, _ in BAD_FIXTURES])
def test_bench_fails_on_bad_fixture(tmp_path, name, message):
    result = bench(tmp_path, BENCH_CASES / f"{name}.txt")
    assert result.returncode != 0
    assert message in result.stdout
    assert not re.search(r"^\d+ passed, \d+ failed$", result.stdout, re.MULTILINE)


def test_bench_fails_without_iverilog(tmp_path):
    env = tool_folder(tmp_path / "bin", {}, real=["vvp"])
    result = bench(tmp_path / "build", env=env)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr


def test_bench_fails_when_iverilog_crashes(tmp_path):
    env = tool_folder(tmp_path / "bin", {"iverilog": "kill -SEGV $$\n"}, real=["vvp"])
    result = bench(tmp_path / "build", env=env)
    assert result.returncode != 0
    assert "killed by signal" in result.stderr


def test_bench_fails_when_vvp_crashes_after_a_clean_report(tmp_path):
    report = "".join(f"echo '{name}: {rows} of {rows} rows pass'\n" for name, rows in MODELS.items())
    env = tool_folder(tmp_path / "bin", {"vvp": report + f"echo '{CLOSING}'\nkill -SEGV $$\n"}, real=["iverilog"])
    result = bench(tmp_path / "build", env=env)
    assert result.returncode != 0
    assert "vvp on the bench was killed by signal" in result.stderr


def test_bench_fails_without_pdk_root(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = bench(tmp_path, env=env)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_fault_patch_fails_the_bench(tmp_path):
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    copy = tmp_path / "tree"
    for folder in ["tb", "rtl", "verilog", "tests/fixtures"]:
        shutil.copytree(ROOT / folder, copy / folder)
    applied = run([patch, "-p1", "-i", PATCH], cwd=copy)
    assert applied.returncode == 0
    result = bench(tmp_path / "build", root=copy)
    assert result.returncode != 0
    assert "dbfa_1: 16 of 32 rows pass" in result.stdout.splitlines()
    assert "152 passed, 16 failed" in result.stdout.splitlines()


# gate-level netlists
NETLISTS = [("dbfa_13cell", 13, {"xor2": 3}), ("dbfa_12cell", 12, {"xor2": 1, "xor3": 1})]


@pytest.mark.parametrize("name, count, xors", NETLISTS, ids=[name for name, _, _ in NETLISTS])
def test_netlist_cells(name, count, xors):
    text = (ROOT / "rtl" / f"{name}.v").read_text()
    cells = re.findall(r"^\s*sky130_fd_sc_hd__(\w+)_1\s+\w+\s*\(", text, re.MULTILINE)
    print(f"{name}: {len(cells)} cells: {' '.join(sorted(cells))}", flush=True)
    assert len(cells) == count
    assert {kind: cells.count(kind) for kind in ("xor2", "xor3") if kind in cells} == xors
    assert "figure 4" in "\n".join(text.splitlines()[:4]).lower()


def test_netlists_differ_only_in_sum0():
    kinds = {}
    for name in ("dbfa_13cell", "dbfa_12cell"):
        text = (ROOT / "rtl" / f"{name}.v").read_text()
        kinds[name] = sorted(re.findall(r"^\s*sky130_fd_sc_hd__(\w+)_1\s+\w+\s*\(", text, re.MULTILINE))
    kinds["dbfa_13cell"].remove("xor2")
    kinds["dbfa_13cell"].remove("xor2")
    kinds["dbfa_12cell"].remove("xor3")
    print(f"shared cells: {' '.join(kinds['dbfa_12cell'])}", flush=True)
    assert kinds["dbfa_13cell"] == kinds["dbfa_12cell"]


# truth-table extraction
def test_extraction_reproduces_fixture(tmp_path):
    output = tmp_path / "table.txt"
    result = extract(TABLE_CASES / "synthetic_appendix.txt", output)
    assert result.returncode == 0
    assert rows_of(output) == rows_of(FIXTURE)
    made = [line for line in output.read_text().splitlines() if line.startswith("#")]
    committed = [line for line in FIXTURE.read_text().splitlines() if line.startswith("#")]
    print(f"header of the synthetic table: {made}", flush=True)
    assert len(made) == len(committed)
    assert made[1] == '# Source: the Appendix of "Synthetic dual-bit adder appendix"'
    assert made[3] == f"#   python3 tb/extract_truth_table.py synthetic_appendix.txt {output.as_posix()}"
    assert [made[0], made[2], made[4]] == [committed[0], committed[2], committed[4]]


BAD_TEXTS = [
    ("no_table", "has no truth table"),
    ("rows_31", "holds 31 rows, not 32"),
    ("garbled_row", "line 20 does not parse"),
    ("absent", "no such file"),
]


@pytest.mark.parametrize("name, message", BAD_TEXTS, ids=[name for name, _ in BAD_TEXTS])
def test_extraction_fails_on_bad_text(tmp_path, name, message):
    output = tmp_path / "table.txt"
    result = extract(TABLE_CASES / f"{name}.txt", output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists(), "a failed extraction wrote its output"
