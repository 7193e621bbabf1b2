"""Chain delay against 16 Liberty carry arcs, from a chain bench log."""

import bisect
import os
import sys
from pathlib import Path

from .. import liberty
from ..spice import read_figures

COMMAND = "python3 -m wufas.study.chain"
ADDER = "wufas__fa28_1"   # the adder of the chain, unless --adder names another
BITS = 16
STATE = "A&!B"   # the chain's side state, so COUT follows CIN
EDGES = {"rise": ("cell_rise", "rise_transition", "rise_capacitance"),
         "fall": ("cell_fall", "fall_transition", "fall_capacitance")}

# Extra wiring on a carry net between two bits, in pF: the macro's extracted
# capacitance on an inner carry net less one adder's CIN and COUT nets, which
# the CIN capacitance and the arc already hold. The rest is mostly the A tie's
# met2 crossing the CIN line. fa28: 3.215 fF against 3.100 fF; fa13: 4.501 fF
# against 4.438 fF; fa26: 3.617 fF against 3.522 fF.
WIRING_PF = {"wufas__fa28_1": 0.000115, "wufas__fa13_1": 0.000063, "wufas__fa26_1": 0.000095}

FIXED_POINT_STEPS = 50
FIXED_POINT_TOLERANCE = 1e-6   # ns



class LogError(Exception):
    """The bench log lacks a delay, or holds one that is not a single positive number."""


class GridError(ValueError):
    """A point outside a table's index range, or a fixed point that was not reached."""


def interpolate(slews, loads, rows, slew, load):
    """Bilinear interpolation of a Liberty table; points past an index end are refused."""
    for name, value, axis in (("slew", slew, slews), ("load", load, loads)):
        if not axis[0] <= value <= axis[-1]:
            raise GridError(f"{name} {value:.6g} is outside the table's index {axis[0]:.6g} to {axis[-1]:.6g}")

    def bracket(axis, value):
        upper = min(max(bisect.bisect_right(axis, value), 1), len(axis) - 1)
        return upper - 1, upper

    i0, i1 = bracket(slews, slew)
    j0, j1 = bracket(loads, load)
    u = (slew - slews[i0]) / (slews[i1] - slews[i0])
    v = (load - loads[j0]) / (loads[j1] - loads[j0])
    return ((1 - u) * (1 - v) * rows[i0][j0] + u * (1 - v) * rows[i1][j0]
            + (1 - u) * v * rows[i0][j1] + u * v * rows[i1][j1])


def fixed_slew(transition, load):
    """The input slew that equals the arc's own output slew at `load`.

    transition is (slews, loads, rows). The output slew of a carry arc moves
    far less than its input slew, so plain iteration converges.
    """
    slews, loads, rows = transition
    slew = interpolate(slews, loads, rows, slews[0], load)
    for _ in range(FIXED_POINT_STEPS):
        following = interpolate(slews, loads, rows, slew, load)
        if abs(following - slew) < FIXED_POINT_TOLERANCE:
            return following
        slew = following
    raise GridError(f"the output slew did not settle within {FIXED_POINT_STEPS} steps (last {slew:.6g} ns)")


def carry_arc(path, edge, adder=ADDER):
    """(delay ns, slew ns, load pF) of one CIN to COUT arc as a neighbouring slice sees it."""
    if adder not in WIRING_PF:
        raise GridError(f"no carry wiring is known for {adder}")
    delay_kind, slew_kind, cap_kind = EDGES[edge]
    load = liberty.read_capacitance(path, adder, "CIN", cap_kind) + WIRING_PF[adder]
    transition = liberty.read_table(path, adder, "COUT", "CIN", STATE, slew_kind)
    delay = liberty.read_table(path, adder, "COUT", "CIN", STATE, delay_kind)
    slew = fixed_slew(transition, load)
    return interpolate(*delay, slew, load), slew, load


def read_delays(text):
    """{"rise": ns, "fall": ns} from the delay lines of a chain bench log."""
    figures = read_figures(text, [f"delay_{edge}_ns" for edge in EDGES], LogError)
    for name, value in figures.items():
        if value <= 0:
            raise LogError(f"{name} is {value:g}, and a delay must be positive")
    return {edge: figures[f"delay_{edge}_ns"] for edge in EDGES}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    adder = ADDER
    if argv[:1] == ["--adder"]:
        if len(argv) < 2:
            print(f"usage: {COMMAND} [--adder CELL] LOG [LIBERTY]", file=sys.stderr)
            return 2
        adder, argv = argv[1], argv[2:]
    if len(argv) not in (1, 2):
        print(f"usage: {COMMAND} [--adder CELL] LOG [LIBERTY]", file=sys.stderr)
        return 2
    log = Path(argv[0])
    if len(argv) == 2:
        lib = Path(argv[1])
    else:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            print("chain: SIGNOFF_CORNER is not set, so the corner's Liberty file is unknown", file=sys.stderr)
            return 1
        lib = Path("lib") / f"wufas__{corner}.lib"

    try:
        delays = read_delays(log.read_text(errors="replace"))
    except OSError as error:
        print(f"chain: cannot read {log}: {error.strerror}", file=sys.stderr)
        return 1
    except LogError as error:
        print(f"chain: {log}: {error}", file=sys.stderr)
        return 1

    try:
        arcs = {edge: carry_arc(lib, edge, adder) for edge in EDGES}
    except (liberty.LibertyError, GridError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    for edge, (delay, slew, load) in arcs.items():
        print(f"arc_{edge}_ns = {delay:.6g}")
        print(f"arc_slew_{edge}_ns = {slew:.6g}")
        print(f"arc_load_{edge}_ff = {load * 1000:.6g}")
    for edge, (delay, _, _) in arcs.items():
        print(f"ratio_{edge} = {delays[edge] / (BITS * delay):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
