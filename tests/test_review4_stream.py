"""Streaming of placed blocks, review cases."""

import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from monopitch.block import stream
from monopitch.layout import build

from conftest import CASES

CASE = CASES / "review4"


@pytest.fixture
def tap_views(tmp_path):
    """The tap's GDS and LEF, drawn into tmp_path/build."""
    print("drawing the tap", flush=True)
    assert build.main(["tap", "--gds", str(tmp_path / "build" / "gds"), "--lef", str(tmp_path / "build" / "lef")]) == 0
    return tmp_path


def technology_lef():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set"
    return str(Path(home) / stream.TECH_LEF)


def shapes_of(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path} has no cell {name}"
    return sum(cell.shapes(layer).size() for layer in layout.layer_indexes())


def place(folder, case):
    target = folder / "block" / case
    target.parent.mkdir(exist_ok=True)
    shutil.copy(CASE / case, target)
    return target


def test_absolute_paths_keep_the_cell_layouts(tap_views):
    block = place(tap_views, "one_tap.def")
    out = tap_views / "block" / "one_tap.gds"
    lefs = [technology_lef(), str(tap_views / "build/lef/monopitch_sites.lef"), str(tap_views / "build/lef/tap.lef")]
    stream.stream(block, lefs, [str(tap_views / "build/gds/tap.gds")], out)
    count = shapes_of(out, "tap")
    print(f"tap in the streamed block: {count} shapes", flush=True)
    assert count == shapes_of(tap_views / "build/gds/tap.gds", "tap")


def test_relative_paths_keep_the_cell_layouts(tap_views, monkeypatch):
    place(tap_views, "one_tap.def")
    monkeypatch.chdir(tap_views)
    lefs = [technology_lef(), "build/lef/monopitch_sites.lef", "build/lef/tap.lef"]
    stream.stream("block/one_tap.def", lefs, ["build/gds/tap.gds"], "block/one_tap.gds")
    count = shapes_of("block/one_tap.gds", "tap")
    print(f"tap in the streamed block: {count} shapes", flush=True)
    assert count > 0


def test_power_grid_via_is_not_refused(tap_views):
    block = place(tap_views, "one_tap_grid.def")
    out = tap_views / "block" / "one_tap_grid.gds"
    lefs = [technology_lef(), str(tap_views / "build/lef/monopitch_sites.lef"), str(tap_views / "build/lef/tap.lef")]
    stream.stream(block, lefs, [str(tap_views / "build/gds/tap.gds")], out)
    assert shapes_of(out, "tap") > 0
