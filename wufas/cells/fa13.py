"""wufas__fa13_1: capacitive-majority adder, 13 devices and three leaves, double height."""

from .. import devices, template as tp
from ..devices import Gate, Node, Strip
from ..geometry import Cell, Flipped
from . import mcap
from .common import line, pad, stub

NAME = "wufas__fa13_1"

WIDTH = tp.DOUBLE_SITES * tp.SITE
LENGTH = 150

# leaf columns: A under B (mirrored) in the first, CIN alone in the second
LEAF = mcap.build()
LEAF_WELL = (0, 2420)        # leaf well in the leaf's own coordinates
LEAF_WELL_Y = (250, 1610)
LEAF_X = 990                 # gate contact (X) and its height in the leaf
LEAF_X_Y = 1750
LEAF_IN_X = 325              # left source li of the leaf (IN)
LEAF_BAR_Y = (180, 350)      # the leaf's IN bar
COLUMNS = (1460, 5150)
LOWER_Y = tp.LEAF_WELL_Y[0] - LEAF_WELL_Y[0]
# the upper leaf is mirrored, its well nwell.2a above the lower one's
UPPER_Y = LOWER_Y + LEAF_WELL_Y[1] + LEAF.rules["nwell.2a"] + LEAF_WELL_Y[1]

LOGIC_WELL_X = COLUMNS[1] + LEAF_WELL[1] + LEAF.rules["nwell.2a"]
LOGIC_X = 9710               # strips in both rows start here
CHAIN_X = 9020               # the majority pull-up, drawn across the rows
CHAIN_Y = 2155
UPPER_TAP = 11515
RAIL_CUT = (9600, 10565)     # SUMN and COUT cross between the rows here
P_TAP = (8000, 315)          # lower p-tap, between the second leaf column and the logic well

# strip node widths
END = 285
JOIN = 410                   # end node whose li runs from n to p beside a gate pad
INNER = 330
CHAIN = 210                  # uncontacted node between two X gates
WN_CHAIN = 630               # the 111 pull-down
WP_SUM = 840                 # SUM pull-up and each finger of the COUT pull-up
WN_MAJORITY = 1000           # each of the two fingers of the majority pull-down

# X: poly bar between the pull-down's gates and the pull-up's, and its contact
X_BAR = (8600, 8750)
X_CONTACT = (8675, 2065)
X_LI_Y = (2005, 2220)       # li.3 above the leaves' source li
SUMN_LINE = 1900             # 45 nm over line 4, to clear CIN's landing


def frame(cell):
    """Frame, taps and the three leaves (A, B, CIN)."""
    columns = [(x + LEAF_WELL[0], x + LEAF_WELL[1]) for x in COLUMNS]
    tp.draw_double(cell, WIDTH, columns, (), (UPPER_TAP,), (RAIL_CUT,))
    # nsdm runs the full width along both VGND edges, as on the kit's cells,
    # because a copy stacked above at another offset otherwise leaves nsdm
    # steps under nsdm.1 where the bands stop at the leaf zones
    edge = -tp.NSDM_Y[0]
    cell.rect("nsdm", 0, -edge, WIDTH, edge)
    cell.rect("nsdm", 0, tp.DOUBLE_HEIGHT - edge, WIDTH, tp.DOUBLE_HEIGHT + edge)
    cell.place(LEAF, COLUMNS[0], LOWER_Y)
    cell.place(LEAF, COLUMNS[0], UPPER_Y, mirror=True)
    cell.place(LEAF, COLUMNS[1], LOWER_Y)


def build():
    cell = Cell(NAME)
    frame(cell)
    rules = cell.rules
    half = rules["licon.1"] // 2
    upper = Flipped(cell, tp.DOUBLE_HEIGHT)

    # lower row: 000 pull-up and 111 pull-down, then the SUM inverter
    chain_p = [Node(JOIN), Gate("CIN"), Node(INNER, contact=False), Gate("B"),
               Node(INNER, contact=False), Gate("A"), Node(INNER, at=INNER // 2)]
    # the wider strip of each pair ends poly.4 short of the other's gate
    chain_n = [Node(JOIN), Gate("CIN"), Node(INNER, contact=False), Gate("B"),
               Node(INNER, contact=False), Gate("A"), Node(INNER - 75, contact=False)]
    p6 = Strip(cell, "p", LOGIC_X, tp.DOUBLE_PDIFF_TOP - tp.WN, tp.WN, chain_p, contact_at=tp.DOUBLE_P_CONTACT)
    n9 = Strip(cell, "n", LOGIC_X, tp.NDIFF_Y, WN_CHAIN, chain_n, contact_at=tp.N_CONTACT)
    rail_x0 = p6.x1 - INNER
    p13 = Strip(cell, "p", rail_x0 + 75, tp.DOUBLE_PDIFF_TOP - WP_SUM, WP_SUM,
                [Node(INNER - 75, contact=False), Gate("SUMN"), Node(JOIN)], contact_at=tp.DOUBLE_P_CONTACT)
    n12 = Strip(cell, "n", rail_x0, tp.NDIFF_Y, tp.WN,
                [Node(INNER, at=INNER // 2), Gate("SUMN"), Node(JOIN)], contact_at=tp.N_CONTACT)
    g = [x for x, _ in p6.gates] + [p13.gate_x(0)]
    for x in g:
        cell.rect("poly", x - LENGTH // 2, 105, x + LENGTH // 2, 2615)
    sumn_x = p6.node_x(0)
    rail_x = p6.node_x(3)
    sum_x = p13.node_x(1)

    stub(cell, rail_x, "n", "VGND", rail=True)
    stub(cell, rail_x, "p", "VPWR", rail=True, p_contact=tp.DOUBLE_P_CONTACT)
    sum_li = cell.rect("li1", sum_x - half, 255, sum_x + half, 2455, "SUM")
    # SUMN runs from both chains up to the pass device in the upper row
    cell.rect("li1", sumn_x - half, 255, sumn_x + half, 3315, "SUMN")

    pad(cell, g[0], 2, "CIN", upright=True, riser=3)
    pad(cell, g[1], 3, "B", upright=True)
    a_pad = pad(cell, g[2], 2, "A", upright=True)
    # B lands on line 1, below the lines of the other inputs
    b_pad = cell.rect("li1", g[1] - half, tp.LINE[1] - half, g[1] + half, tp.ROW_CONTACT[3] + half + 80, "B")
    pad(cell, g[3], 2, "SUMN", upright=True)
    cell.rect("li1", g[3] - half, tp.ROW_CONTACT[2], g[3] + half, SUMN_LINE - 30 + half, "SUMN")
    # npc stays npc.5 clear of the 111 pull-down and of the SUM pull-up
    low = tp.NDIFF_Y + WN_CHAIN + rules["npc.5"]
    cell.rect("npc", g[0] - 235, low, g[2] + 235, tp.ROW_CONTACT[3] + half + rules["npc.3"])
    cell.rect("npc", g[2] + 235, low, g[3] + 235, tp.DOUBLE_PDIFF_TOP - WP_SUM - rules["npc.5"])

    # upper row: pass device and COUT pull-up, COUT pull-down, in row coordinates
    pass_items = [Node(END), Gate("VGND"), Node(INNER, at=INNER // 2)]
    cout_items = [Node(INNER - 75, contact=False), Gate("COUTN"), Node(INNER), Gate("COUTN"), Node(JOIN)]
    p5 = Strip(upper, "p", LOGIC_X, tp.DOUBLE_PDIFF_TOP - tp.WN, tp.WN, pass_items, contact_at=tp.DOUBLE_P_CONTACT)
    p4 = Strip(upper, "p", p5.x1 - INNER + 75, tp.DOUBLE_PDIFF_TOP - WP_SUM, WP_SUM, cout_items, contact_at=tp.DOUBLE_P_CONTACT)
    n3_x0 = p4.gate_x(1) - LENGTH // 2 - END
    n3 = Strip(upper, "n", n3_x0, tp.NDIFF_Y, tp.WN, [Node(END), Gate("COUTN"), Node(JOIN)], contact_at=tp.N_CONTACT)
    gu = [p5.gate_x(0), p4.gate_x(0), p4.gate_x(1)]
    pad_low = tp.ROW_CONTACT[1] - half - rules["licon.8a"]
    upper.rect("poly", gu[0] - LENGTH // 2, pad_low, gu[0] + LENGTH // 2, 2615)
    upper.rect("poly", gu[1] - LENGTH // 2, tp.ROW_CONTACT[2] - 165, gu[1] + LENGTH // 2, 2615)
    upper.rect("poly", gu[2] - LENGTH // 2, 105, gu[2] + LENGTH // 2, 2615)
    cout_mid = p5.node_x(1)  # shared with the COUT pull-up's first node
    rail_up = p4.node_x(1)
    cout_end = p4.node_x(2)

    # pass device gate to VGND
    pad(upper, gu[0], 1, "VGND", upright=True)
    upper.rect("li1", gu[0] - half, -tp.RAIL_LI, gu[0] + half, tp.ROW_CONTACT[1] + half + 80, "VGND")
    # COUTN pads share one li bar
    pad(upper, gu[1], 2, "COUTN", upright=True)
    pad(upper, gu[2], 2, "COUTN", upright=True)
    upper.rect("li1", gu[1], tp.ROW_CONTACT[2] - half, gu[2], tp.ROW_CONTACT[2] + half, "COUTN")
    stub(upper, rail_up, "p", "VPWR", rail=True, p_contact=tp.DOUBLE_P_CONTACT)
    stub(upper, n3.node_x(0), "n", "VGND", rail=True)
    upper.rect("li1", cout_end - half, 255, cout_end + half, 2455, "COUT")
    upper.rect("npc", gu[0] - 235, tp.NDIFF_Y + tp.WN + rules["npc.5"], gu[2] + 235,
               tp.ROW_CONTACT[2] + half + rules["npc.3"])

    # COUT crosses down from the pass device's drain to line 5 of the lower row
    cell.rect("li1", cout_mid - half, tp.LINE[5] - half, cout_mid + half, 3315, "COUT")
    upper_line5 = tp.DOUBLE_HEIGHT - tp.LINE[5]
    devices.met1_landing(cell, cout_mid, upper_line5, "COUT")
    devices.met1_landing(cell, cout_end, upper_line5, "COUT")
    cell.rect("met1", cout_mid, upper_line5 - 70, cout_end, upper_line5 + 70, "COUT")
    devices.met1_landing(cell, cout_mid, tp.LINE[5], "COUT")
    # down to the pin on the CIN and COUT height; the leg stands 0.09 um inside
    # the edge, so the pin keeps the template's 0.23 um of met1 along it
    edge_x = WIDTH - 230
    cell.rect("met1", cout_mid, tp.LINE[5] - 70, edge_x + 140, tp.LINE[5] + 70, "COUT")
    cell.rect("met1", edge_x, tp.LINE[3] - 70, edge_x + 140, tp.LINE[5] + 70, "COUT")
    cout_pin = cell.rect("met1", edge_x, tp.LINE[3] - 70, WIDTH, tp.LINE[3] + 70, "COUT")

    # majority pull-up: four pfets in series, drawn across the rows with gates along x
    chain = [Node(END), Gate("X"), Node(CHAIN, contact=False), Gate("X"), Node(CHAIN, contact=False),
             Gate("X"), Node(CHAIN, contact=False), Gate("X"), Node(END)]
    y = CHAIN_Y
    for item in chain:
        if isinstance(item, Gate):
            cell.rect("poly", X_BAR[0], y, CHAIN_X + 420 + rules["poly.8"], y + LENGTH, "X")
            y += LENGTH
        else:
            y += item.width
    chain_top = y
    cell.rect("diff", CHAIN_X, CHAIN_Y, CHAIN_X + 420, chain_top)
    chain_cx = CHAIN_X + 210
    for y0 in (CHAIN_Y + rules["licon.5c"], chain_top - rules["licon.5c"] - 2 * half):
        cell.rect("licon", chain_cx - half, y0, chain_cx + half, y0 + 2 * half)
    cell.rect("li1", chain_cx - half, CHAIN_Y + rules["licon.5c"] - 80, chain_cx + half, tp.HEIGHT + tp.RAIL_LI, "VPWR")
    coutn_line = tp.DOUBLE_HEIGHT - tp.LINE[2]
    cell.rect("li1", chain_cx - half, chain_top - rules["licon.5c"] - 2 * half - 80, chain_cx + half,
              coutn_line + half, "COUTN")

    # majority pull-down: two fingers of 1.0 um in the upper row, beside the logic well
    n1_items = [Node(END), Gate("X"), Node(INNER), Gate("X"), Node(END)]
    n1_x0 = X_BAR[0] - 150 - sum(item.width if isinstance(item, Node) else LENGTH for item in n1_items)
    n1 = Strip(upper, "n", n1_x0, tp.NDIFF_Y, WN_MAJORITY, n1_items, contact_at=tp.N_CONTACT)
    bar_y = tp.NDIFF_Y + WN_MAJORITY + rules["poly.8"]
    for x in (n1.gate_x(0), n1.gate_x(1)):
        upper.rect("poly", x - LENGTH // 2, 105, x + LENGTH // 2, bar_y + LENGTH)
    upper.rect("poly", n1.gate_x(0) - LENGTH // 2, bar_y, X_BAR[1], bar_y + LENGTH)
    cell.rect("poly", X_BAR[0], X_CONTACT[1] - 165, X_BAR[1], tp.DOUBLE_HEIGHT - bar_y, "X")
    for x in (n1.node_x(0), n1.node_x(2)):
        stub(upper, x, "n", "VGND", rail=True)
    upper.rect("li1", n1.node_x(1) - half, 255, n1.node_x(1) + half, tp.LINE[2] + half, "COUTN")
    enclose = rules["nsd.5a"]
    upper.rect("nsdm", n1.x0 - enclose, tp.NSDM_Y[0], LOGIC_WELL_X, tp.NDIFF_Y + WN_MAJORITY + enclose)

    # X: the leaves' gates, the bar and its contact
    devices.poly_contact(cell, *X_CONTACT)
    npc = half + rules["npc.3"]
    cell.rect("npc", X_CONTACT[0] - npc, X_CONTACT[1] - npc, X_CONTACT[0] + npc, X_CONTACT[1] + npc)
    leaf_x = COLUMNS[0] + LEAF_X
    cell.rect("li1", leaf_x - half, X_LI_Y[0], leaf_x + half, UPPER_Y - LEAF_X_Y + half, "X")
    cell.rect("li1", leaf_x - half, X_LI_Y[0], X_CONTACT[0] + half + rules["li.5"], X_LI_Y[1], "X")
    # down over the contact, clear of the leaves
    cell.rect("li1", X_CONTACT[0] - 400, X_CONTACT[1] - half, X_CONTACT[0] + half + rules["li.5"], X_LI_Y[1], "X")

    # COUTN line in the upper row: pull-down, pull-up chain, COUT inverter
    coutn = [n1.node_x(1), chain_cx, (gu[1] + gu[2]) // 2]
    line(upper, 2, coutn[0] - 145, coutn[-1] + 145, "COUTN", coutn)

    # lower p-tap
    px, py = P_TAP
    devices.tap(cell, "p", px, py, px + tp.TAP_WIDTH, py + 415)
    cell.rect("li1", px, -tp.RAIL_LI, px + tp.TAP_WIDTH, py + 415 - 45, "VGND")
    cell.rect("psdm", px - enclose, py - enclose, px + tp.TAP_WIDTH + enclose, py + 415 + enclose)

    # inputs: leaf IN to met1 lines 1 (B), 2 (A) and 3 (CIN)
    a_leaf = COLUMNS[0] + LEAF_IN_X
    cin_leaf = COLUMNS[1] + LEAF_IN_X
    b_x = 685
    bar = (UPPER_Y - LEAF_BAR_Y[1], UPPER_Y - LEAF_BAR_Y[0])
    b_li = [cell.rect("li1", b_x - half, tp.LINE[1] - half - 80, b_x + half, bar[1], "B"),
            cell.rect("li1", b_x - half, bar[0], a_leaf, bar[1], "B")]
    a_line = line(cell, 2, a_leaf - 145, g[2] + 145, "A", [a_leaf, g[2]])
    b_line = line(cell, 1, b_x - 145, g[1] + 145, "B", [b_x, g[1]])
    cin_line = line(cell, 3, 0, g[0] + 145, "CIN", [cin_leaf, g[0]])
    cell.rect("met1", sumn_x - 145, SUMN_LINE - 70, g[3] + 145, SUMN_LINE + 70, "SUMN")
    # the gate's landing sits 30 nm lower, so its li keeps li.3 from the VPWR stub
    devices.met1_landing(cell, sumn_x, SUMN_LINE, "SUMN")
    devices.met1_landing(cell, g[3], SUMN_LINE - 30, "SUMN")

    # pins
    for shape in a_line + [a_pad]:
        cell.pin("A", shape)
    for shape in b_line + [b_pad] + b_li:
        cell.pin("B", shape)
    for shape in cin_line:
        cell.pin("CIN", shape)
    cell.pin("COUT", cout_pin, "OUTPUT")
    cell.pin("SUM", sum_li, "OUTPUT")
    cell.label("met1_label", "A", (a_leaf + g[2]) // 2, tp.LINE[2])
    cell.label("met1_label", "B", (b_x + g[1]) // 2, tp.LINE[1])
    cell.label("met1_label", "CIN", 70, tp.LINE[3])
    cell.label("met1_label", "COUT", WIDTH - 70, tp.LINE[3])
    cell.label("li1_label", "SUM", sum_x, tp.LINE[1])
    return cell
