"""Shared drawing steps for complementary slices: gate columns, pads, stubs, lines."""

from .. import devices, template as tp
from ..devices import Gate, Node, Strip

POLY_Y = (105, 2615)  # half of poly.2 inside the row on both edges
STUB_N = (255, 585)   # n-node li, reaching met1 line 0, li.3 clear of the rail
STUB_P = (tp.P_CONTACT - 80, 2455)  # p-node li, li.5 below its contact, reaching met1 line 5


def pair(cell, x0, items_n, items_p=None, n_band=(tp.NDIFF_Y, tp.WN), p_band=(tp.PDIFF_Y, tp.WP)):
    """An n strip and a p strip on the same columns; returns both.

    The bands default to the adders' (gate rows 1 to 3 between the strips).
    """
    items_p = items_p or items_n
    n = Strip(cell, "n", x0, n_band[0], n_band[1], items_n, contact_at=tp.N_CONTACT)
    p = Strip(cell, "p", x0, p_band[0], p_band[1], items_p, contact_at=tp.P_CONTACT)
    for (xn, gn), (xp, gp) in zip(n.gates, p.gates):
        if xn != xp or gn.net != gp.net:
            raise ValueError(f"{cell.name}: n and p gates differ at x {xn}")
        half = cell.rules["poly.1a"] // 2
        cell.rect("poly", xn - half, POLY_Y[0], xn + half, POLY_Y[1], gn.net)
    return n, p


def pad(cell, x, row, net, upright=False, riser=None):
    """Gate contact on row 1, 2 or 3 with its li.

    A flat pad carries li.5 along x; an upright one along y, for gates beside
    a node whose li runs the full height.  riser extends the li up to met1
    line 4 or 5.
    """
    rules = cell.rules
    y = tp.ROW_CONTACT[row]
    devices.poly_contact(cell, x, y)
    half = rules["licon.1"] // 2
    top = y + half + (rules["li.5"] if upright else 0)
    bottom = y - half - (rules["li.5"] if upright else 0)
    # row 1 contacts sit above line 1, so the li reaches down to its landing
    line_y = tp.LINE[row]
    bottom = min(bottom, line_y - half)
    if riser is not None:
        top = max(top, tp.LINE[riser] + half)
    across = half if upright else half + rules["li.5"]
    return cell.rect("li1", x - across, bottom, x + across, top, net)


def stub(cell, x, kind, net, rail=False, p_contact=tp.P_CONTACT, wide=False):
    """Li over an n or p node contact; a rail stub runs to its supply.

    p_contact is the lower edge of the p contact (the double-height rows keep
    their own).  A wide p stub takes li.5 across x and starts at the contact's
    lower edge, which keeps li.3 from a gate pad that rises to line 4 beside it.
    """
    half = cell.rules["licon.1"] // 2
    if kind == "n":
        y0, y1 = (-tp.RAIL_LI, tp.N_CONTACT + 170 + 80) if rail else STUB_N
    else:
        y0, y1 = (p_contact - 80, tp.HEIGHT + tp.RAIL_LI) if rail else STUB_P
    if wide:
        if kind != "p":
            raise ValueError("only p stubs are drawn wide")
        y0 = p_contact
        half += cell.rules["li.5"]
    return cell.rect("li1", x - half, y0, x + half, y1, net)


def join(cell, x, net):
    """Li from the n-node contact to the p-node contact in one column."""
    half = cell.rules["licon.1"] // 2
    return cell.rect("li1", x - half, STUB_N[0], x + half, STUB_P[1], net)


def line(cell, number, x0, x1, net, landings=()):
    """Met1 line from x0 to x1 with an mcon landing at each x in landings."""
    rules = cell.rules
    y = tp.LINE[number]
    half = rules["m1.1"] // 2
    shapes = [cell.rect("met1", x0, y - half, x1, y + half, net)]
    for x in landings:
        shapes.append(devices.met1_landing(cell, x, y, net))
    return shapes


def npc(cell, x0, x1):
    rules = cell.rules
    y0 = tp.ROW_CONTACT[1] - rules["licon.1"] // 2 - rules["npc.3"]
    y1 = tp.ROW_CONTACT[3] + rules["licon.1"] // 2 + rules["npc.3"]
    cell.rect("npc", x0, y0, x1, y1)


__all__ = ["Gate", "Node", "pair", "pad", "stub", "join", "line", "npc"]
