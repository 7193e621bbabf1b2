"""wufas__fa28_1: mirror adder with output inverters, 28 devices."""

from .. import template as tp
from ..geometry import Cell
from .common import Gate, Node, join, line, npc, pad, pair, stub

NAME = "wufas__fa28_1"

INNER = 330   # node between two gates at the 480 nm pitch
WIDE = 530    # node whose li joins n and p across the gate rows
END = 310     # contacted strip end
END_JOIN = 410
# a row 3 landing beside a line 4 landing needs 400 nm, not 340, between
# their columns: the two met1 pads overlap in x and sit only 95 nm apart in y
WIDE_SKEW = Node(590, at=325)


def build():
    cell = Cell(NAME)

    # carry stage, then sum stage; one strip, mirrored in n and p
    # carry: n1 A GND B n1 C Cn B x A GND
    # sum:   GND A n2 B GND C n2 Cn Sn B y1 A y2 C GND
    # COUT inverter on the same ground node: GND Cn COUT
    main = [
        Node(END), Gate("A"), Node(INNER), Gate("B"), Node(INNER), Gate("CIN"),
        WIDE_SKEW, Gate("B"), Node(INNER, contact=False), Gate("A"), Node(INNER),
        Gate("A"), Node(INNER), Gate("B"), Node(INNER), Gate("CIN"), Node(INNER),
        Gate("CN"), Node(WIDE), Gate("B"), Node(INNER, contact=False), Gate("A"),
        Node(INNER, contact=False), Gate("CIN"), Node(INNER), Gate("CN"), Node(470),
    ]
    # SUM inverter on its own strip past the tap column
    outputs = [Node(END_JOIN), Gate("SN"), Node(END_JOIN)]

    main_width = sum(item.width if isinstance(item, Node) else 150 for item in main)
    out_width = sum(item.width if isinstance(item, Node) else 150 for item in outputs)
    used = main_width + tp.TAP_COLUMN + out_width
    margin = 135
    width = tp.sites(used + 2 * margin) * tp.SITE
    x0 = (width - used) // 2
    x0 -= x0 % 5
    tap_edge = x0 + main_width
    x1 = tap_edge + tp.TAP_COLUMN

    tp.draw(cell, width, tap_columns=[tap_edge])
    n, p = pair(cell, x0, main)
    no, po = pair(cell, x1, outputs)
    g = [x for x, _ in n.gates]
    d = [x for x, _ in n.nodes]
    go = [x for x, _ in no.gates]
    do = [x for x, _ in no.nodes]

    # node li: n side, p side
    nets = {
        0: ("N1", "P1"), 1: ("VGND", "VPWR"), 2: ("N1", "P1"), 5: ("VGND", "VPWR"),
        6: ("N2", "P2"), 7: ("VGND", "VPWR"), 8: ("N2", "P2"), 12: ("VGND", "VPWR"),
    }
    # nodes 8 and 12 sit beside the CN pads that rise to line 4
    for index, (net_n, net_p) in nets.items():
        stub(cell, d[index], "n", net_n, rail=net_n == "VGND")
        stub(cell, d[index], "p", net_p, rail=net_p == "VPWR", wide=index in (8, 12))
    join(cell, d[3], "CN")
    join(cell, d[9], "SN")
    join(cell, d[13], "COUT")
    stub(cell, do[0], "n", "VGND", rail=True)
    stub(cell, do[0], "p", "VPWR", rail=True)
    sum_li = join(cell, do[1], "SUM")

    # gate contacts: A on row 1, B on row 2, CIN on row 3
    pads = {}
    pads["A"] = [pad(cell, g[0], 1, "A"), pad(cell, g[4], 1, "A"), pad(cell, g[5], 1, "A"),
                 pad(cell, g[10], 1, "A")]
    # the two A gates beside the shared ground node share one li pad
    cell.rect("li1", g[4], tp.LINE[1] - 85, g[5], tp.ROW_CONTACT[1] + 85, "A")
    pads["B"] = [pad(cell, x, 2, "B", upright=True) for x in (g[1], g[3], g[6], g[9])]
    pads["CIN"] = [pad(cell, g[2], 3, "CIN", upright=True), pad(cell, g[7], 3, "CIN"),
                   pad(cell, g[11], 3, "CIN")]
    pad(cell, g[8], 3, "CN", upright=True, riser=4)
    pad(cell, g[12], 3, "CN", upright=True, riser=4)
    pad(cell, go[0], 3, "SN", upright=True, riser=5)
    npc(cell, g[0] - 235, go[0] + 235)

    # met1: inputs on lines 1 to 3, inner nets on 0, 4 and 5
    a_line = line(cell, 1, g[0] - 145, g[10] + 145, "A", [g[0], g[4], g[10]])
    b_line = line(cell, 2, g[1] - 145, g[9] + 145, "B", [g[1], g[3], g[6], g[9]])
    cin_line = line(cell, 3, 0, g[11] + 145, "CIN", [g[2], g[7], g[11]])
    line(cell, 0, d[0] - 145, d[2] + 145, "N1", [d[0], d[2]])
    line(cell, 0, d[6] - 145, d[8] + 145, "N2", [d[6], d[8]])
    line(cell, 5, d[0] - 145, d[2] + 145, "P1", [d[0], d[2]])
    line(cell, 5, d[6] - 145, d[8] + 145, "P2", [d[6], d[8]])
    line(cell, 4, d[3] - 145, g[12] + 145, "CN", [d[3], g[8], g[12]])
    line(cell, 5, d[9] - 145, go[0] + 145, "SN", [d[9], go[0]])
    cout_line = line(cell, 3, d[13] - 145, width, "COUT", [d[13]])

    # pins
    for shape in a_line + pads["A"]:
        cell.pin("A", shape)
    for shape in b_line + pads["B"]:
        cell.pin("B", shape)
    for shape in cin_line:
        cell.pin("CIN", shape)
    for shape in cout_line:
        cell.pin("COUT", shape, "OUTPUT")
    cell.pin("SUM", sum_li, "OUTPUT")
    cell.label("met1_label", "A", g[4], tp.LINE[1])
    cell.label("met1_label", "B", g[3], tp.LINE[2])
    cell.label("met1_label", "CIN", 70, tp.LINE[3])
    cell.label("met1_label", "COUT", width - 70, tp.LINE[3])
    cell.label("li1_label", "SUM", do[1], tp.LINE[2])
    return cell
