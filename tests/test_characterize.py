import os
from pathlib import Path

import pytest

from wufas import characterize, library, verilog
from wufas.characterize import Job, MeasureError, NetlistError
from wufas.library import CellSpec, Floating, Grid, Output

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
TT = "tt_025C_1v80"


# grid

def test_grid_point_inside_is_given():
    grid = Grid.for_cell(library.CELLS["wufas__inv_1"])
    assert grid.point(4, 4) == (1.5, 0.12)
    assert grid.point(0, 0) == (0.01, 0.0005)


@pytest.mark.parametrize("point", [(5, 0), (0, 5), (-1, 0), (0, -1)])
def test_grid_point_past_an_end_is_refused(point):
    grid = Grid.for_cell(library.CELLS["wufas__inv_1"])
    with pytest.raises(IndexError):
        grid.point(*point)


def test_load_index_ends_at_the_cells_limit():
    grid = Grid.for_cell(library.CELLS["wufas__fa28_1"])
    assert grid.loads[0] == 0.0005 and grid.loads[-1] == 0.06
    assert list(grid.loads) == sorted(grid.loads)


# slowest side state

def arc(side, rise, fall):
    table = lambda value: [[value] * 5 for _ in range(5)]
    return ("A", "SUM", side, {"cell_rise": table(rise), "cell_fall": table(fall)})


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_is_picked_in_either_order(order):
    arcs = [arc("!B&!CIN", 0.30, 0.21), arc("B&!CIN", 0.25, 0.27)][::order]
    assert verilog.slowest(arcs, "A", "SUM", "cell_rise") == 0.30
    assert verilog.slowest(arcs, "A", "SUM", "cell_fall") == 0.27


def test_slowest_of_no_arc_fails():
    with pytest.raises(ValueError):
        verilog.slowest([arc("B", 0.3, 0.2)], "CIN", "SUM", "cell_rise")


# arcs and senses

def test_full_adder_arcs_and_senses():
    arcs = library.CELLS["wufas__fa28_1"].arcs()
    assert len(arcs) == 12
    by_side = {(pin, tuple(sorted(side.items()))): dict(moved) for pin, side, moved in arcs}
    assert by_side[("A", (("B", 0), ("CIN", 0)))] == {"SUM": "positive_unate"}
    assert by_side[("A", (("B", 1), ("CIN", 0)))] == {"SUM": "negative_unate", "COUT": "positive_unate"}


def test_liberty_and_python_functions_agree():
    for spec in library.CELLS.values():
        for output in spec.outputs:
            expression = output.function.replace("!", "1^")
            for state in spec.states():
                assert eval(expression, {}, dict(state)) == output.logic(state)


# netlists

def test_missing_netlist_fails():
    with pytest.raises(NetlistError, match="missing"):
        Job("wufas__inv_1", TT, CASES / "no_such_netlist.spice", "build/test_char/missing", PDK_ROOT)


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError, match="no complete"):
        Job("wufas__inv_1", TT, CASES / "garbled_netlist.spice", "build/test_char/garbled", PDK_ROOT)


def test_netlist_of_other_ports_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt wufas__inv_1 A Z VGND VPWR\n.ends\n")
    with pytest.raises(NetlistError, match="ports"):
        Job("wufas__inv_1", TT, netlist, tmp_path / "run", PDK_ROOT)


def test_netlist_ngspice_cannot_read_fails(tmp_path):
    job = Job("wufas__inv_1", TT, CASES / "broken_device.spice", tmp_path / "run", PDK_ROOT)
    with pytest.raises(MeasureError, match="ngspice stopped early"):
        job.run()


def test_unmeasurable_point_names_cell_arc_and_point(tmp_path, monkeypatch):
    # far too short a transient: the output cannot settle, even 4x as long
    monkeypatch.setattr(Job, "window", lambda self, slew, load, settle=False: 0.06 + slew / 0.6)
    job = Job("wufas__inv_1", TT, ROOT / "cells" / "wufas__inv_1.spice", tmp_path / "run", PDK_ROOT)
    with pytest.raises(MeasureError) as error:
        job.run()
    message = str(error.value)
    assert "wufas__inv_1" in message and TT in message
    assert "arc A" in message and "slew" in message and "load" in message


# floating node (design review DR-2, DR-10)

def probe_spec(floating):
    return CellSpec("floating_probe", ("A", "B", "CIN"), (Output("Y", "(!A)", lambda v: 1 - v["A"]),),
                    max_load_pf=0.01, floating=floating)


def probe_job(tmp_path, monkeypatch, spec):
    monkeypatch.setitem(library.CELLS, spec.name, spec)
    monkeypatch.setitem(characterize.CELLS, spec.name, spec)
    job = Job.__new__(Job)
    job.spec, job.cell, job.corner = spec, spec.name, TT
    job.process, job.vdd, job.temp = library.CORNERS[TT]
    job.netlist = CASES / "floating_probe.spice"
    job.folder, job.pdk_root = tmp_path, Path(PDK_ROOT)
    job.grid = Grid.for_cell(spec)
    job.ports = characterize.subckt_ports(job.netlist, spec.name)
    job.levels = {}
    return job


def twice(tmp_path, monkeypatch, floating):
    job = probe_job(tmp_path, monkeypatch, probe_spec(floating))
    runs = [run for run in job.plan() if run["pin"] == "A" and run["side"] == {"B": 1, "CIN": 0}
            and run["rising"] and run["key"][3:] == (2, 0)]
    assert len(runs) == 1
    _, values = job.simulate(runs * 2, "twice")
    return values[0], values[1]


def test_floating_node_starts_the_same_in_every_transient(tmp_path, monkeypatch):
    level = lambda state, vdd: vdd * sum(state.values()) / 3
    first, second = twice(tmp_path, monkeypatch, Floating("X", level))
    assert abs(first["x_start"] - second["x_start"]) < 1e-3
    assert abs(first["x_end"] - second["x_end"]) < 1e-3
    assert abs(first["x_start"] - 0.6) < 1e-3


def test_floating_node_starts_at_each_states_own_level(tmp_path, monkeypatch):
    # A .ic is read once per session, so without a reset per state the second
    # and third runs would keep the first state's 0.6 V.
    level = lambda state, vdd: vdd * sum(state.values()) / 3
    spec = probe_spec(Floating("X", level))
    job = probe_job(tmp_path, monkeypatch, spec)
    wanted = [("A", {"B": 1, "CIN": 0}, True), ("A", {"B": 1, "CIN": 0}, False), ("A", {"B": 0, "CIN": 0}, False)]
    runs = []
    for pin, side, rising in wanted:
        runs += [run for run in job.plan() if run["pin"] == pin and run["side"] == side
                 and run["rising"] == rising and run["key"][3:] == (2, 0)]
    starts = [run["start"] for run in runs]
    assert starts == [{"A": 0, "B": 1, "CIN": 0}, {"A": 1, "B": 1, "CIN": 0}, {"A": 1, "B": 0, "CIN": 0}]

    deck = job.deck(runs)
    transients = deck[deck.index("echo \"L 7"):]
    assert transients.count("\nreset\n") == 3

    _, values = job.simulate(runs, "states")
    for index, start in enumerate(starts):
        assert values[index]["x_start"] == pytest.approx(level(start, job.vdd), abs=1e-3), start


def test_input_that_moves_no_output_gets_capacitance_runs():
    spec = library.CELLS["wufas__end"]
    job = Job.__new__(Job)
    job.spec, job.cell, job.corner = spec, spec.name, TT
    job.process, job.vdd, job.temp = library.CORNERS[TT]
    job.grid = Grid.for_cell(spec)
    runs = job.plan()
    assert [(run["pin"], run["rising"], run["moved"]) for run in runs] == [("CARRY", True, ()), ("CARRY", False, ())]
    assert all(run["key"][3:] == (1, 0) for run in runs)


def test_powerup_log_missing_a_state_fails(tmp_path, monkeypatch):
    job = probe_job(tmp_path, monkeypatch, probe_spec(Floating("X")))
    monkeypatch.setattr(Job, "ngspice", lambda self, text, tag: "P 0 0.1\nP 1 0.2\nDONE\n")
    with pytest.raises(MeasureError, match="2 of 8"):
        job.powerup()


def test_garbled_powerup_line_fails(tmp_path, monkeypatch):
    job = probe_job(tmp_path, monkeypatch, probe_spec(Floating("X")))
    monkeypatch.setattr(Job, "ngspice", lambda self, text, tag: "P 0 0.1x\nDONE\n")
    with pytest.raises(MeasureError, match="unreadable"):
        job.powerup()


def test_state_with_no_powerup_level_fails(tmp_path, monkeypatch):
    job = probe_job(tmp_path, monkeypatch, probe_spec(Floating("X")))
    with pytest.raises(MeasureError, match="no power-up level"):
        job.x_level({"A": 0, "B": 0, "CIN": 0})


def test_powerup_levels_follow_the_inputs(tmp_path, monkeypatch):
    # three equal capacitors: X rises by about a third of the supply per high input
    job = probe_job(tmp_path, monkeypatch, probe_spec(Floating("X")))
    levels = job.powerup()
    assert levels[(0, 0, 0)] < levels[(1, 0, 0)] < levels[(1, 1, 0)] < levels[(1, 1, 1)]
    assert levels[(1, 1, 0)] - levels[(1, 0, 0)] == pytest.approx(0.6, abs=0.15)


# a measured point

def measured_point(delay, crossing, slew=0.1e-9, final=0.0):
    return {"d_SUM": delay, "s_SUM": slew, "f_SUM": final, "t_SUM": crossing, "g_SUM": slew / 40,
            "q_vdd": -1e-15, "q_in": 1e-15}


POINT = {"moved": (("SUM", "negative_unate"),), "rising": True}


def test_negative_delay_after_the_inputs_start_is_kept():
    start = characterize.T_START * 1e-9
    assert characterize.check(POINT, measured_point(-0.02e-9, start + 1e-12), 1.8) is None


def test_crossing_at_the_inputs_start_is_refused():
    start = characterize.T_START * 1e-9
    assert "before the input" in characterize.check(POINT, measured_point(-0.5e-9, start), 1.8)


def test_slew_that_is_not_positive_is_refused():
    start = characterize.T_START * 1e-9
    assert "slew" in characterize.check(POINT, measured_point(0.1e-9, start + 1e-10, slew=0.0), 1.8)


def test_missing_crossing_time_is_refused():
    point = measured_point(0.1e-9, None)
    assert "crossing time" in characterize.check(POINT, point, 1.8)


def test_floating_cell_leakage_follows_each_input_state(tmp_path, monkeypatch):
    # X at 0 V leaves the probe's inverter off; at 1.2 V (inputs 110) both of
    # its devices conduct, so a leakage table that repeats one state is wrong
    level = lambda state, vdd: vdd * sum(state.values()) / 3
    job = probe_job(tmp_path, monkeypatch, probe_spec(Floating("X", level)))
    leak, _ = job.simulate([], "leakage")
    assert len(leak) == 8
    assert abs(leak[6]) > 100 * abs(leak[0])


# the kit's start-up settings in every session

def test_kit_start_up_file_sets_ngbehavior():
    assert "set ngbehavior=hsa" in characterize.spice_init(PDK_ROOT)


def test_missing_kit_start_up_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        characterize.spice_init(tmp_path)


def test_start_up_file_without_ngbehavior_fails(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / "spinit").write_text("* start-up\nset ng_nomodcheck\n")
    with pytest.raises(NetlistError, match="no ngbehavior"):
        characterize.spice_init(tmp_path)


# progress lines

class _Spec:
    inputs = ("A", "B")


class _Job:
    corner = TT
    cell = "probe"
    spec = _Spec()


def _runs(starts):
    return [{"start": {"A": a, "B": b}} for a, b in starts]


def test_progress_prints_once_at_the_end_of_each_starting_state():
    import io
    out = io.StringIO()
    progress = characterize.Progress(_Job(), _runs([(0, 0), (0, 0), (0, 0), (0, 1), (1, 1), (1, 1)]), "arcs", out)
    for line in ["Circuit: probe", "R 0 d_Y=1e-10", "R 1 d_Y=1e-10", "R 2 d_Y=1e-10", "R 3 d_Y=1e-10",
                 "R 4 d_Y=1e-10", "R 5 d_Y=1e-10", "DONE"]:
        progress(line)
    assert out.getvalue().splitlines() == [
        f"{TT} probe: arcs 3 of 6 transients, through the runs from 00",
        f"{TT} probe: arcs 4 of 6 transients, through the runs from 01",
        f"{TT} probe: arcs 6 of 6 transients, through the runs from 11"]


def test_progress_ignores_lines_that_are_not_run_results():
    import io
    out = io.StringIO()
    progress = characterize.Progress(_Job(), _runs([(0, 0)]), "arcs", out)
    for line in ["R", "R x", "Reference value :  1.0e-09", "L 0 1e-12"]:
        progress(line)
    assert out.getvalue() == ""


# time step against each output edge

TWO = {"moved": (("SUM", "negative_unate"), ("COUT", "positive_unate")), "rising": True,
       "slew": 1.5, "load": 0.0005, "tstop": 8.0, "key": ("A", (("B", 1), ("CIN", 0)), True, 4, 0),
       "start": {"A": 0, "B": 1, "CIN": 0}, "pin": "A", "side": {"B": 1, "CIN": 0}}


def edges(sum_slew, sum_step, cout_slew, cout_step, sum_at=1.5e-9, cout_at=1.6e-9):
    return {"d_SUM": 0.2e-9, "s_SUM": sum_slew, "t_SUM": sum_at, "g_SUM": sum_step, "f_SUM": 0.0,
            "d_COUT": 0.3e-9, "s_COUT": cout_slew, "t_COUT": cout_at, "g_COUT": cout_step, "f_COUT": 1.8,
            "q_vdd": -1e-14, "q_in": -4e-15}


def test_edge_just_past_a_twentieth_of_its_slew_is_coarse():
    slew = 40e-12
    assert characterize.coarse_edges(TWO, edges(slew, slew / 20 * 1.001, 1e-9, 1e-12)) == ["SUM"]
    assert characterize.coarse_edges(TWO, edges(slew, slew / 20 * 0.999, 1e-9, 1e-12)) == []


@pytest.mark.parametrize("order", [1, -1])
def test_finer_step_follows_the_fastest_edge_and_window_the_latest(order):
    slews = (40e-12, 90e-12)[::order]
    crossings = (1.5e-9, 1.9e-9)[::order]
    run = characterize.finer(TWO, edges(slews[0], 10e-12, slews[1], 10e-12, *crossings))
    assert run["tmax"] == pytest.approx(0.040 / (characterize.EDGE_STEPS * characterize.FINER))
    later = crossings.index(1.9e-9)
    end = 1.9 + 2 * slews[later] * 1e9 + 2 * characterize.largest_step(TWO)
    assert run["tstop"] == pytest.approx(end)
    assert run["window"] == 8.0 and not run["whole"]


def test_finer_run_of_a_whole_window_keeps_it():
    run = characterize.finer(TWO, edges(40e-12, 10e-12, 90e-12, 10e-12), whole=True)
    assert run["tstop"] == 8.0 and run["whole"]


def test_first_step_is_a_fiftieth_of_the_ramp_down_to_its_floor():
    assert characterize.first_step(1.5) == pytest.approx(0.05)
    assert characterize.first_step(0.01) == characterize.LEAST_STEP
    assert characterize.largest_step({"slew": 1.5, "tstop": 1.0}) == pytest.approx(0.02)
    assert characterize.largest_step({"slew": 1.5, "tstop": 8.0, "tmax": 0.001}) == 0.001


def test_missing_edge_step_is_refused():
    point = edges(40e-12, 1e-12, 90e-12, 1e-12, characterize.T_START * 1e-9 + 1e-9, 1.6e-9)
    point["g_COUT"] = None
    assert "largest step" in characterize.check(TWO, point, 1.8)


def refine_job(monkeypatch, answers):
    """A job whose ngspice gives each pass of finer runs the next set of answers."""
    job = Job.__new__(Job)
    job.spec, job.cell, job.corner = library.CELLS["wufas__fa28_1"], "wufas__fa28_1", TT
    job.process, job.vdd, job.temp = library.CORNERS[TT]
    job.levels, job.sessions = {}, []

    def simulate(self, runs, tag):
        self.sessions.append((tag, [dict(run) for run in runs]))
        return {}, {index: answers[len(self.sessions) - 1] for index in range(len(runs))}

    monkeypatch.setattr(Job, "simulate", simulate)
    return job


def test_point_run_again_takes_the_finer_edges_and_keeps_its_energy(monkeypatch):
    first = edges(62e-12, 50e-12, 300e-12, 50e-12)
    fine = edges(47e-12, 1.5e-12, 280e-12, 5e-12)
    fine["q_vdd"] = -9e-14
    job = refine_job(monkeypatch, [fine])
    results = {TWO["key"]: dict(first)}
    refined, count = job.refine([TWO], results)
    assert (refined, count) == (1, 1)
    assert results[TWO["key"]]["s_SUM"] == 47e-12 and results[TWO["key"]]["s_COUT"] == 280e-12
    assert results[TWO["key"]]["q_vdd"] == first["q_vdd"]


def test_point_whose_short_window_cut_an_edge_runs_the_whole_window(monkeypatch):
    cut = dict(edges(47e-12, 1.5e-12, 280e-12, 5e-12), s_COUT=None)
    job = refine_job(monkeypatch, [cut, edges(47e-12, 1.5e-12, 280e-12, 5e-12)])
    results = {TWO["key"]: edges(62e-12, 50e-12, 300e-12, 50e-12)}
    job.refine([TWO], results)
    (_, short), (_, whole) = job.sessions
    assert short[0]["tstop"] < 8.0 and whole[0]["tstop"] == 8.0 and whole[0]["whole"]


def test_edge_still_coarse_after_the_last_pass_is_refused(monkeypatch):
    coarse = edges(47e-12, 40e-12, 280e-12, 5e-12)
    job = refine_job(monkeypatch, [coarse] * characterize.STEP_PASSES)
    with pytest.raises(MeasureError, match="fewer than 20 steps"):
        job.refine([TWO], {TWO["key"]: edges(62e-12, 50e-12, 300e-12, 50e-12)})
    assert len(job.sessions) == characterize.STEP_PASSES


def test_slow_input_point_resolved_against_a_one_ps_run(tmp_path):
    # half adder schematic, A rising in 1.5 ns with B high, lightest load: the
    # first run's 50 ps step is over SUM's fall, and the finer run must land
    # on a 1 ps run's slew
    job = Job("wufas__ha_1", TT, ROOT / "cells" / "wufas__ha_1.spice", tmp_path / "run", PDK_ROOT)
    run = next(run for run in job.plan()
               if run["pin"] == "A" and run["side"] == {"B": 1} and run["rising"] and run["key"][3:] == (4, 0))
    _, first = job.simulate([run], "first")
    assert "SUM" in characterize.coarse_edges(run, first[0])
    results = {run["key"]: first[0]}
    job.refine([run], results)
    _, reference = job.simulate([dict(run, tmax=0.001)], "reference")
    for name in ("SUM", "COUT"):
        assert results[run["key"]][f"s_{name}"] == pytest.approx(reference[0][f"s_{name}"], rel=0.01)
        assert results[run["key"]][f"d_{name}"] == pytest.approx(reference[0][f"d_{name}"], abs=0.5e-12)
    assert abs(first[0]["s_SUM"] - reference[0]["s_SUM"]) > 0.05 * reference[0]["s_SUM"]
