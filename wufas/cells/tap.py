"""wufas__tap: a 0.46 um slice with one p-tap and one n-tap."""

from .. import template as tp
from ..geometry import Cell

NAME = "wufas__tap"


def build():
    cell = Cell(NAME)
    # tap centred in the site; its implant holes then fill the whole width
    edge = tp.SITE // 2 - tp.TAP_WIDTH // 2 - cell.rules["difftap.3"]
    tp.draw(cell, tp.SITE, tap_columns=[edge], pfets=False)
    return cell
