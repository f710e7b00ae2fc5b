"""Routed cut check of the review probes."""

import sys

import klayout.db as db
import pytest

from conftest import ROOT
from monopitch.layout import template as tp

sys.path.insert(0, str(ROOT / "benches" / "review5"))
import routed_cuts  # noqa: E402


def cut_block(folder, boxes):
    layout = db.Layout()
    layout.dbu = tp.DBU_UM
    top = layout.create_cell("block")
    layer = layout.layer(*tp.LAYERS["mcon"])
    for box in boxes:
        top.shapes(layer).insert(db.Box(*box))
    path = folder / "block.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("boxes, failed", [
    ([(0, 0, 170, 170), (360, 0, 530, 170)], 0),
    ([(0, 0, 170, 170), (355, 0, 525, 170)], 1),
    ([(0, 0, 170, 170), (20, 0, 190, 170)], 1),
    ([(0, 0, 170, 170), (0, 0, 170, 170)], 0),
], ids=["at-space", "5-under-space", "overlap-20", "exactly-on"])
def test_routed_cuts_counts_size_and_space_faults(tmp_path, boxes, failed):
    print(f"review5 cuts: mcons {boxes}", flush=True)
    assert routed_cuts.check(cut_block(tmp_path, boxes)) == failed


def test_missing_block_fails(tmp_path):
    with pytest.raises(RuntimeError):
        routed_cuts.check(tmp_path / "absent.gds")
