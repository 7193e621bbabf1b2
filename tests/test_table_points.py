import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wufas import liberty
from wufas.liberty import LibertyError
from wufas.spice import read_figures
from wufas.study import table_points
from wufas.study.table_points import Entry, PointsError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "table_points"
TT = "tt_025C_1v80"
TYPICAL = ROOT / "lib" / "wufas__tt_025C_1v80.lib"
INV = "wufas__inv_1"
FA13 = "wufas__fa13_1"


def entry(table, ngspice, group="A->Y"):
    return Entry(INV, TT, group, "fall", "fall_transition", (4, 0), 1.5, 0.0005, table, ngspice)


def extracted(cell):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), "run signoff extract first"
    return netlist


# judging

@pytest.mark.parametrize("table, misses", [(1.0501, 1), (1.0499, 0), (0.9499, 1), (0.9501, 0)])
def test_five_percent_limit(table, misses):
    count, found, _ = table_points.judge([entry(table, 1.0)])
    assert (count, found) == (1, misses)


@pytest.mark.parametrize("table, misses", [(0.0221, 1), (0.0219, 0), (0.0179, 1), (0.0181, 0)])
def test_two_ps_floor(table, misses):
    # 5% of 20 ps is 1 ps, so the 2 ps floor is the limit
    assert table_points.judge([entry(table, 0.02)])[1] == misses


def test_floor_and_five_percent_meet_at_40_ps():
    assert table_points.allowed(0.04) == pytest.approx(0.002)
    assert table_points.allowed(-0.1) == pytest.approx(0.005)
    assert table_points.excess(0.0676, 0.0469) == pytest.approx(0.0207 / 0.002345)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_excess_is_picked_in_either_order(order):
    entries = [entry(0.060, 0.040, "A->SUM when B&!CIN"), entry(0.050, 0.040, "B->SUM when A&!CIN"),
               entry(1.0, 1.01)][::order]
    count, misses, worst = table_points.judge(entries)
    assert (count, misses) == (3, 2)
    assert worst.group == "A->SUM when B&!CIN"
    assert worst.excess == pytest.approx(10.0)


def test_nothing_to_judge_fails():
    with pytest.raises(PointsError, match="no entry"):
        table_points.judge([])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None])
def test_a_value_that_is_no_number_is_not_judged(value):
    with pytest.raises(PointsError, match="not a finite number"):
        table_points.excess(value, 0.04)


# Liberty

def test_timing_groups_of_the_inverter_and_an_adder():
    assert liberty.read_timing_groups(CASES / "inv_1.lib", INV) == [("Y", "A", "", "negative_unate")]
    groups = liberty.read_timing_groups(TYPICAL, "wufas__fa28_1")
    assert len(groups) == 18
    assert ("SUM", "A", "B&!CIN", "negative_unate") in groups
    assert sum(1 for output, _, _, _ in groups if output == "COUT") == 6


def test_inverter_plan_reads_the_three_points():
    runs = table_points.plan(INV, CASES / "inv_1.lib")
    assert [(run.rising, run.point) for run in runs] == [(True, (4, 0)), (True, (4, 1)), (True, (3, 0)),
                                                        (False, (4, 0)), (False, (4, 1)), (False, (3, 0))]
    assert [(run.slew, run.load) for run in runs[:3]] == [(1.5, 0.0005), (1.5, 0.001968), (0.4288, 0.0005)]
    falling = runs[3]
    assert falling.outputs == (("Y", "rise", 0.165923, 0.177448),)
    assert falling.tstop == pytest.approx(0.05 + 2.5 + 2 * (0.165923 + 0.177448) + 0.2)
    assert runs[0].outputs == (("Y", "fall", 0.0186452, 0.157123),)


def test_full_adder_plan_covers_every_entry():
    runs = table_points.plan("wufas__fa28_1", TYPICAL)
    assert len(runs) == 12 * 2 * 3
    assert sum(2 * len(run.outputs) for run in runs) == 216
    assert [run.start for run in runs] == sorted(run.start for run in runs)
    both = [run for run in runs if run.pin == "A" and run.when == "B&!CIN" and not run.rising]
    assert {output: edge for output, edge, _, _ in both[0].outputs} == {"SUM": "rise", "COUT": "fall"}


def test_missing_liberty_fails():
    with pytest.raises(LibertyError, match="cannot read"):
        table_points.plan(INV, CASES / "no_such.lib")


def test_cell_missing_from_the_liberty_fails():
    with pytest.raises(LibertyError, match="no cell wufas__inv_2"):
        table_points.plan("wufas__inv_2", CASES / "inv_1.lib")


def test_group_missing_from_the_liberty_fails():
    with pytest.raises(PointsError, match="no timing group A->Y"):
        table_points.plan(INV, CASES / "no_group.lib")


def test_garbled_table_value_fails():
    with pytest.raises(LibertyError, match="fall_transition of wufas__inv_1 holds something that is not a number"):
        table_points.plan(INV, CASES / "garbled.lib")


def test_cell_without_arcs_is_refused():
    with pytest.raises(PointsError, match="no cell with timing arcs"):
        table_points.plan("wufas__tap", TYPICAL)


def test_side_state_comes_from_when():
    assert table_points.side_levels("B&!CIN", ("A", "B", "CIN"), "A") == {"B": 1, "CIN": 0}
    assert table_points.side_levels("", ("A",), "A") == {}
    with pytest.raises(PointsError, match="CIN unset"):
        table_points.side_levels("B", ("A", "B", "CIN"), "A")
    with pytest.raises(PointsError, match="no other input"):
        table_points.side_levels("A&B&!CIN", ("A", "B", "CIN"), "A")


# netlist and deck

def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(PointsError, match="no_such.spice is missing"):
        table_points.measure(INV, TT, CASES / "inv_1.lib", CASES / "no_such.spice", header, 1.8, tmp_path)


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    code = table_points.main(["--cell", INV, "--lib", str(CASES / "inv_1.lib"), "--corner", TT,
                              "--netlist", str(CASES / "no_such.spice"), "--header", str(header),
                              "--out", str(tmp_path)])
    assert code == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert re.match(r"Error: netlist .*no_such\.spice is missing", err)


def test_garbled_netlist_fails():
    with pytest.raises(PointsError, match="no complete"):
        table_points.subckt_ports(ROOT / "tests" / "cases" / "garbled_netlist.spice", INV)


def test_inverter_deck_runs_from_the_operating_point_at_2_ps(tmp_path):
    runs = table_points.plan(INV, CASES / "inv_1.lib")
    deck = table_points.deck(INV, runs, CASES / "ports.spice", tmp_path / "header.spice", 1.8)
    assert f".include {(tmp_path / 'header.spice').resolve()}" in deck
    assert f".include {(CASES / 'ports.spice').resolve()}" in deck
    assert "set num_threads=1" in deck and ".option reltol=1e-4" in deck
    transients = re.findall(r"^tran .*$", deck, re.M)
    assert transients == [f"tran 2p {run.tstop:.6g}n 0 2p" for run in runs]
    assert "uic" not in deck and "reset" not in deck
    assert "alter @vin_A[pwl] = [ 0n 0 0.05n 0 2.55n 1.8 ]" in deck
    assert "meas tran d_Y trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1" in deck
    assert "meas tran s_Y trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1" in deck


def test_floating_deck_sets_x_once_per_starting_state(tmp_path):
    runs = table_points.plan(FA13, TYPICAL)
    deck = table_points.deck(FA13, runs, CASES / "ports.spice", tmp_path / "header.spice", 1.8)
    control = deck[deck.index(".control"):]
    assert ".ic v(xdut.X)={xic}" in deck
    assert control.count("uic") == 8
    assert control.rindex("uic") < control.index("reset")
    assert control.count("\nreset\n") == len({run.start for run in runs}) == 8
    assert "alter cl_SUM = 5e-16" in control and "alter cl_COUT = 5e-16" in control
    # the first run starts at 000, the last at 111
    settings = re.findall(r"^alterparam xic = \$x_(\d)$", control, re.M)
    assert settings == [str(n) for n in range(8)]


# log

def inverter_runs():
    return table_points.plan(INV, CASES / "inv_1.lib")


def test_log_of_every_run_is_read():
    values, levels = table_points.read_log((CASES / "inv_1_good.txt").read_text(), inverter_runs())
    assert levels == []
    assert values[0] == {"d_Y": pytest.approx(1.91691e-11), "s_Y": pytest.approx(1.52566e-10)}
    assert sorted(values) == list(range(6))


def test_unreadable_result_line_fails_naming_the_entry():
    with pytest.raises(PointsError, match=r"cell_rise of A->Y, A falling, slew 1.5 ns, load 0.0005 pF, "
                                          r"point \(4, 0\): d_Y is '1.66O62E-10'"):
        table_points.read_log((CASES / "inv_1_garbled.txt").read_text(), inverter_runs())


def test_failed_measure_fails_naming_the_entry():
    with pytest.raises(PointsError, match=r"rise_transition of A->Y, A falling.*s_Y is ''$"):
        table_points.read_log((CASES / "inv_1_failed_measure.txt").read_text(), inverter_runs())


def test_log_that_stops_early_fails():
    with pytest.raises(PointsError, match=r"no result for A, A falling, slew 1.5 ns.* and 2 more runs"):
        table_points.read_log((CASES / "inv_1_stopped.txt").read_text(), inverter_runs())


def test_ngspice_error_fails_though_every_figure_was_read():
    with pytest.raises(PointsError, match="Timestep too small"):
        table_points.read_log((CASES / "inv_1_timestep.txt").read_text(), inverter_runs())


def test_missing_power_up_levels_fail():
    with pytest.raises(PointsError, match="0 of 8 power-up levels"):
        table_points.read_log((CASES / "inv_1_good.txt").read_text(), inverter_runs(), states=8)


# ngspice

def test_command_prints_three_figures_and_a_report(tmp_path, capsys):
    code = table_points.main(["--cell", INV, "--lib", str(CASES / "inv_1.lib"), "--header", TT,
                              "--netlist", str(extracted(INV)), "--out", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 0, err
    figures = read_figures(out, ["entries", "misses", "worst_excess"])
    assert figures["entries"] == 12
    assert len(out.splitlines()) == 3
    rows = (tmp_path / table_points.REPORT).read_text().splitlines()
    assert len(rows) == 13
    worst = max(float(row.split(",")[-1]) for row in rows[1:])
    assert figures["worst_excess"] == pytest.approx(worst, abs=0.001)


def test_fa26_sum_slew_against_the_check_deck(tmp_path):
    # benches/check_fa26_sum_slew.sp is a deck of its own, and ramps CIN from 1 ns
    cell = "wufas__fa26_1"
    netlist = extracted(cell)

    def bench():
        header = table_points.own_header(TT, tmp_path)
        pick = lambda run: (run.pin, run.when, run.rising, run.point) == ("CIN", "!A&B", True, (4, 0))
        found, _, _ = table_points.measure(cell, TT, TYPICAL, netlist, header, 1.8, tmp_path, pick)
        return {(item.group, item.kind): item.ngspice for item in found}

    def check():
        log = subprocess.run(["ngspice", "-b", "benches/check_fa26_sum_slew.sp"], cwd=ROOT,
                             capture_output=True, text=True, timeout=300).stdout
        found = re.search(r"^step 0.002n slew (\S+)", log, re.M)
        assert found, "the check deck printed no slew at its 2 ps step"
        return float(found.group(1)) * 1e9

    with ThreadPoolExecutor(max_workers=2) as pool:
        ours, theirs = pool.submit(bench), pool.submit(check)
        figures, reference = ours.result(), theirs.result()
    assert reference == pytest.approx(0.0388, abs=0.0005)
    assert figures[("CIN->SUM when !A&B", "fall_transition")] == pytest.approx(reference, rel=0.02)


def test_fa13_runs_start_at_the_power_up_levels(tmp_path):
    # X's levels for 000 and 100 against the limits' corner parameters, which the
    # characteriser's power-up pass gave; measure() also holds each run's start to them
    limits = tomllib.loads((ROOT / "signoff" / "wufas.limits.toml").read_text())
    params = next(corner["params"] for corner in limits["corner"] if corner["name"] == TT)
    pick = lambda run: (run.pin, run.when, run.point) == ("A", "!B&!CIN", (3, 0))
    header = table_points.own_header(TT, tmp_path)
    found, levels, _ = table_points.measure(FA13, TT, TYPICAL, extracted(FA13), header, 1.8, tmp_path, pick)
    assert len(found) == 4
    assert levels[0] == pytest.approx(params["fa13_x000"], abs=0.002)
    assert levels[4] == pytest.approx(params["fa13_x100"], abs=0.002)
    assert levels[0] == min(levels) and levels[7] == max(levels)
