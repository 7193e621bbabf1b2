"""wufas__end: end slice with taps and a carry line across both edges."""

from .. import template as tp
from ..geometry import Cell

NAME = "wufas__end"

# carry pad, wide enough for a via1 with its met1 enclosure
PAD = (320, 260)


def build():
    cell = Cell(NAME)
    edge = tp.SITE // 2 - tp.TAP_WIDTH // 2 - cell.rules["difftap.3"]
    tp.draw(cell, tp.SITE, tap_columns=[edge], pfets=False)

    # the chain's carry runs on the CIN and COUT height through the slice
    y = tp.LINE[3]
    half = cell.rules["m1.1"] // 2
    line = cell.rect("met1", 0, y - half, tp.SITE, y + half, "CARRY")
    pad = cell.box("met1", tp.SITE // 2, y, *PAD, net="CARRY")
    cell.pin("CARRY", line)
    cell.pin("CARRY", pad)
    cell.label("met1_label", "CARRY", tp.SITE // 2, y)
    return cell
