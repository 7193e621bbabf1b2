import os
from pathlib import Path

import pytest

from wufas import characterize, liberty
from wufas.characterize import NetlistError
from wufas.library import CELLS, Grid
from wufas.study import cross_load
from wufas.study.cross_load import CrossLoadError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
TT = "tt_025C_1v80"
TYPICAL = ROOT / "lib" / "wufas__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "wufas__fa13_1.spice"
GRID = Grid.for_cell(CELLS[cross_load.CELL])


def job(tmp_path):
    assert NETLIST.is_file(), "run signoff extract first"
    return characterize.Job(cross_load.CELL, TT, NETLIST, tmp_path, PDK_ROOT)


# inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        cross_load.measure(TT, CASES / "no_such_netlist.spice", tmp_path, PDK_ROOT)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no complete"):
        cross_load.measure(TT, CASES / "garbled_netlist.spice", tmp_path, PDK_ROOT)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CrossLoadError, match="cannot read"):
        cross_load.liberty_delay(tmp_path / "none.lib", "B&!CIN", False)


def test_garbled_liberty_fails(tmp_path):
    text = TYPICAL.read_text()
    start = text.index('cell ("wufas__fa13_1")')
    table = text.index("cell_fall", start)
    values = text.index("values", table)
    garbled = text[:values] + text[values:].replace("0.", "O.", 1)
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    with pytest.raises(CrossLoadError):
        cross_load.liberty_delay(path, "B&!CIN", False)


def test_liberty_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text('library ("other") {\n}\n')
    with pytest.raises(CrossLoadError, match="no cell"):
        cross_load.liberty_delay(path, "B&!CIN", False)


def test_side_state_without_a_table_fails():
    with pytest.raises(CrossLoadError, match="no timing group"):
        cross_load.liberty_delay(TYPICAL, "B&C", False)


# the Liberty point

@pytest.mark.parametrize("point", [(2, 2), (1, 3), (3, 0)])
@pytest.mark.parametrize("side", ["!B&!CIN", "!B&CIN", "B&!CIN", "B&CIN"])
@pytest.mark.parametrize("rising", [True, False])
def test_liberty_point_is_the_table_entry(point, side, rising):
    kind = "cell_rise" if rising else "cell_fall"
    _, _, rows = liberty.read_table(TYPICAL, cross_load.CELL, "SUM", "A", side, kind)
    assert cross_load.liberty_delay(TYPICAL, side, rising, point) == rows[point[0]][point[1]]


# runs

def test_plan_loads_sum_at_the_middle_and_cout_apart(tmp_path):
    runs = cross_load.plan(job(tmp_path), cross_load.COUT_LOADS_PF)
    # A moves SUM under every side state, so 4 side states x 2 edges x 4 loads
    assert len(runs) == 32
    for run in runs:
        assert run["pin"] == "A"
        assert run["slew"] == GRID.slews[2]
        assert run["loads"]["SUM"] == GRID.loads[2]
    assert sorted({run["loads"]["COUT"] for run in runs}) == list(cross_load.COUT_LOADS_PF)


def test_deck_writes_each_outputs_own_load(tmp_path):
    dut = job(tmp_path)
    dut.levels = {state: 0.5 for state in [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]}
    runs = cross_load.plan(dut, (0.05,), {("B&!CIN", True)})
    assert len(runs) == 1
    deck = dut.deck(runs)
    assert f"alter cl_SUM = {GRID.loads[2]:.6g}p" in deck
    assert "alter cl_COUT = 0.05p" in deck


def test_edges_follow_the_arc(tmp_path):
    runs = cross_load.plan(job(tmp_path), (0.005,), {("B&!CIN", True), ("!B&!CIN", True)})
    edges = {(cross_load.when(run["side"]), cross_load.edge(run, "SUM"), cross_load.edge(run, "COUT"))
             for run in runs}
    # 010 to 110 turns SUM off and COUT on; 000 to 100 leaves COUT low
    assert edges == {("B&!CIN", "fall", "rise"), ("!B&!CIN", "rise", "held")}


# second source

def test_equal_loads_give_the_characterisers_table(tmp_path):
    # SUM's fall from 010 to 110 with COUT at SUM's own load is the Liberty
    # table's grid point; the opposite edge there is 2.3 ns, far outside 5%
    middle = GRID.loads[2]
    records = cross_load.measure(TT, job(tmp_path).netlist, tmp_path, PDK_ROOT, (middle,), {("B&!CIN", True)})
    assert len(records) == 1
    record = records[0]
    assert (record["sum"], record["cout"]) == ("fall", "rise")
    table = cross_load.liberty_delay(TYPICAL, "B&!CIN", False)
    other = cross_load.liberty_delay(TYPICAL, "B&!CIN", True)
    assert abs(other - table) > 0.1 * table
    assert record["delay_ns"] == pytest.approx(table, rel=0.05)
