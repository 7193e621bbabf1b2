"""Test structures: slices abutted in one row, with their inputs tied in met2."""

from . import devices, template as tp
from .cells import end, fa13, fa26, fa28, tap
from .geometry import Cell, Rect


# least length of a carry pin along its edge
CARRY_PIN_LENGTH = 230


class TemplateError(ValueError):
    """A slice that the tiler cannot abut: its carry pins break the slice template."""


# checks on the slices

def _met1_pin(cell, name):
    pin = cell.pins.get(name)
    if not pin:
        raise TemplateError(f"{cell.name} has no {name} pin")
    shapes = [shape for shape in pin["shapes"] if shape.layer == "met1"]
    if not shapes:
        raise TemplateError(f"{cell.name}: {name} has no met1")
    return shapes


def _on_carry_height(cell, shape):
    half = cell.rules["m1.1"] // 2
    return shape.y0 <= tp.LINE[3] - half and shape.y1 >= tp.LINE[3] + half


def _edge_shape(cell, name, side):
    """The met1 of pin `name` that touches the cell's `side` edge on the carry height."""
    least = CARRY_PIN_LENGTH
    for shape in _met1_pin(cell, name):
        touches = shape.x0 == 0 if side == "left" else shape.x1 == cell.width
        if touches and _on_carry_height(cell, shape) and shape.width >= least:
            return shape
    raise TemplateError(f"{cell.name}: {name} does not reach the {side} edge as met1 on y = "
                        f"{tp.LINE[3] / 1000:.2f} um, at least {least / 1000:.2f} um long")


def _frame(cell, heights=(tp.HEIGHT,)):
    if cell.height not in heights:
        allowed = " or ".join(f"{height} nm" for height in heights)
        raise TemplateError(f"{cell.name} is {cell.height} nm tall, not the template's {allowed}")
    if cell.width <= 0 or cell.width % tp.SITE:
        raise TemplateError(f"{cell.name} is {cell.width} nm wide, not a whole number of {tp.SITE} nm sites")
    if cell.on("met2") or cell.on("via1"):
        raise TemplateError(f"{cell.name} draws met2 or via1, which the tiler keeps for its ties")


def _edges_free(cell, allowed):
    """Only the carry pins and the rails may reach a side edge."""
    for shape in cell.on("met1"):
        if shape.x0 > 0 and shape.x1 < cell.width:
            continue
        if any(shape is own for own in allowed):
            continue
        if shape.net in ("VPWR", "VGND") and shape.x0 == 0 and shape.x1 == cell.width:
            continue
        raise TemplateError(f"{cell.name}: met1 of {shape.net or 'no net'} at x {shape.x0} to {shape.x1} "
                            "reaches a side edge")


def check_adder(cell):
    """Refuse an adder whose CIN and COUT do not follow the slice template.

    A slice is one row or the double-height frame, whose carry line lies in
    its lower row, on the one-row slice's height.
    """
    _frame(cell, (tp.HEIGHT, tp.DOUBLE_HEIGHT))
    cin = _edge_shape(cell, "CIN", "left")
    cout = _edge_shape(cell, "COUT", "right")
    _edges_free(cell, cell.pins["CIN"]["shapes"] + cell.pins["COUT"]["shapes"])
    return cin, cout


def check_end(cell):
    _frame(cell)
    left = _edge_shape(cell, "CARRY", "left")
    right = _edge_shape(cell, "CARRY", "right")
    _edges_free(cell, cell.pins["CARRY"]["shapes"])
    return left, right


# tie sites

def _gaps(a, b):
    """Gaps in x and y between two rectangles; negative where they overlap."""
    return max(a.x0, b.x0) - min(a.x1, b.x1), max(a.y0, b.y0) - min(a.y1, b.y1)


def _clear(shape, other, space):
    gap_x, gap_y = _gaps(shape, other)
    return gap_x >= space or gap_y >= space


def _joined(shape, other):
    gap_x, gap_y = _gaps(shape, other)
    return gap_x <= 0 and gap_y <= 0 and (gap_x < 0 or gap_y < 0)


def tie_site(cell, net):
    """Where a via1 pad fits on the met1 line of input `net`.

    Returns (pad, bridge): the met1 pad centred on the via and, where the pad
    cannot sit on the line itself, a piece of met1 that extends the line to
    it (None otherwise). Both keep m1.2 from every other met1 of the slice and
    half of m1.2 from its side edges, so a neighbour's metal is clear too.
    Among the places that fit, the one with the shortest bridge wins, then
    the leftmost.
    """
    rules = cell.rules
    space = rules["m1.2"]
    grid = rules.grid
    size = rules["via.1a"]
    long = size + 2 * rules["via.5a"]
    short = size + 2 * rules["via.4a"]

    own = _met1_pin(cell, net)
    line = max(own, key=lambda shape: shape.width)
    metal = cell.on("met1")
    others = [s for s in metal if s.net != net and not any(s == o for o in own)]
    kin = [s for s in metal if (s.net == net or any(s == o for o in own)) and s != line]

    best = None
    for width, height in ((long, short), (short, long)):
        # the pad covers the line's band, so the two join without a notch
        for y0 in range(line.y1 - height, line.y0 + 1, grid):
            band = (y0 - space, y0 + height + space)
            near = [s for s in others if s.y1 > band[0] and s.y0 < band[1]]
            near_kin = [s for s in kin if s.y1 > band[0] and s.y0 < band[1]]
            for x0 in range(space // 2, cell.width - space // 2 - width + 1, grid):
                pad = Rect("met1", x0, y0, x0 + width, y0 + height, net)
                if x0 > line.x1:
                    bridge = Rect("met1", line.x1, line.y0, x0, line.y1, net)
                elif x0 + width < line.x0:
                    bridge = Rect("met1", x0 + width, line.y0, line.x0, line.y1, net)
                else:
                    bridge = None
                cost = (bridge.width if bridge else 0, x0, abs(2 * y0 + height - line.y0 - line.y1), width)
                if best is not None and cost >= best[0]:
                    continue
                drawn = [pad] + ([bridge] if bridge else [])
                if not all(_clear(s, o, space) for s in drawn for o in near):
                    continue
                if not all(_clear(s, o, space) or _joined(s, o) for s in drawn for o in near_kin):
                    continue
                best = (cost, pad, bridge)
    if best is None:
        raise TemplateError(f"{cell.name}: no place on the {net} met1 for a via1 pad of "
                            f"{long} x {short} nm that keeps m1.2 from the other met1")
    return best[1], best[2]


# the tiler

def tie(cell, site, x, rail):
    """Tie an input to a rail through via1 and met2; site is tie_site's answer for the slice at x."""
    pad, bridge = site
    pad = pad.moved(x, 0)
    centre_x = (pad.x0 + pad.x1) // 2
    centre_y = (pad.y0 + pad.y1) // 2
    devices.via1_pad(cell, centre_x, centre_y, pad.width, pad.height, rail)
    if bridge:
        bridge = bridge.moved(x, 0)
        cell.rect("met1", bridge.x0, bridge.y0, bridge.x1, bridge.y1, rail)
    rail_y = tp.HEIGHT if rail == "VPWR" else 0
    devices.via1(cell, centre_x, rail_y, rail)
    return devices.met2_strap(cell, centre_x, centre_y, rail_y, rail)


def _check_ties(cell):
    """Met2 of different nets keeps m2.2 apart, and vias keep via.2."""
    rules = cell.rules
    straps = [s for s in cell.rects if s.layer == "met2"]
    for index, a in enumerate(straps):
        for b in straps[index + 1:]:
            if a.net != b.net and not _clear(a, b, rules["m2.2"]):
                raise TemplateError(f"{cell.name}: met2 of {a.net} and {b.net} closer than m2.2 at x {a.x0}")
    vias = [s for s in cell.rects if s.layer == "via1"]
    for index, a in enumerate(vias):
        for b in vias[index + 1:]:
            if not _clear(a, b, rules["via.2"]):
                raise TemplateError(f"{cell.name}: via1 closer than via.2 at x {a.x0}")


def chain(adder, bits, name):
    """End slice, `bits` adders with A tied high and B tied low, end slice.

    Beside a double-height adder each end slice gets a tap slice above it,
    mirrored as the frame's upper row is, so the rails and wells run on.
    """
    cap = end.build()
    check_adder(adder)
    check_end(cap)
    double = adder.height == tp.DOUBLE_HEIGHT
    upper = tap.build() if double else None

    high = tie_site(adder, "A")
    low = tie_site(adder, "B")

    cell = Cell(name)
    x = 0
    cell.place(cap, x, 0)
    if upper:
        cell.place(upper, x, tp.DOUBLE_HEIGHT, mirror=True)
    x += cap.width
    for _ in range(bits):
        cell.place(adder, x, 0)
        tie(cell, high, x, "VPWR")
        tie(cell, low, x, "VGND")
        x += adder.width
    cell.place(cap, x, 0)
    if upper:
        cell.place(upper, x, tp.DOUBLE_HEIGHT, mirror=True)
    last = x
    x += cap.width
    cell.width, cell.height = x, adder.height
    cell.rect("boundary", 0, 0, cell.width, cell.height)
    _check_ties(cell)

    # ports: the carry metal of each end slice, and the rails along the row
    label = next(item for item in cap.labels if item.text == "CARRY")
    for port, offset in (("CIN", 0), ("COUT", last)):
        for shape in cap.pins["CARRY"]["shapes"]:
            moved = shape.moved(offset, 0)
            cell.pin(port, Rect(moved.layer, moved.x0, moved.y0, moved.x1, moved.y1, port),
                     "INPUT" if port == "CIN" else "OUTPUT")
        cell.label("met1_label", port, label.x + offset, label.y)
    half = tp.RAIL_MET1
    rails = [("VGND", 0), ("VPWR", tp.HEIGHT)] + ([("VGND", tp.DOUBLE_HEIGHT)] if double else [])
    for net, y in rails:
        cell.pin(net, Rect("met1", 0, y - half, cell.width, y + half, net), "INOUT",
                 "GROUND" if net == "VGND" else "POWER")
        if y < tp.DOUBLE_HEIGHT:
            cell.label("met1_label", net, tp.RAIL_CONTACT_X0, y)
    return cell


class Chain:
    """Generator of one chain macro, as build.py takes it."""

    def __init__(self, adder_module, bits=16):
        self.adder = adder_module
        self.bits = bits
        short = adder_module.NAME.removeprefix("wufas__").rsplit("_", 1)[0]
        self.NAME = f"wufas__chain{bits}_{short}"

    def build(self):
        return chain(self.adder.build(), self.bits, self.NAME)


MACROS = {macro.NAME: macro for macro in (Chain(fa28), Chain(fa13), Chain(fa26))}
