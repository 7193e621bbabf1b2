"""The slice template: rails, wells, implant bands and the tap column."""

from . import devices
from .geometry import Flipped
from .rules import RuleError

SITE = 460
HEIGHT = 2720

# rails
RAIL_MET1 = 240
RAIL_LI = 85
RAIL_CONTACT_X0 = 230

# wells and implants, as the kit's row template
NWELL_Y = (1305, 2910)
NWELL_OVERHANG = 190
NSDM_Y = (-190, 1015)
PSDM_Y = (1355, 2910)
# a flipped neighbour row brings its own implant 190 nm across our edge
HOLE_NSDM_Y = (190, 1015)
HOLE_PSDM_Y = (1355, 2530)
# tap implants keep nsd.1 / psd.1 from the opposite band across the gate rows
PTAP_IMPLANT_Y = (190, 975)
NTAP_IMPLANT_Y = (1395, 2530)

# hvtp along the VPWR edge of every single-height slice. Kit cells draw hvtp
# over their whole p band, and the strip closes the corner two such shapes
# leave where kit cells and ours swap order across a shared VPWR rail.
HVTP_STRIP_Y = (2530, 2910)
# slices with no pfet cover the whole p band, as the kit's fill and tap cells do
HVTP_BAND_Y = (1250, 2910)

# devices; the pfets stop hvtp.4 short of the strip, and the gate rows stay put
NDIFF_Y = 235
PDIFF_Y = 1850
PDIFF_TOP = 2350
WN = 420
WP = PDIFF_TOP - PDIFF_Y
N_CONTACT = 335
P_CONTACT = 2140
# the double-height slice draws no strip at its middle rail, so its pfets keep
# the full band
DOUBLE_PDIFF_TOP = 2480
DOUBLE_P_CONTACT = 2205
ROW_CONTACT = {1: 930, 2: 1190, 3: 1530}

# inner met1 lines; the outer ones sit 15 nm off the router tracks to clear
# the rails and each other where landings meet
LINE = {0: 495, 1: 865, 2: 1190, 3: 1530, 4: 1855, 5: 2225}

# tap column: p-tap and n-tap with their contacts
TAP_WIDTH = 170
PTAP_Y = (315, 730)
NTAP_Y = (1990, 2405)
TAP_COLUMN = 710  # diffusion edge to diffusion edge across the column


def sites(width):
    return -(-width // SITE)


def draw(cell, width, tap_columns=(), pfets=True):
    """Rails, wells, implants and hvtp for a slice `width` nm wide.

    Each entry of tap_columns is the x of a tap column's left diffusion
    neighbour edge; the column's taps and implant holes are drawn here.  A
    slice with no pfet (pfets=False) gets hvtp over its whole p band.
    """
    _check_width(cell, width)
    cell.width, cell.height = width, HEIGHT
    cell.rect("boundary", 0, 0, width, HEIGHT)
    everywhere = [(0, width)]
    _rail(cell, "VGND", 0, width, everywhere)
    _rail(cell, "VPWR", HEIGHT, width, everywhere)
    cell.rect("nwell", -NWELL_OVERHANG, NWELL_Y[0], width + NWELL_OVERHANG, NWELL_Y[1])
    _row(cell, everywhere, tap_columns)
    y0, y1 = HVTP_STRIP_Y if pfets else HVTP_BAND_Y
    cell.rules.at_least("hvtp.1", y1 - y0, "hvtp strip height")
    cell.rect("hvtp", 0, y0, width, y1)


def check_hvtp(cell):
    """Refuse diffusion under or within hvtp.4 of hvtp, so every pfet stays pfet_01v8."""
    rules = cell.rules
    shapes = cell.flat_rects()
    clearance = rules["hvtp.4"]
    for strip in [shape for shape in shapes if shape.layer == "hvtp"]:
        for diff in [shape for shape in shapes if shape.layer == "diff"]:
            dx = max(strip.x0 - diff.x1, diff.x0 - strip.x1, 0)
            dy = max(strip.y0 - diff.y1, diff.y0 - strip.y1, 0)
            if dx < clearance and dy < clearance:
                raise RuleError("hvtp.4", f"{cell.name}: diffusion ({diff.x0}, {diff.y0}, {diff.x1}, {diff.y1}) "
                                f"is under {clearance} nm from hvtp ({strip.x0}, {strip.y0}, {strip.x1}, {strip.y1})")


# double-height slice: two rows, the upper one flipped, VGND on both edges
DOUBLE_HEIGHT = 2 * HEIGHT
DOUBLE_SITES = 27
LOGIC_WELL_Y = (NWELL_Y[0], DOUBLE_HEIGHT - NWELL_Y[0])
LEAF_WELL_Y = (635, DOUBLE_HEIGHT - 635)   # half of nwell.2a from both VGND edges
# a neighbour's well band reaches 190 nm across the side edge, so a leaf well
# beside it keeps nwell.2a plus that overhang
LEAF_SIDE = 1460
# li1 joining the two VGND rails, centred this far into a well-free zone; a
# kit neighbour's VPWR li1 rail runs to the shared edge
VGND_STRAP = 300


def draw_double(cell, width, leaf_columns, lower_taps=(), upper_taps=(), rail_cuts=()):
    """Frame of a double-height slice with leaf columns cut out of the logic well.

    leaf_columns are the x spans of the leaf wells; the logic well, the
    implant bands and the VPWR li1 rail stop nwell.2a short of them.  Tap
    columns are given per row, in the row's own coordinates.  rail_cuts are
    x spans where li1 crosses between the rows under the VPWR met1 rail.
    """
    rules = cell.rules
    _check_width(cell, width)
    if width > DOUBLE_SITES * SITE:
        raise ValueError(f"{cell.name}: {width} nm is over {DOUBLE_SITES} sites")
    spacing = rules["nwell.2a"]
    columns = sorted(leaf_columns)
    if not columns:
        raise ValueError(f"{cell.name}: a double-height slice needs a leaf column")
    for x0, x1 in columns:
        if x0 < LEAF_SIDE or width - x1 < LEAF_SIDE:
            raise ValueError(f"{cell.name}: leaf column {x0}..{x1} is under {LEAF_SIDE} nm from a side edge")
    for (_, left), (right, _) in zip(columns, columns[1:]):
        if right - left < spacing:
            raise RuleError("nwell.2a", f"leaf columns {right - left} nm apart")

    # well-free zones around the leaf columns, and the logic spans between them
    # a logic well too narrow for nwell.1 beside an edge is left out
    least = rules["nwell.1"] - NWELL_OVERHANG
    zones = []
    for x0, x1 in columns:
        x0, x1 = x0 - spacing, x1 + spacing
        zones.append((0 if x0 < least else x0, width if width - x1 < least else x1))
    merged = []
    for x0, x1 in zones:
        if merged and x0 <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(x1, merged[-1][1]))
        else:
            merged.append((x0, x1))
    logic = []
    x = 0
    for x0, x1 in merged:
        if x0 > x:
            logic.append((x, x0))
        x = x1
    if x < width:
        logic.append((x, width))
    if not logic:
        raise ValueError(f"{cell.name}: no room for a logic well")

    cell.width, cell.height = width, DOUBLE_HEIGHT
    cell.rect("boundary", 0, 0, width, DOUBLE_HEIGHT)

    # rails: both VGND rails and the middle VPWR rail; VPWR's li1 only over logic
    _rail(cell, "VGND", 0, width, [(0, width)])
    _rail(cell, "VGND", DOUBLE_HEIGHT, width, [(0, width)])
    rail_li = logic
    for cut_x0, cut_x1 in sorted(rail_cuts):
        pieces = []
        for x0, x1 in rail_li:
            if cut_x1 <= x0 or cut_x0 >= x1:
                pieces.append((x0, x1))
                continue
            if cut_x0 > x0:
                pieces.append((x0, cut_x0))
            if cut_x1 < x1:
                pieces.append((cut_x1, x1))
        rail_li = pieces
    _rail(cell, "VPWR", HEIGHT, width, rail_li)
    # nsdm along both VGND edges over the whole width. Without it the bands
    # stop short of the leaf columns, and a slice stacked on another at some
    # site offset leaves two band ends under nsd.1 apart across the edge.
    edge_nsdm = -NSDM_Y[0]
    cell.rect("nsdm", 0, -edge_nsdm, width, edge_nsdm)
    cell.rect("nsdm", 0, DOUBLE_HEIGHT - edge_nsdm, width, DOUBLE_HEIGHT + edge_nsdm)

    strap_x = merged[0][0] + VGND_STRAP
    half = rules["li.1"] // 2
    cell.rect("li1", strap_x - half, -RAIL_LI, strap_x + half, DOUBLE_HEIGHT + RAIL_LI, "VGND")

    # logic wells, one piece for each logic span
    for x0, x1 in logic:
        well_x0 = -NWELL_OVERHANG if x0 == 0 else x0
        well_x1 = width + NWELL_OVERHANG if x1 == width else x1
        rules.at_least("nwell.1", well_x1 - well_x0, "logic well")
        cell.rect("nwell", well_x0, LOGIC_WELL_Y[0], well_x1, LOGIC_WELL_Y[1])

    _row(cell, logic, lower_taps)
    _row(Flipped(cell, DOUBLE_HEIGHT), logic, upper_taps)
    return logic


def _check_width(cell, width):
    if width % SITE:
        raise ValueError(f"{cell.name}: width {width} nm is not a whole number of {SITE} nm sites")


def _rail(cell, net, y, width, spans):
    """Full-width met1 rail with li1 and mcons over the given spans."""
    rules = cell.rules
    rail = cell.rect("met1", 0, y - RAIL_MET1, width, y + RAIL_MET1, net)
    for x0, x1 in spans:
        cell.rect("li1", x0, y - RAIL_LI, x1, y + RAIL_LI, net)
        x = RAIL_CONTACT_X0
        while x + rules["ct.1"] // 2 <= width:
            if x0 + rules["ct.1"] // 2 <= x and x + rules["ct.1"] // 2 <= x1:
                devices.mcon(cell, x, y, net)
            x += SITE
    cell.pin(net, rail, "INOUT", "GROUND" if net == "VGND" else "POWER")
    if net not in [label.text for label in cell.labels]:
        cell.label("met1_label", net, RAIL_CONTACT_X0, y)


def _row(cell, spans, tap_columns):
    """Tap columns and implant bands of one row over the given x spans."""
    rules = cell.rules
    holes = []
    for edge in tap_columns:
        hole_x0 = edge + rules["nsd.5a"]
        hole_x1 = edge + rules["difftap.3"] + TAP_WIDTH + rules["difftap.3"] - rules["nsd.5a"]
        # no implant sliver under nsd.2 between a hole and the end of its span
        for x0, x1 in spans:
            if x0 <= hole_x0 < x1 and hole_x0 - x0 < rules["nsd.2"]:
                hole_x0 = x0
            if x0 < hole_x1 <= x1 and x1 - hole_x1 < rules["nsd.2"]:
                hole_x1 = x1
        holes.append((hole_x0, hole_x1))
        tap_x0 = edge + rules["difftap.3"]
        devices.tap(cell, "p", tap_x0, PTAP_Y[0], tap_x0 + TAP_WIDTH, PTAP_Y[1])
        devices.tap(cell, "n", tap_x0, NTAP_Y[0], tap_x0 + TAP_WIDTH, NTAP_Y[1])
        cell.rect("li1", tap_x0, -RAIL_LI, tap_x0 + TAP_WIDTH, PTAP_Y[1] - 45, "VGND")
        cell.rect("li1", tap_x0, NTAP_Y[0] + 40, tap_x0 + TAP_WIDTH, HEIGHT + RAIL_LI, "VPWR")
        cell.rect("psdm", hole_x0, PTAP_IMPLANT_Y[0], hole_x1, PTAP_IMPLANT_Y[1])
        cell.rect("nsdm", hole_x0, NTAP_IMPLANT_Y[0], hole_x1, NTAP_IMPLANT_Y[1])
    for x0, x1 in spans:
        inside = [(a, b) for a, b in holes if x0 <= a < x1]
        _band(cell, "nsdm", NSDM_Y, HOLE_NSDM_Y, inside, x0, x1)
        _band(cell, "psdm", PSDM_Y, HOLE_PSDM_Y, inside, x0, x1)


def _band(cell, layer, band, hole_y, holes, start, end):
    x = start
    for hole_x0, hole_x1 in sorted(holes):
        if hole_x0 > x:
            cell.rect(layer, x, band[0], hole_x0, band[1])
        # the rest of the band above or below the hole
        if hole_y[0] > band[0]:
            cell.rect(layer, hole_x0, band[0], hole_x1, hole_y[0])
        if hole_y[1] < band[1]:
            cell.rect(layer, hole_x0, hole_y[1], hole_x1, band[1])
        x = hole_x1
    if end > x:
        cell.rect(layer, x, band[0], end, band[1])
