"""Slice stack generator."""

import re

import pytest

from monopitch.block import __main__ as generator
from monopitch.block import macros as abstracts
from monopitch.block import stack, writers
from monopitch.block.macros import BlockError, Macro
from monopitch.layout import template as tp

from conftest import CASES, ROOT

CASE = CASES / "block"
SIZES = {"tap": (1, 1), "fill_1": (1, 1), "fill_2": (2, 1), "fa_1": (18, 1), "dbfa_1": (28, 2), "dlxtp_1": (13, 1),
         "dlxtn_1": (13, 1), "icg_1": (16, 1), "inv_1": (3, 1), "tie": (3, 1)}
PINS = {"fa_1": ("A", "B", "CIN", "COUT", "SUM"), "dbfa_1": ("A1", "A0", "B1", "B0", "CIN", "COUT", "SUM1", "SUM0"),
        "dlxtp_1": ("D", "GATE", "Q"), "dlxtn_1": ("D", "GATE_N", "Q"), "icg_1": ("CLK", "GATE", "GCLK"),
        "inv_1": ("A", "Y"), "tie": ("HI", "LO")}


def library(**sites):
    """Abstracts of the stack's cells, with some widths changed."""
    result = {}
    for name, (width, rows) in SIZES.items():
        result[name] = Macro(name, sites.get(name, width), rows, PINS.get(name, ()) + writers.SUPPLIES)
    return result


def report(text):
    print(text, flush=True)


# arrangements
@pytest.mark.parametrize("arrangement", stack.ARRANGEMENTS)
def test_every_row_is_full_and_every_double_cell_sits_on_an_N_row(arrangement):
    built = stack.build(arrangement, library())
    for row in built.rows:
        assert sum(slot.sites for slot in row.slots) == built.width
        for slot in row.slots:
            if slot.instance.cell == "dbfa_1" and not slot.upper:
                assert row.orient == "N"
    clock_rows = sum(1 for row in built.rows if row.kind == "clock")
    assert clock_rows % 2 == (1 if arrangement == "hybrid" else 0)
    report(f"{arrangement}: {len(built.rows)} rows of {built.width} sites, {clock_rows} clock rows")


def test_hybrid_uses_fa_1_at_both_ends_and_fifteen_dbfa_1():
    built = stack.build("hybrid", library())
    adders = {instance.name: instance.cell for instance in built.instances if instance.cell in stack.ADDERS}
    assert adders["stage0"] == adders["stage31"] == "fa_1"
    assert sum(1 for cell in adders.values() if cell == "dbfa_1") == 15
    assert {instance.cell for instance in built.instances} >= {"fill_1", "fill_2", "tap", "inv_1", "tie", "icg_1"}


def test_sixteen_uses_sixteen_dbfa_1_and_every_row_cell_but_fa_1():
    built = stack.build("sixteen", library())
    cells = [instance.cell for instance in built.instances if instance.cell in stack.ADDERS]
    assert cells == ["dbfa_1"] * 16
    assert {instance.cell for instance in built.instances} == set(SIZES) - {"fa_1"}


@pytest.mark.parametrize("arrangement", stack.ARRANGEMENTS)
def test_carry_chain_runs_from_the_tie_to_the_carry_out_latch(arrangement):
    built = stack.build(arrangement, library())
    adders = [instance for instance in built.instances if instance.cell in stack.ADDERS]
    carries = [(instance.pins["CIN"], instance.pins["COUT"]) for instance in adders]
    assert carries[0][0] == "carry_in"
    for (_, out), (into, _) in zip(carries, carries[1:]):
        assert out == into
    assert carries[-1][1] == "c[32]"
    latch = next(instance for instance in built.instances if instance.name == "cout_latch")
    assert latch.pins == {"D": "c[32]", "GATE_N": "gclk_sum_n", "Q": "COUT"}


# refusals
def test_unknown_arrangement_is_refused(tmp_path):
    with pytest.raises(BlockError, match="unknown arrangement nokit"):
        generator.generate("nokit", ROOT / "lef", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_unknown_cell_in_a_clock_row_is_refused():
    rows = ((("icg_a", "icg_b", "nand_1"), ()),)
    with pytest.raises(BlockError, match="unknown cell nand_1"):
        stack.build("hybrid", library(), clock_rows=rows)


def test_missing_abstract_is_refused():
    macros = library()
    del macros["tie"]
    with pytest.raises(BlockError, match="unknown cell tie"):
        stack.build("hybrid", macros)


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(BlockError, match="unknown cell tie: no LEF"):
        abstracts.read(tmp_path / "tie.lef", "tie")


@pytest.mark.parametrize("case, message", [("half_site.lef", "off the 0.46 um site grid"),
                                           ("no_size.lef", "has no SIZE"),
                                           ("garbled_size.lef", "unreadable SIZE line")])
def test_bad_abstract_is_refused(case, message):
    with pytest.raises(BlockError, match=message):
        abstracts.read(CASE / case, "tie")


@pytest.mark.parametrize("over", [0, 1])
def test_clock_stretch_that_fits_exactly_passes_and_one_site_over_fails(over):
    rows = ((("icg_a", "icg_b", "icg_sum", "clock_inv", "carry_tie"), stack.RESULT_INVERTERS),)
    macros = library(tie=3 + over)
    assert 3 * 16 + 3 + 3 + over == stack.stretches(macros)[0] + over == 54 + over
    if over:
        with pytest.raises(BlockError, match="clock row 0 needs 55 sites in its left stretch, 1 more than its 54"):
            stack.build("hybrid", macros, clock_rows=rows)
    else:
        built = stack.build("hybrid", macros, clock_rows=rows)
        cells = [slot.instance.cell for slot in built.rows[0].slots]
        assert cells[:7] == ["tap", "icg_1", "icg_1", "icg_1", "inv_1", "tie", "tap"]
        assert cells[7:] == ["inv_1"] * 4 + ["fill_1", "tap"]
    report(f"left stretch {54 + over} sites of 54: {'refused' if over else 'placed'}")


@pytest.mark.parametrize("over", [0, 1])
def test_right_stretch_that_fits_exactly_passes_and_one_site_over_fails(over):
    rows = ((("icg_a", "icg_b", "icg_sum", "clock_inv"), (*stack.RESULT_INVERTERS[:3], "carry_tie")),
            ((stack.RESULT_INVERTERS[3],), ()))
    macros = library(tie=4 + over)
    if over:
        with pytest.raises(BlockError, match="clock row 0 needs 14 sites in its right stretch, 1 more than its 13"):
            stack.build("sixteen", macros, clock_rows=rows)
    else:
        stack.build("sixteen", macros, clock_rows=rows)


@pytest.mark.parametrize("arrangement", stack.ARRANGEMENTS)
def test_taps_stand_in_the_same_three_columns_in_every_row(arrangement):
    built = stack.build(arrangement, library())
    columns = {tuple(slot.site for slot in row.slots if slot.instance.cell == "tap") for row in built.rows}
    assert columns == {(0, 55, 69)}


@pytest.mark.parametrize("arrangement, rows", [("hybrid", ((("icg_a", "icg_b", "carry_tie"), ()),
                                                           (("icg_sum", "clock_inv"), stack.RESULT_INVERTERS))),
                                               ("sixteen", ((("icg_a", "icg_b", "icg_sum", "clock_inv", "carry_tie"),
                                                             stack.RESULT_INVERTERS),))])
def test_double_cell_on_an_FS_row_is_refused(arrangement, rows):
    with pytest.raises(BlockError, match="lower half on row .*, an FS row"):
        stack.build(arrangement, library(), clock_rows=rows)


def test_cell_at_15_um_from_a_tap_passes():
    row = stack.Row(0, "clock")
    filler = stack.RowFiller(library(), row, 40)
    filler.tap()
    filler.add(stack.Instance("wide", "dlxtp_1"), sites=32)
    stack.check_taps(row)
    report("32 sites beside a tap, 14.95 um from its centre, pass")
    row.slots[-1].sites += 1
    with pytest.raises(BlockError, match="wide reaches 15.41 um"):
        stack.check_taps(row)


def test_reach_between_two_taps_is_measured_at_their_midpoint():
    row = stack.Row(0, "clock")
    filler = stack.RowFiller(library(), row, 80)
    filler.tap()
    filler.add(stack.Instance("wide", "dlxtp_1"), sites=65)
    filler.tap()
    with pytest.raises(BlockError, match="wide reaches 15.18 um"):
        stack.check_taps(row)
    row.slots[1].sites = 64
    row.slots[2].site = 65
    stack.check_taps(row)
    report("taps 64 sites apart pass, 65 sites apart are refused")


def test_plan_two_tap_row_is_refused():
    row = stack.Row(0, "bit")
    filler = stack.RowFiller(library(), row, 80)
    filler.tap()
    for cell in ("dlxtp_1", "dlxtp_1", "dbfa_1", "dlxtn_1"):
        filler.add(stack.Instance(cell, cell))
    filler.tap()
    with pytest.raises(BlockError, match="reaches 15.64 um"):
        stack.check_taps(row)


def test_clock_cell_left_out_is_refused():
    rows = ((("icg_a", "icg_b", "icg_sum", "clock_inv"), stack.RESULT_INVERTERS),)
    with pytest.raises(BlockError, match="carry_tie is placed 0 times, needs exactly once"):
        stack.build("hybrid", library(), clock_rows=rows)


def test_clock_cell_placed_twice_is_refused():
    rows = ((("icg_a", "icg_b", "icg_sum", "clock_inv", "carry_tie"), stack.RESULT_INVERTERS),)
    with pytest.raises(BlockError, match="icg_a is placed 2 times"):
        stack.build("hybrid", library(), clock_rows=rows, top_row=(("icg_a",), ("cout_latch",)))


# written views
DEF_ROW = re.compile(r"^ROW (\S+) (\S+) (\d+) (\d+) (N|FS) ")
DEF_COMPONENT = re.compile(r"^- (\S+) (\S+) \+ FIXED \( (\d+) (\d+) \) (N|FS) ;$")


@pytest.mark.parametrize("arrangement", stack.ARRANGEMENTS)
def test_written_def_puts_every_dbfa_1_on_a_double_row_over_an_N_row(arrangement, tmp_path):
    generator.generate(arrangement, ROOT / "lef", tmp_path)
    text = (tmp_path / f"{writers.MODULE}.def").read_text().splitlines()
    rows = [DEF_ROW.match(line).groups() for line in text if DEF_ROW.match(line)]
    units = {int(y): orient for _, site, _, y, orient in rows if site == tp.SITE}
    doubles = {int(y): orient for _, site, _, y, orient in rows if site == tp.SITE_DOUBLE}
    components = [DEF_COMPONENT.match(line).groups() for line in text if DEF_COMPONENT.match(line)]
    stages = [(name, int(y), orient) for name, cell, _, y, orient in components if cell == "dbfa_1"]
    assert len(stages) == (15 if arrangement == "hybrid" else 16)
    for name, y, orient in stages:
        assert orient == "N" and units[y] == "N" and doubles[y] == "N", name
        assert units[y + tp.ROW_HEIGHT] == "FS", name
    report(f"{arrangement}: {len(stages)} dbfa_1 on double rows over N rows, {len(components)} components")


def test_written_netlist_names_every_port_once(tmp_path):
    generator.generate("hybrid", ROOT / "lef", tmp_path)
    text = (tmp_path / f"{writers.MODULE}.v").read_text()
    assert text.startswith("// Generated by python -m monopitch.block")
    assert "module monopitch_adder32 (CLK, EN_A, EN_B, EN_SUM, A, B, SUM, COUT);" in text
    assert text.count("icg_1 ") == 3
    assert "tap " not in text and "fill_" not in text


def test_fa_1_is_centred_in_its_slot_with_its_cin_over_the_dbfa_1_cout_below():
    built = stack.build("hybrid", library())
    top = next(row for row in built.rows if row.index == built.bit_rows[31])
    below = next(row for row in built.rows if row.index == built.bit_rows[29])
    fa = next(slot for slot in top.slots if slot.instance.cell == "fa_1")
    dbfa = next(slot for slot in below.slots if slot.instance.cell == "dbfa_1")
    assert fa.site - dbfa.site == 5
    # fa_1's CIN is on its site 14 and dbfa_1's COUT on its site 19
    assert fa.site + 14 == dbfa.site + 19
    cells = [slot.instance.cell for slot in top.slots]
    assert cells.count("fill_1") == 2 and cells.count("fill_2") == 4


@pytest.mark.parametrize("arrangement", stack.ARRANGEMENTS)
def test_four_inv_1_drive_the_result_clock(arrangement):
    built = stack.build(arrangement, library())
    drivers = [instance for instance in built.instances if instance.pins.get("Y") == "gclk_sum_n"]
    loads = [instance for instance in built.instances if instance.pins.get("GATE_N") == "gclk_sum_n"]
    assert [instance.cell for instance in drivers] == ["inv_1"] * 4
    assert all(instance.pins["A"] == "gclk_sum" for instance in drivers)
    assert len(loads) == 33
    report(f"{arrangement}: {len(drivers)} inv_1 drive {len(loads)} GATE_N pins")
