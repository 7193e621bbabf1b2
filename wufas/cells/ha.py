"""wufas__ha_1: static CMOS half adder, NAND2 and OAI21 with output inverters, 14 devices."""

from .. import template as tp
from ..geometry import Cell
from .common import Gate, Node, join, line, npc, pad, pair, stub

NAME = "wufas__ha_1"

INNER = 330
WIDE = 530       # node whose li rises past the gate rows between two pads
END = 310
END_JOIN = 410   # end node joined n to p, or rising beside a pad


def _width(items):
    return sum(item.width if isinstance(item, Node) else 150 for item in items)


def build():
    cell = Cell(NAME)

    # carry strip: NAND2 into CN, then the SUM inverter
    # n: CN A NX B GND SN SUM
    # p: VPWR A CN B VPWR SN SUM
    carry_n = [Node(END_JOIN), Gate("A"), Node(INNER, contact=False), Gate("B"), Node(INNER),
               Gate("SN"), Node(END_JOIN)]
    carry_p = [Node(END_JOIN), Gate("A"), Node(INNER), Gate("B"), Node(INNER),
               Gate("SN"), Node(END_JOIN)]
    # sum strip past the tap column: OAI21 into SN, then the COUT inverter
    # n: NY A SN B NY CN GND CN COUT
    # p: VPWR A PZ B SN CN VPWR CN COUT
    sum_n = [Node(END), Gate("A"), Node(WIDE), Gate("B"), Node(INNER), Gate("CN"), Node(INNER),
             Gate("CN"), Node(END_JOIN)]
    sum_p = [Node(END), Gate("A"), Node(WIDE, contact=False), Gate("B"), Node(INNER), Gate("CN"),
             Node(INNER), Gate("CN"), Node(END_JOIN)]

    used = _width(carry_n) + tp.TAP_COLUMN + _width(sum_n)
    margin = 135
    width = tp.sites(used + 2 * margin) * tp.SITE
    x0 = (width - used) // 2
    x0 -= x0 % 5
    tap_edge = x0 + _width(carry_n)
    x1 = tap_edge + tp.TAP_COLUMN

    tp.draw(cell, width, tap_columns=[tap_edge])
    carry, _ = pair(cell, x0, carry_n, carry_p)
    total, _ = pair(cell, x1, sum_n, sum_p)
    h = [x for x, _ in carry.gates]
    e = [x for x, _ in carry.nodes]
    g = [x for x, _ in total.gates]
    d = [x for x, _ in total.nodes]
    half = cell.rules["licon.1"] // 2

    # carry strip li
    cn_n = cell.rect("li1", e[0] - half, tp.NDIFF_Y + 20, e[0] + half, tp.LINE[3] + half, "CN")
    stub(cell, e[0], "p", "VPWR", rail=True)
    cell.rect("li1", e[1] - half, tp.LINE[4] - half, e[1] + half, tp.PDIFF_TOP + 105, "CN")
    stub(cell, e[2], "n", "VGND", rail=True)
    stub(cell, e[2], "p", "VPWR", rail=True, wide=True)
    sum_li = join(cell, e[3], "SUM")

    # sum strip li; SN rises from the n node between A and B to line 4
    stub(cell, d[0], "n", "NY")
    stub(cell, d[0], "p", "VPWR", rail=True)
    cell.rect("li1", d[1] - half, tp.NDIFF_Y + 20, d[1] + half, tp.LINE[4] + half, "SN")
    stub(cell, d[2], "n", "NY")
    cell.rect("li1", d[2] - half, tp.LINE[4] - half, d[2] + half, tp.PDIFF_TOP + 105, "SN")
    stub(cell, d[3], "n", "VGND", rail=True)
    stub(cell, d[3], "p", "VPWR", rail=True)
    cout_li = join(cell, d[4], "COUT")

    # gate contacts: A on row 1, B on row 2, CN and SN on row 3
    a_pads = [pad(cell, h[0], 1, "A", upright=True), pad(cell, g[0], 1, "A", upright=True)]
    b_pads = [pad(cell, h[1], 2, "B", upright=True), pad(cell, g[1], 2, "B", upright=True)]
    pad(cell, h[2], 3, "SN", upright=True, riser=4)
    pad(cell, g[3], 3, "CN", upright=True)
    # a poly bar over the supply node ties the two CN gates to one contact
    poly_half = cell.rules["poly.1a"] // 2
    cell.rect("poly", g[2], tp.ROW_CONTACT[3] - poly_half, g[3], tp.ROW_CONTACT[3] + poly_half, "CN")
    npc(cell, h[0] - 235, g[3] + 235)

    # met1: inputs on lines 1 and 2, CN on 3 (4 at its p node), SN on 4, NY on 0
    a_line = line(cell, 1, h[0] - 145, g[0] + 145, "A", [h[0], g[0]])
    b_line = line(cell, 2, h[1] - 145, g[1] + 145, "B", [h[1], g[1]])
    line(cell, 3, e[0] - 145, g[3] + 145, "CN", [e[0], g[3]])
    line(cell, 4, e[0] - 70, e[1] + 145, "CN", [e[1]])
    cell.rect("met1", e[0] - 70, tp.LINE[3], e[0] + 70, tp.LINE[4], "CN")
    line(cell, 4, h[2] - 145, d[2] + 145, "SN", [h[2], d[1], d[2]])
    line(cell, 0, d[0] - 145, d[2] + 145, "NY", [d[0], d[2]])

    # pins
    for shape in a_line + a_pads:
        cell.pin("A", shape)
    for shape in b_line + b_pads:
        cell.pin("B", shape)
    cell.pin("SUM", sum_li, "OUTPUT")
    cell.pin("COUT", cout_li, "OUTPUT")
    cell.label("met1_label", "A", (h[0] + g[0]) // 2, tp.LINE[1])
    cell.label("met1_label", "B", (h[1] + g[1]) // 2, tp.LINE[2])
    cell.label("li1_label", "SUM", e[3], tp.LINE[0])
    cell.label("li1_label", "COUT", d[4], tp.LINE[2])
    return cell
