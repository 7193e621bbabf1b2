"""wufas__inv_1 and wufas__inv_2: inverters with their own tap column."""

from .. import template as tp
from ..geometry import Cell
from .common import Gate, Node, join, pad, pair, stub

NAMES = {1: "wufas__inv_1", 2: "wufas__inv_2"}

# gate row 2 only, so both strips grow into the free rows
N_BAND = (235, 655)
P_BAND = (1510, tp.PDIFF_TOP - 1510)
END = 310
END_JOIN = 410
WIDE = 530


def build(drive):
    cell = Cell(NAMES[drive])
    if drive == 1:
        items = [Node(END), Gate("A"), Node(END_JOIN)]
    elif drive == 2:
        items = [Node(END), Gate("A"), Node(WIDE), Gate("A"), Node(END)]
    else:
        raise ValueError(f"no inverter of drive {drive}")

    strip_width = sum(item.width if isinstance(item, Node) else 150 for item in items)
    margin = 135
    used = tp.TAP_WIDTH + cell.rules["difftap.3"] + strip_width
    width = tp.sites(used + 2 * margin) * tp.SITE
    x_tap = (width - used) // 2
    x_tap -= x_tap % 5
    tp.draw(cell, width, tap_columns=[x_tap - cell.rules["difftap.3"]])
    x0 = x_tap + tp.TAP_WIDTH + cell.rules["difftap.3"]

    n, _ = pair(cell, x0, items, n_band=N_BAND, p_band=P_BAND)
    gates = [x for x, _ in n.gates]
    nodes = [x for x, _ in n.nodes]

    # supplies at the strip ends, output at the end (drive 1) or in the middle
    output = nodes[1]
    for x in nodes[::2]:
        stub(cell, x, "n", "VGND", rail=True)
        stub(cell, x, "p", "VPWR", rail=True)
    y_li = join(cell, output, "Y")

    # input pad on row 2, its li stretched over tracks 0.85 to 1.53
    half = cell.rules["licon.1"] // 2
    pad(cell, gates[0], 2, "A", upright=True)
    a_li = cell.rect("li1", gates[0] - half, 765, gates[0] + half, 1615, "A")
    if drive == 2:
        # a poly bar under the output li ties the second gate to the first
        cell.rect("poly", gates[0], 1115, gates[1], 1265, "A")
    npc_y = tp.ROW_CONTACT[2] - half - cell.rules["npc.3"]
    cell.rect("npc", gates[0] - 235, npc_y, gates[0] + 235, npc_y + 370)

    cell.pin("A", a_li)
    cell.pin("Y", y_li, "OUTPUT")
    cell.label("li1_label", "A", gates[0], tp.ROW_CONTACT[2])
    cell.label("li1_label", "Y", output, tp.ROW_CONTACT[2])
    return cell
