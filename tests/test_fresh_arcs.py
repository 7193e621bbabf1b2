import os
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import pytest

from wufas import characterize, liberty, library
from wufas.library import when

ROOT = Path(__file__).parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "")
CELL = "wufas__fa13_1"
POINT = (2, 2)   # slew 0.1225 ns, load 5.477 fF
KINDS = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# A listed miss: the table and the fresh session are 6.4% apart, past the 5%
# that signoff allows. The 111 pull-down's inner nodes float in 010, and the
# two sessions leave them at different levels before CIN rises.
MISSES = {("tt_025C_1v80", "CIN", "!A&B", True): "SUM cell_fall 0.4181 ns in Liberty, 0.3929 ns fresh"}


def tolerance(value_ns):
    return max(0.05 * abs(value_ns), 0.002)


@lru_cache(maxsize=None)
def fresh_results(corner):
    """Every arc at one grid point, each transient in an ngspice session of its own."""
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert netlist.is_file(), "run signoff extract first"
    job = characterize.Job(CELL, corner, netlist, ROOT / "build" / "fresh" / corner, PDK_ROOT)
    runs = [dict(run, tstop=job.window(run["slew"], run["load"], settle=True))
            for run in job.plan() if run["key"][3:] == POINT]
    with ThreadPoolExecutor(max_workers=2) as pool:
        measured = list(pool.map(lambda item: job.fresh(item[1], f"fresh{item[0]}"), enumerate(runs)))
    return {(run["pin"], when(run["side"]), run["rising"]): (run, values) for run, values in zip(runs, measured)}


def cases():
    for corner in CORNERS:
        for pin, side, _ in library.CELLS[CELL].arcs():
            for rising in (True, False):
                key = (corner, pin, when(side), rising)
                marks = [pytest.mark.xfail(strict=False, reason=MISSES[key])] if key in MISSES else []
                yield pytest.param(*key, marks=marks, id=f"{corner}-{pin}-{when(side)}-{'rise' if rising else 'fall'}")


# One point of every fa13 table against a session of its own, where ngspice's
# own power-up ramp sets X for the starting state. This holds the characteriser's
# reset-per-state handling of X to a second simulation that has none.
@pytest.mark.parametrize("corner, pin, side, rising", list(cases()))
def test_fa13_table_against_a_fresh_session(corner, pin, side, rising):
    run, values = fresh_results(corner)[(pin, side, rising)]
    tables = {(related, output, condition): groups for related, output, condition, groups
              in liberty.read_delays(ROOT / "lib" / f"wufas__{corner}.lib")[CELL]}
    misses = []
    for output, sense in run["moved"]:
        edge = run["rising"] == (sense == "positive_unate")
        group = tables[(pin, output, side)]
        for kind, name in zip(KINDS[edge], ("d", "s")):
            table = group[kind][POINT[0]][POINT[1]]
            fresh = values[f"{name}_{output}"] * 1e9
            if abs(table - fresh) > tolerance(fresh):
                misses.append(f"{output} {kind} {table:.4f} ns in Liberty, {fresh:.4f} ns fresh")
    assert not misses, f"{characterize.describe(run)}: " + "; ".join(misses)


def test_tolerance_is_five_percent_or_two_ps():
    assert tolerance(1.0) == pytest.approx(0.05)
    assert tolerance(0.01) == pytest.approx(0.002)
