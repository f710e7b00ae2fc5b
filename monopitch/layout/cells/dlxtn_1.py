"""Latch, transparent while GATE_N is low."""

from monopitch.layout.cells.dlxtp_1 import Latch, draw_latch

LATCH = Latch("dlxtn_1", "GATE_N", open_high="g", open_low="GATE_N", main=(360, 790), short=(520, 790),
              order=["s", "db", "l"])


def draw():
    return draw_latch(LATCH)
