"""Figures of the routed blocks."""

import shutil

import pytest

from monopitch.block import summary
from monopitch.block.summary import SummaryError

from conftest import CASES

CASE = CASES / "block"


def test_route_figures_take_the_last_closing_report():
    figures = summary.route_figures(CASE / "route.log")
    print(figures, flush=True)
    assert figures == {"wire_um": 1300.0, "vias": 950, "violations": 0}


@pytest.mark.parametrize("case, message", [("route_no_vias.log", "no via count line"),
                                           ("route_garbled_wire.log", "no total wire length line"),
                                           ("missing.log", "no routing log")])
def test_route_figures_fail_on_a_missing_or_garbled_line(case, message):
    with pytest.raises(SummaryError, match=message):
        summary.route_figures(CASE / case)


def test_def_figures_count_unit_rows_cells_and_areas():
    figures = summary.def_figures(CASE / "small.def")
    print(figures, flush=True)
    assert figures["rows"] == 2
    assert dict(figures["cells"]) == {"tap": 2, "inv_1": 1}
    assert figures["core_um2"] == pytest.approx(2 * 4.6 * 2.38)
    assert figures["die_um2"] == pytest.approx(100.0)


def test_def_figures_follow_the_def_units():
    figures = summary.def_figures(CASE / "small_2000.def")
    print(f"small.def drawn at 2000 units per micron: {figures}", flush=True)
    assert figures["core_um2"] == pytest.approx(2 * 4.6 * 2.38)
    assert figures["die_um2"] == pytest.approx(100.0)


@pytest.mark.parametrize("case, message", [("garbled_component.def", "unreadable component line"),
                                           ("no_die.def", "no die area")])
def test_def_figures_fail_on_a_garbled_or_missing_line(case, message):
    with pytest.raises(SummaryError, match=message):
        summary.def_figures(CASE / case)


def block_folder(root, name, log):
    folder = root / name
    folder.mkdir()
    shutil.copy(CASE / "small.def", folder / "routed.def")
    shutil.copy(CASE / log, folder / "route.log")
    return folder


def test_table_lists_both_arrangements_in_order(tmp_path):
    folders = {"hybrid": block_folder(tmp_path, "hybrid", "route.log"),
               "sixteen": block_folder(tmp_path, "sixteen", "route.log")}
    text = summary.table(folders, "the test run")
    print(text, flush=True)
    assert "from the routed DEF and routing log of the test run" in text.splitlines()[0]
    assert "   * - Figure\n     - hybrid\n     - sixteen\n" in text
    assert "   * - Vias\n     - 950\n     - 950\n" in text


def test_table_refuses_a_block_with_violations(tmp_path):
    folders = {"hybrid": block_folder(tmp_path, "hybrid", "route.log"),
               "sixteen": block_folder(tmp_path, "sixteen", "route_violations.log")}
    with pytest.raises(SummaryError, match="sixteen: detailed_route left 3 violations"):
        summary.table(folders, "the test run")
