import dataclasses
import sys
import types

import pytest

from wufas import library
from wufas.study import comparison
from wufas.study.comparison import ComparisonError
from wufas.study.levels import expected

STATES = comparison.vectors()
VDD, PERIOD = 1.8, 10e-9
PORTS = {"wufas__fa28_1": "A B CIN COUT SUM VGND VPWR",
         "wufas__fa13_1": "A B CIN COUT SUM VGND VPWR",
         "wufas__fa26_1": "A B CIN COUT SUM VGND VPWR",
         "sky130_fd_sc_hd__fa_1": "A B CIN VGND VNB VPB VPWR COUT SUM",
         "wufas__inv_1": "A Y VGND VPWR"}


def netlists(folder, cells=PORTS, pfet="pfet_01v8"):
    for cell in cells:
        (folder / f"{cell}.spice").write_text(
            f"* {cell}\n.subckt {cell} {PORTS[cell]}\n"
            f"X0 a b c VPWR sky130_fd_pr__{pfet} w=1 l=0.15\n.ends\n")
    return folder


@pytest.fixture
def adders(tmp_path):
    return comparison.load_adders(netlists(tmp_path), ["wufas__fa28_1", "wufas__fa13_1"])


def log(adders, values=None, powerup=0.2717, start=0.2717, done=True):
    """A session log as ngspice prints it, every output settled and crossing 200 ps after its inputs."""
    values = values or {}
    lines = []
    for adder in adders:
        if adder.floating:
            lines += [f"powerup {adder.short} {powerup}", f"start {adder.short} {start}"]
    for line in comparison.measure_lines(adders, STATES, VDD, PERIOD):
        name = line.split()[2]
        kind, k = name.split("_")[:2]
        k = int(k)
        if kind == "ti":
            value = k * PERIOD + 60e-12
        elif kind == "to":
            value = k * PERIOD + 260e-12
        elif kind == "lv":
            output = name.rsplit("_", 1)[1].upper()
            value = VDD * expected(STATES[k])[comparison.OUTPUTS.index(output)]
        elif kind == "st":
            value = k * PERIOD + 400e-12
        elif kind == "is":
            value = -2e-9
        else:
            value = -1e-6
        value = values.get(name, value)
        if value is None:
            lines += [f"Error: measure  {name}  when(WHEN) : out of interval", f" {line} failed!"]
        else:
            lines.append(f"{name:<20}=   {value:.12e}")
    if done:
        lines.append("DONE")
    return "\n".join(lines) + "\n"


def label(k):
    return f"{STATES[k - 1]}>{STATES[k]}"


# cells and sequence

def test_adders_come_from_the_library():
    assert comparison.adder_cells() == ["wufas__fa26_1", "wufas__fa28_1", "wufas__fa13_1", "sky130_fd_sc_hd__fa_1"]
    assert [comparison.short_name(cell) for cell in comparison.adder_cells()] == ["fa26", "fa28", "fa13", "fa_1"]


def test_a_new_adder_joins_by_itself(monkeypatch):
    cells = dict(library.CELLS)
    cells["wufas__fa10_1"] = library.CellSpec("wufas__fa10_1", ("A", "B", "CIN"),
                                              (library.FA_SUM, library.FA_COUT))
    monkeypatch.setattr(comparison, "CELLS", cells)
    assert "wufas__fa10_1" in comparison.adder_cells()
    assert "wufas__inv_1" not in comparison.adder_cells()


def test_missing_netlist_fails(tmp_path):
    netlists(tmp_path, ["wufas__fa26_1", "wufas__fa28_1", "wufas__inv_1"])
    with pytest.raises(ComparisonError, match="wufas__fa13_1"):
        comparison.load_adders(tmp_path)


def test_study_stops_on_a_missing_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlists(tmp_path, ["wufas__fa26_1", "wufas__fa28_1", "wufas__inv_1", "sky130_fd_sc_hd__fa_1"])
    assert comparison.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out"), "--supplies", "1.8"]) == 1
    assert "wufas__fa13_1" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_changes_name_inputs_and_outputs():
    inputs, outputs = comparison.changes("011", "100")
    assert inputs == [("A", "rise"), ("B", "fall"), ("CIN", "fall")]
    assert outputs == [("SUM", "rise"), ("COUT", "fall")]
    assert comparison.changes("001", "010")[1] == []


@pytest.mark.parametrize("pin", comparison.INPUTS)
def test_pwl_is_inverted_data_one_vector_per_period(pin):
    numbers = [float(word) for word in comparison.pwl(pin, STATES, PERIOD, VDD).replace("+", " ").split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert times == sorted(times)
    index = comparison.INPUTS.index(pin)
    for k, state in enumerate(STATES):
        middle = (k + 0.5) * PERIOD
        before = max(n for n, t in enumerate(times) if t <= middle)
        assert levels[before] == (0.0 if state[index] == "1" else VDD), (k, state)
    edges = [t for t in times[1:] if round(t / PERIOD) * PERIOD != pytest.approx(t, abs=1e-15)]
    assert all(t - round(t / PERIOD) * PERIOD == pytest.approx(comparison.EDGE) for t in edges)


# deck

@pytest.mark.parametrize("vdd", comparison.SUPPLIES)
def test_deck_holds_every_cell_at_its_period(tmp_path, vdd):
    adders = comparison.load_adders(netlists(tmp_path))
    driver = (tuple(PORTS["wufas__inv_1"].split()), tmp_path / "wufas__inv_1.spice")
    period = comparison.PERIODS[vdd]
    text = comparison.deck(adders, vdd, period, driver)
    lines = text.splitlines()
    assert lines[0].startswith("* ") and ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in lines
    assert f"tran {period / comparison.STEPS:.6g} {57 * period:.12g}" in lines
    for short in ("fa28", "fa13", "fa_1"):
        assert f"vdd_{short} vpwr_{short} 0 {vdd:g}" in lines
        for pin in ("a", "b", "cin"):
            assert f"xd{pin}_{short} {pin}n {pin}_{short} 0 vpwr_{short} wufas__inv_1" in lines
        assert f"xlsum_{short} sum_{short} sumload_{short} 0 vpwr_load wufas__inv_1" in lines
        assert f"xlcout_{short} cout_{short} coutload_{short} 0 vpwr_load wufas__inv_1" in lines
    assert f"xfa28 a_fa28 b_fa28 cin_fa28 cout_fa28 sum_fa28 0 vpwr_fa28 wufas__fa28_1" in lines
    assert (f"xfa_1 a_fa_1 b_fa_1 cin_fa_1 0 0 vpwr_fa_1 vpwr_fa_1 cout_fa_1 sum_fa_1 "
            f"sky130_fd_sc_hd__fa_1") in lines
    # fa13's X from its power-up level, taken by the session's first analysis
    assert ".ic v(xfa13.x)={xic_fa13}" in lines
    assert lines.index("op") < lines.index("reset") < lines.index(next(l for l in lines if l.startswith("tran ")))
    assert f"vload vpwr_load 0 {vdd:g}" in lines and "set num_threads=1" in lines


def test_deck_takes_a_floating_level_from_the_library(adders):
    driver = (tuple(PORTS["wufas__inv_1"].split()), adders[0].netlist)
    known = library.Floating("X", level=lambda state, vdd: 0.2 * vdd if not any(state.values()) else 1.0)
    adders = [adders[0], dataclasses.replace(adders[1], floating=known)]
    lines = comparison.deck(adders, 1.2, 100e-9, driver).splitlines()
    assert ".param xic_fa13=0.24" in lines and "op" not in lines


def test_plan_names_the_raw_variables(adders):
    plan = comparison.plan(adders, VDD, PERIOD)
    assert len(plan["vectors"]) == 57 and plan["period_s"] == PERIOD and plan["edge_s"] == comparison.EDGE
    assert plan["cells"]["fa28"] == {"cell": "wufas__fa28_1",
                                     "inputs": {"A": "v(a_fa28)", "B": "v(b_fa28)", "CIN": "v(cin_fa28)"},
                                     "outputs": {"SUM": "v(sum_fa28)", "COUT": "v(cout_fa28)"},
                                     "supply": "i(vdd_fa28)"}


def raw(path, names, count=None):
    count = len(names) if count is None else count
    header = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {count}",
              "No. Points: 1", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + bytes(8 * count))
    return path


def test_raw_variables_against_the_plan(tmp_path, adders):
    plan = comparison.plan(adders, VDD, PERIOD)
    names = ["time"] + [name for cell in plan["cells"].values()
                        for name in [*cell["inputs"].values(), *cell["outputs"].values(), cell["supply"]]]
    comparison.check_plan(plan, comparison.raw_variables(raw(tmp_path / "good.raw", names)))
    with pytest.raises(ComparisonError, match="i\\(vdd_fa13\\)"):
        comparison.check_plan(plan, comparison.raw_variables(raw(tmp_path / "short.raw", names[:-1])))


@pytest.mark.parametrize("case", ["missing", "count", "text"])
def test_garbled_raw_file_fails(tmp_path, case):
    path = tmp_path / "comparison.raw"
    if case == "count":
        raw(path, ["time", "v(a_fa28)"], count=3)
    elif case == "text":
        path.write_text("Title: t\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(ComparisonError):
        comparison.raw_variables(path)


# log

def test_complete_log_gives_every_figure(adders):
    result = comparison.results(log(adders), adders, VDD, PERIOD)
    fa28 = result["cells"]["fa28"]
    assert fa28["delay_s"] == pytest.approx(200e-12)
    assert fa28["power_w"] == pytest.approx(1.8e-6)
    assert fa28["energy_per_transition_j"] == pytest.approx(1.8e-6 * PERIOD)
    assert fa28["pdp_j"] == pytest.approx(200e-12 * 1.8e-6)
    assert fa28["static_current_a"] == pytest.approx(2e-9)
    assert fa28["area_um2"] == pytest.approx(9.2 * 2.72) and fa28["pfet"] == "pfet_01v8"
    assert result["cells"]["fa13"]["floating"]["powerup"] == pytest.approx(0.2717)
    assert fa28["settle_s"] == pytest.approx(400e-12)


def test_worst_delay_names_its_transition(adders):
    k = STATES.index("100", 5)
    text = log(adders, {f"to_{k}_fa28_sum": k * PERIOD + 900e-12})
    fa28 = comparison.results(text, adders, VDD, PERIOD)["cells"]["fa28"]
    assert fa28["delay_s"] == pytest.approx(840e-12)
    assert fa28["worst"] == {"transition": label(k), "output": "SUM", "edge": "rise"}


def test_delay_starts_at_the_earliest_input(adders):
    # 011 > 100 moves all three inputs
    k = next(k for k in range(1, 57) if label(k) == "011>100")
    text = log(adders, {f"ti_{k}_fa28_b": k * PERIOD + 10e-12, f"to_{k}_fa28_cout": k * PERIOD + 900e-12})
    assert comparison.results(text, adders, VDD, PERIOD)["cells"]["fa28"]["delay_s"] == pytest.approx(890e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_in_either_order(order):
    delays = [(3.1e-10, "000>001", "SUM", "rise"), (5.2e-10, "011>100", "COUT", "fall"),
              (4.9e-10, "101>110", "SUM", "fall")][::order]
    assert comparison.largest(delays, "delay") == (5.2e-10, "011>100", "COUT", "fall")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_static_current_in_either_order(order):
    currents = [(1.2e-9, "000"), (5.7e-5, "111"), (4.1e-6, "110")][::order]
    assert comparison.largest(currents, "static current") == (5.7e-5, "111")


def test_output_that_never_crosses_is_named(adders):
    k = STATES.index("111")
    text = log(adders, {f"to_{k}_fa13_sum": None})
    fa13 = comparison.results(text, adders, VDD, PERIOD)["cells"]["fa13"]
    assert fa13["no_crossing"] == [f"{label(k)} SUM rise"]
    assert fa13["delay_s"] is None and fa13["pdp_j"] is None


def test_input_that_never_crosses_fails(adders):
    with pytest.raises(ComparisonError, match="input A"):
        comparison.results(log(adders, {f"ti_{STATES.index('100')}_fa28_a": None}), adders, VDD, PERIOD)


@pytest.mark.parametrize("high, level, ok", [(True, 0.9 * VDD + 1e-3, True), (True, 0.9 * VDD - 1e-3, False),
                                             (False, 0.1 * VDD - 1e-3, True), (False, 0.1 * VDD + 1e-3, False)])
def test_settle_bound_at_ten_percent(high, level, ok):
    assert comparison.settled(level, high, VDD) is ok


def test_unsettled_output_is_reported(adders):
    k = STATES.index("011")
    text = log(adders, {f"lv_{k}_fa13_cout": 0.9 * VDD - 1e-3})
    result = comparison.results(text, adders, VDD, PERIOD)
    assert comparison.unsettled(result) == [f"fa13 {label(k)} COUT {0.9 * VDD - 1e-3:.4g} V"]
    assert result["cells"]["fa13"]["settle_s"] == PERIOD


@pytest.mark.parametrize("offset, ok", [(0.9e-3, True), (1.1e-3, False)])
def test_floating_net_must_start_at_its_power_up_level(adders, offset, ok):
    text = log(adders, start=0.2717 + offset)
    if ok:
        comparison.results(text, adders, VDD, PERIOD)
    else:
        with pytest.raises(ComparisonError, match="power-up"):
            comparison.results(text, adders, VDD, PERIOD)


def test_missing_start_level_fails(adders):
    text = log(adders).replace("start fa13 0.2717\n", "")
    with pytest.raises(ComparisonError, match="start"):
        comparison.results(text, adders, VDD, PERIOD)


def garble(text, name, replacement):
    lines = [line for line in text.splitlines() if not line.startswith(name + " ")]
    if replacement is not None:
        lines.insert(0, replacement)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case", ["empty", "unfinished", "missing", "twice", "word", "timestep"])
def test_missing_or_garbled_log_fails(adders, case):
    text = log(adders)
    name = "is_3_fa28"
    if case == "empty":
        text = ""
    elif case == "unfinished":
        text = log(adders, done=False)
    elif case == "missing":
        text = garble(text, name, None)
    elif case == "twice":
        text = garble(text, name, f"{name} = 1e-9") + f"{name}                =   -2e-09\n"
    elif case == "word":
        text = garble(text, name, f"{name}            =   nan")
    else:
        text = "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-21: trouble with node\n" + text
    with pytest.raises(ComparisonError):
        comparison.results(text, adders, VDD, PERIOD)


# results, area, flavour

def test_area_from_the_lef(tmp_path):
    assert comparison.lef_area(comparison.OUR_LEF, "wufas__fa13_1") == pytest.approx(12.42 * 5.44)
    with pytest.raises(ComparisonError):
        comparison.lef_area(comparison.OUR_LEF, "wufas__fa99_1")
    with pytest.raises(ComparisonError):
        comparison.lef_area(tmp_path / "none.lef", "wufas__fa28_1")


def test_pfet_flavour(tmp_path):
    netlists(tmp_path, ["sky130_fd_sc_hd__fa_1"], pfet="pfet_01v8_hvt")
    assert comparison.pfet_flavour(tmp_path / "sky130_fd_sc_hd__fa_1.spice") == "pfet_01v8_hvt"
    (tmp_path / "nmos.spice").write_text(".subckt n A\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(ComparisonError):
        comparison.pfet_flavour(tmp_path / "nmos.spice")


# cross-check

def test_cross_check_calls_the_waveform_reader(monkeypatch, tmp_path):
    seen = []
    reader = types.ModuleType("wufas.study.waveforms")
    reader.check = seen.append
    monkeypatch.setitem(sys.modules, "wufas.study.waveforms", reader)
    monkeypatch.setattr("wufas.study.waveforms", reader, raising=False)
    comparison.cross_check(tmp_path)
    assert seen == [tmp_path]


def test_nothing_measured_fails():
    with pytest.raises(ComparisonError):
        comparison.largest([], "delay")
