"""Slice stack refusals, review cases."""

import pytest

from monopitch.block import stack, writers
from monopitch.block.macros import BlockError
from monopitch.layout import template as tp

from test_block import library


def row_of(*widths):
    """One row of taps (width 0) and cells of the given widths in sites."""
    row = stack.Row(0, "bit")
    filler = stack.RowFiller(library(), row, sum(widths) + widths.count(0))
    for number, width in enumerate(widths):
        if width == 0:
            filler.tap()
        else:
            filler.add(stack.Instance(f"cell{number}", "dlxtp_1"), sites=width)
    return row


def test_two_tap_row_is_refused_with_the_distance_of_its_middle():
    row = row_of(0, 13, 13, 28, 13, 0)
    with pytest.raises(BlockError) as refusal:
        stack.check_taps(row)
    print(f"refused: {refusal.value}", flush=True)
    # The reach is measured from the tap's centre, 0.23 um beyond its outline, so the middle reads 15.64 um.
    assert "15.64 um" in str(refusal.value)


def test_cell_over_15_um_from_the_tap_diffusion_is_refused():
    row = row_of(0, 65, 0)
    middle = 65 / 2 * tp.SITE_WIDTH / 1000 + 0.145
    print(f"middle of the 65-site cell: {middle:.3f} um from either tap diffusion", flush=True)
    with pytest.raises(BlockError):
        stack.check_taps(row)


def test_clock_rows_without_the_tie_are_refused():
    rows = ((("icg_a", "icg_b", "icg_sum", "clock_inv"), stack.RESULT_INVERTERS),)
    try:
        built = stack.build("hybrid", library(), clock_rows=rows)
        print(f"carry_in reaches {writers.nets(built, library())['carry_in']} and nothing drives it", flush=True)
    except BlockError as refusal:
        print(f"refused: {refusal}", flush=True)
    with pytest.raises(BlockError):
        stack.build("hybrid", library(), clock_rows=rows)
