"""wufas__fa26_1: XOR/XNOR adder with transmission-gate sum and carry, 26 devices."""

from .. import devices, template as tp
from ..devices import Gate, Node, Strip
from ..geometry import Cell
from .common import join, line, npc, pad, stub

NAME = "wufas__fa26_1"

LENGTH = 150
END = 410          # end node whose li runs beside an upright gate pad
END_FAR = 500      # end node whose landing sits beside another line's landing
NODE = 530         # joined node between two gate pads
STAIR = 690        # node that carries a poly staircase between its two gates
# a landing beside a gate landing on the next line needs 430 nm between centres
CLEAR = 710
MARGIN = 135
GAP = 270          # diffusion spacing between two strips
# a free li column between two strips, with li.3 on both sides
VIA_GAP = 390

# staircase bars: leave the lower gate at row 1, reach the upper gate at row 3
LOW_BAR = (855, 1005)
HIGH_BAR = (1455, 1605)
POLY_LOW, POLY_HIGH = 105, 2615


def _width(items):
    return sum(item.width if isinstance(item, Node) else LENGTH for item in items)


def _pair(cell, x0, items):
    n = Strip(cell, "n", x0, tp.NDIFF_Y, tp.WN, items, contact_at=tp.N_CONTACT)
    Strip(cell, "p", x0, tp.PDIFF_Y, tp.WP, items, contact_at=tp.P_CONTACT)
    return [x for x, _ in n.gates], [x for x, _ in n.nodes]


def _full(cell, x, net):
    """Poly of an ordinary gate column, n and p on one net."""
    half = LENGTH // 2
    cell.rect("poly", x - half, POLY_LOW, x + half, POLY_HIGH, net)


def _lower(cell, x, net, top=LOW_BAR[1]):
    half = LENGTH // 2
    cell.rect("poly", x - half, POLY_LOW, x + half, top, net)


def _upper(cell, x, net, bottom=HIGH_BAR[0]):
    half = LENGTH // 2
    cell.rect("poly", x - half, bottom, x + half, POLY_HIGH, net)


def _stair(cell, left, node, right, net):
    """Poly from the nfet gate at `left` to the pfet gate at `right` through the node column."""
    half = LENGTH // 2
    cell.rect("poly", left - half, LOW_BAR[0], node + half, LOW_BAR[1], net)
    cell.rect("poly", node - half, LOW_BAR[0], node + half, HIGH_BAR[1], net)
    cell.rect("poly", node - half, HIGH_BAR[0], right + half, HIGH_BAR[1], net)


def _hop(cell, x, low, high, net):
    """Carry a net from met1 line `low` to line `high` at x.

    Neighbouring lines are joined in met1 alone, because two mcons one line
    apart break ct.2; lines further apart go through an li column.
    """
    half = cell.rules["licon.1"] // 2
    enclose = cell.rules["m1.5"] + half
    if high - low == 1:
        wire = cell.rules["m1.1"] // 2
        cell.rect("met1", x - enclose, tp.LINE[low] - wire, x + enclose, tp.LINE[high] + wire, net)
        return
    cell.rect("li1", x - half, tp.LINE[low] - half, x + half, tp.LINE[high] + half, net)
    devices.met1_landing(cell, x, tp.LINE[low], net)
    devices.met1_landing(cell, x, tp.LINE[high], net)


def build():
    cell = Cell(NAME)
    rules = cell.rules
    half = rules["licon.1"] // 2

    # XOR and XNOR with the B inverter; X and XN leave to the right
    # nodes: rail, BN, X, B, XN, BN; gates: B, then nfet/pfet A/AN, AN/A, A/AN, AN/A
    xor = [Node(END), Gate("B"), Node(NODE), Gate("A"), Node(CLEAR), Gate("AN"), Node(STAIR),
           Gate("A"), Node(STAIR), Gate("AN"), Node(END)]
    # A inverter, carry, CIN inverter and SUM inverter
    # nodes: rail, AN, CON, CN, rail, SUM; gates: A, XN/X, X/XN, CIN, SN
    carry = [Node(END), Gate("A"), Node(CLEAR), Gate("XN"), Node(STAIR), Gate("X"), Node(CLEAR),
             Gate("CIN"), Node(CLEAR), Gate("SN"), Node(END)]
    # sum: nodes X, SN, XN; gates CIN/CN, CN/CIN
    total = [Node(END_FAR), Gate("CIN"), Node(CLEAR), Gate("CN"), Node(END)]
    # COUT inverter: rail, COUT
    output = [Node(END), Gate("CON"), Node(END_FAR)]

    used = (_width(xor) + GAP + _width(carry) + tp.TAP_COLUMN + _width(total) + VIA_GAP
            + _width(output))
    width = tp.sites(used + 2 * MARGIN) * tp.SITE
    x_xor = (width - used) // 2
    x_xor -= x_xor % 5
    x_carry = x_xor + _width(xor) + GAP
    tap_edge = x_carry + _width(carry)
    x_total = tap_edge + tp.TAP_COLUMN
    x_output = x_total + _width(total) + VIA_GAP

    tp.draw(cell, width, tap_columns=[tap_edge])
    gx, dx = _pair(cell, x_xor, xor)
    gc, dc = _pair(cell, x_carry, carry)
    gs, ds = _pair(cell, x_total, total)
    go, do = _pair(cell, x_output, output)

    # poly: ordinary columns, split columns and their staircases
    _full(cell, gx[0], "B")
    _lower(cell, gx[1], "A", top=tp.ROW_CONTACT[1])
    _upper(cell, gx[1], "AN", bottom=tp.ROW_CONTACT[3])
    _stair(cell, gx[1], dx[2], gx[2], "A")
    _lower(cell, gx[2], "AN")
    _upper(cell, gx[2], "A")
    _stair(cell, gx[2], dx[3], gx[3], "AN")
    _lower(cell, gx[3], "A", top=tp.ROW_CONTACT[1])
    _upper(cell, gx[3], "AN")
    _stair(cell, gx[3], dx[4], gx[4], "A")
    _lower(cell, gx[4], "AN", top=tp.ROW_CONTACT[1])
    _upper(cell, gx[4], "A")
    _full(cell, gc[0], "A")
    _lower(cell, gc[1], "XN")
    _upper(cell, gc[1], "X", bottom=tp.ROW_CONTACT[3])
    _stair(cell, gc[1], dc[2], gc[2], "XN")
    _lower(cell, gc[2], "X", top=tp.ROW_CONTACT[1])
    _upper(cell, gc[2], "XN")
    _full(cell, gc[3], "CIN")
    _full(cell, gc[4], "SN")
    _lower(cell, gs[0], "CIN", top=tp.ROW_CONTACT[1])
    _upper(cell, gs[0], "CN", bottom=tp.ROW_CONTACT[3])
    _stair(cell, gs[0], ds[1], gs[1], "CIN")
    _lower(cell, gs[1], "CN", top=tp.ROW_CONTACT[1])
    _upper(cell, gs[1], "CIN")
    _full(cell, go[0], "CON")

    # gate contacts: nfet gates on row 1, pfet gates on row 3
    pad(cell, gx[0], 3, "B", upright=True, riser=5)
    pad(cell, gx[1], 1, "A", upright=True)
    pad(cell, gx[1], 3, "AN", upright=True)
    pad(cell, gx[3], 1, "A", upright=True)
    pad(cell, gx[3], 3, "AN", upright=True)
    pad(cell, gx[4], 1, "AN", upright=True, riser=3)
    pad(cell, gc[0], 1, "A", upright=True)
    x_pad = pad(cell, gc[1], 3, "X", upright=True, riser=4)
    cell.rect("li1", gc[1] - half, tp.LINE[1] - half, gc[1] + half, x_pad.y0, "X")
    pad(cell, gc[2], 1, "X", upright=True)
    pad(cell, gc[2], 3, "XN", upright=True, riser=5)
    pad(cell, gc[3], 2, "CIN", upright=True)
    pad(cell, gc[4], 2, "SN", upright=True)
    pad(cell, gs[0], 1, "CIN", upright=True)
    pad(cell, gs[0], 3, "CN", upright=True)
    pad(cell, gs[1], 1, "CN", upright=True, riser=3)
    pad(cell, go[0], 2, "CON", upright=True)
    npc(cell, gx[0] - 235, go[0] + 235)

    # node li: rails at the ends of the inverters, every other node joined
    for x in (dx[0], dc[0], dc[4], do[0]):
        stub(cell, x, "n", "VGND", rail=True)
        stub(cell, x, "p", "VPWR", rail=True)
    nets = {dx[1]: "BN", dx[2]: "X", dx[3]: "B", dx[4]: "XN", dx[5]: "BN",
            dc[1]: "AN", dc[2]: "CON", dc[3]: "CN", dc[5]: "SUM",
            ds[0]: "X", ds[1]: "SN", ds[2]: "XN", do[1]: "COUT"}
    joins = {x: join(cell, x, net) for x, net in nets.items()}

    # CIN comes in on line 3, steps to line 2 in the first rail column and to
    # line 1 in the rail column between the CIN and SUM inverters
    _hop(cell, dx[0], 2, 3, "CIN")
    _hop(cell, dc[4], 1, 2, "CIN")
    # CON steps from line 0 to line 2 in a free li column before the COUT inverter
    via_x = ds[2] + (do[0] - ds[2]) // 2
    via_x -= via_x % 5
    _hop(cell, via_x, 0, 2, "CON")

    # met1
    cin_edge = line(cell, 3, 0, dx[0] + 145, "CIN")
    line(cell, 2, dx[0] - 145, dc[4] + 145, "CIN", [gc[3]])
    line(cell, 1, dc[4] - 145, gs[0] + 145, "CIN", [gs[0]])
    b_line = line(cell, 5, gx[0] - 145, dx[3] + 145, "B", [gx[0], dx[3]])
    line(cell, 0, dx[1] - 145, dx[5] + 145, "BN", [dx[1], dx[5]])
    a_line = line(cell, 1, gx[1] - 145, gc[0] + 145, "A", [gx[1], gx[3], gc[0]])
    line(cell, 3, gx[1] - 145, dc[1] + 145, "AN", [gx[1], gx[3], gx[4], dc[1]])
    line(cell, 4, dx[2] - 145, ds[0] + 145, "X", [dx[2], gc[1], ds[0]])
    line(cell, 1, gc[1] - 145, gc[2] + 145, "X", [gc[1], gc[2]])
    line(cell, 5, dx[4] - 145, ds[2] + 145, "XN", [dx[4], gc[2], ds[2]])
    line(cell, 0, dc[2] - 145, via_x + 145, "CON", [dc[2]])
    line(cell, 2, via_x - 145, go[0] + 145, "CON", [go[0]])
    line(cell, 3, dc[3] - 145, gs[1] + 145, "CN", [dc[3], gs[0], gs[1]])
    line(cell, 2, gc[4] - 145, ds[1] + 145, "SN", [gc[4], ds[1]])
    cout_edge = line(cell, 3, do[1] - 145, width, "COUT", [do[1]])

    # pins
    for shape in cin_edge:
        cell.pin("CIN", shape)
    for shape in a_line:
        cell.pin("A", shape)
    for shape in b_line:
        cell.pin("B", shape)
    for shape in cout_edge:
        cell.pin("COUT", shape, "OUTPUT")
    cell.pin("SUM", joins[dc[5]], "OUTPUT")
    cell.label("met1_label", "CIN", 70, tp.LINE[3])
    cell.label("met1_label", "A", gx[1], tp.LINE[1])
    cell.label("met1_label", "B", dx[3], tp.LINE[5])
    cell.label("met1_label", "COUT", width - 70, tp.LINE[3])
    cell.label("li1_label", "SUM", dc[5], tp.LINE[2])
    return cell
