"""wufas__fa13_1: capacitive-majority adder, 13 devices and three leaves, double height."""

from .. import template as tp
from ..geometry import Cell
from . import mcap

NAME = "wufas__fa13_1"

WIDTH = tp.DOUBLE_SITES * tp.SITE

# leaf columns: A under B in the first, CIN alone in the second
LEAF = mcap.build()
LEAF_WELL = (0, 2420)        # leaf well in x, in the leaf's own coordinates
LEAF_WELL_Y = (250, 1610)
COLUMNS = (1460, 5150)
LOWER_Y = tp.LEAF_WELL_Y[0] - LEAF_WELL_Y[0]
# the upper leaf is mirrored, its well nwell.2a above the lower one's
UPPER_Y = LOWER_Y + LEAF_WELL_Y[1] + LEAF.rules["nwell.2a"] + LEAF_WELL_Y[1]
LOWER_TAPS = (8750,)
UPPER_TAPS = (8750,)


def frame(cell):
    """Frame, taps and the three leaves (A, B, CIN)."""
    columns = [(x + LEAF_WELL[0], x + LEAF_WELL[1]) for x in COLUMNS]
    logic = tp.draw_double(cell, WIDTH, columns, LOWER_TAPS, UPPER_TAPS)
    cell.place(LEAF, COLUMNS[0], LOWER_Y)
    cell.place(LEAF, COLUMNS[0], UPPER_Y, mirror=True)
    cell.place(LEAF, COLUMNS[1], LOWER_Y)
    return logic


def build():
    cell = Cell(NAME)
    frame(cell)
    return cell
