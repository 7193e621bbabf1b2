"""Transistor strips, contacts and taps drawn from the rule table only."""

from dataclasses import dataclass

from .rules import RuleError


@dataclass
class Node:
    """A diffusion node: its width in x, whether it is contacted, and where.

    at is the contact centre from the node's left edge; by default an end
    contact sits licon.5c inside the strip's end and a middle one is centred.
    """
    width: int
    contact: bool = True
    at: int | None = None


@dataclass
class Gate:
    net: str


class Strip:
    """One diffusion strip of series and parallel devices sharing source and drain.

    Items alternate node, gate, node, ... and start and end with a node.  The
    strip's devices are `kind` ("n" or "p") with width `w` and the kit's least
    length.  Gate and node centres are kept so the cell can route to them.
    """

    def __init__(self, cell, kind, x0, y0, w, items, contact_at=None):
        if kind not in ("n", "p"):
            raise ValueError(f"strip kind {kind!r} is neither n nor p")
        rules = cell.rules
        rules.on_grid(x0, y0, w)
        rules.at_least("difftap.2", w, f"{kind}fet width")
        if not items or len(items) % 2 == 0 or not isinstance(items[0], Node) or not isinstance(items[-1], Node):
            raise ValueError("a strip runs node, gate, node ... node")

        length = rules["poly.1a"]
        size = rules["licon.1"]
        self.kind = kind
        self.y0, self.y1 = y0, y0 + w
        self.gates = []
        self.nodes = []
        x = x0
        last = len(items) - 1
        for index, item in enumerate(items):
            if isinstance(item, Node):
                rules.on_grid(item.width)
                if index in (0, last):
                    rules.at_least("poly.7", item.width, "diffusion past the end gate")
                    if item.contact:
                        rules.at_least("licon.11", item.width - size - rules["licon.5c"], "end contact to gate")
                    # end contacts sit at the strip's end, licon.5c inside it
                    offset = rules["licon.5c"] + size // 2
                    centre = x + offset if index == 0 else x + item.width - offset
                else:
                    rules.at_least("poly.2", item.width, "gate to gate")
                    if item.contact:
                        rules.at_least("licon.11", (item.width - size) // 2, "contact to gate")
                    centre = x + item.width // 2
                if item.at is not None:
                    centre = x + item.at
                    left = item.at - size // 2
                    right = item.width - item.at - size // 2
                    if index != 0:
                        rules.at_least("licon.11", left, "contact to gate")
                    if index != last:
                        rules.at_least("licon.11", right, "contact to gate")
                self.nodes.append((centre, item))
                x += item.width
            elif isinstance(item, Gate):
                self.gates.append((x + length // 2, item))
                x += length
            else:
                raise ValueError(f"strip item {item!r} is neither a node nor a gate")
        self.x0, self.x1 = x0, x
        cell.rect("diff", x0, y0, x, y0 + w)
        for centre, node in self.nodes:
            if node.contact:
                diff_contact(cell, centre, y0, w, contact_at)

    def gate_x(self, index):
        return self.gates[index][0]

    def node_x(self, index):
        return self.nodes[index][0]


def diff_contact(cell, x, y0, w, at=None):
    """One licon on a node centred at x; at gives the contact's lower edge."""
    rules = cell.rules
    size = rules["licon.1"]
    if at is None:
        at = y0 + (w - size) // 2
    if at - y0 < rules["licon.5a"] or y0 + w - (at + size) < rules["licon.5a"]:
        raise RuleError("licon.5a", f"contact at y {at} is not enclosed by the diffusion {y0}..{y0 + w}")
    return cell.rect("licon", x - size // 2, at, x + size // 2, at + size)


def poly_contact(cell, x, y):
    """Licon centred at (x, y) on a poly pad: licon.8 across, licon.8a along the gate."""
    rules = cell.rules
    half = rules["licon.1"] // 2
    across = half + rules["licon.8"]
    along = half + rules["licon.8a"]
    cell.rect("poly", x - across, y - along, x + across, y + along)
    return cell.rect("licon", x - half, y - half, x + half, y + half)


def mcon(cell, x, y, net=""):
    rules = cell.rules
    half = rules["ct.1"] // 2
    return cell.rect("mcon", x - half, y - half, x + half, y + half, net)


def met1_landing(cell, x, y, net=""):
    """Mcon with its met1: m1.5 along x, m1.4 across."""
    rules = cell.rules
    half = rules["ct.1"] // 2
    mcon(cell, x, y, net)
    return cell.rect("met1", x - half - rules["m1.5"], y - half - rules["m1.4"],
                     x + half + rules["m1.5"], y + half + rules["m1.4"], net)


def tap(cell, kind, x0, y0, x1, y1):
    """A p-tap (kind "p", to VGND) or n-tap (kind "n", to VPWR) with one contact."""
    rules = cell.rules
    rules.at_least("difftap.1", x1 - x0, "tap width")
    rules.at_least("difftap.1", y1 - y0, "tap height")
    size = rules["licon.1"]
    rules.at_least("licon.7", (y1 - y0 - size) // 2, "tap enclosure of contact")
    if (x1 - x0) * (y1 - y0) < rules["tap.area"]:
        raise RuleError("nsd.10b" if kind == "n" else "psd.10b",
                        f"tap area {(x1 - x0) * (y1 - y0)} nm2 under {rules['tap.area']} nm2")
    if x1 - x0 < size:
        raise RuleError("licon.1", "tap narrower than its contact")
    cell.rect("tap", x0, y0, x1, y1)
    cx = (x0 + x1) // 2
    cy = (y0 + y1) // 2 - ((y0 + y1) // 2) % cell.rules.grid
    return cell.rect("licon", cx - size // 2, cy - size // 2, cx + size // 2, cy + size // 2)


def via1(cell, x, y, net=""):
    half = cell.rules["via.1a"] // 2
    return cell.rect("via1", x - half, y - half, x + half, y + half, net)


def via1_pad(cell, x, y, width, height, net=""):
    """Via1 centred on a met1 pad: via.5a on the pad's long axis, via.4a across."""
    rules = cell.rules
    size = rules["via.1a"]
    short, long = sorted((width, height))
    rules.at_least("via.4a", (short - size) // 2, "met1 enclosure of via1")
    rules.at_least("via.5a", (long - size) // 2, "met1 enclosure of via1 along the pad")
    via1(cell, x, y, net)
    return cell.box("met1", x, y, width, height, net)


def met2_strap(cell, x, y0, y1, net="", width=None):
    """Upright met2 over via1s at (x, y0) and (x, y1), which the caller draws.

    The strap covers each via by m2.4 across and m2.5 past its end.
    """
    rules = cell.rules
    size = rules["via.1a"]
    width = width or size + 2 * rules["m2.4"]
    rules.at_least("m2.1", width, "met2 strap width")
    rules.at_least("m2.4", (width - size) // 2, "met2 enclosure of via1")
    low, high = sorted((y0, y1))
    rules.at_least("via.2", high - low - size, "via1 spacing along the strap")
    reach = size // 2 + rules["m2.5"]
    if width * (high - low + 2 * reach) < rules["m2.6"]:
        raise RuleError("m2.6", f"met2 strap of {width} x {high - low + 2 * reach} nm is under its area")
    return cell.rect("met2", x - width // 2, low - reach, x + width // 2, high + reach, net)
