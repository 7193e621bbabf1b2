import json
import math
import random
import re
import shutil
import subprocess
from array import array
from pathlib import Path

import pytest

from wufas.study import waveforms
from wufas.study.waveforms import WaveformError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "waveforms"

VDD = 1.8
PERIOD = 1e-9
PS = 1e-12
IDLE_A = 10e-6      # steady supply current
PULSE_A = 200e-6    # peak of a 200 ps triangle in every window

# raw names and the spelling the plan uses for them
CELLS = {
    "fa28": {"delays": {"SUM": 100 * PS, "COUT": 80 * PS},
             "raw": ["a_fa28", "v(b_fa28)", "v(cin_fa28)", "v(sum_fa28)", "cout_fa28", "i(vdd_fa28)"],
             "plan": ["v(A_FA28)", "b_fa28", "v(cin_fa28)", "sum_fa28", "v(cout_fa28)", "vdd_fa28#branch"]},
    "fa13": {"delays": {"SUM": 140 * PS, "COUT": 60 * PS},
             "raw": ["a_fa13", "b_fa13", "cin_fa13", "sum_fa13", "cout_fa13", "vdd_fa13#branch"],
             "plan": ["a_fa13", "b_fa13", "cin_fa13", "sum_fa13", "cout_fa13", "i(vdd_fa13)"]},
}


def every_transition():
    """000, then every ordered pair of distinct vectors once, back to 000."""
    unused = {vector: [other for other in range(8) if other != vector] for vector in range(8)}
    stack, circuit = [0], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop())
        else:
            circuit.append(stack.pop())
    return [format(vector, "03b") for vector in reversed(circuit)]


VECTORS = every_transition()


def write_raw(path, names, columns, ascii=False):
    """A raw file laid out as ngspice writes one."""
    count = len(columns[0])
    lines = ["Title: * synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if ascii:
        lines.append("Values:")
        for point in range(count):
            lines.append(f" {point}\t{columns[0][point]:.15e}")
            lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
            lines.append("")
        Path(path).write_text("\n".join(lines) + "\n")
        return
    lines.append("Binary:")
    values = array("d", [column[point] for point in range(count) for column in columns])
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + values.tobytes())


def pwl(points, times):
    """A piecewise linear waveform sampled at times."""
    values, index = [], 0
    for moment in times:
        while index + 1 < len(points) and points[index + 1][0] <= moment:
            index += 1
        if index + 1 == len(points) or moment <= points[index][0]:
            values.append(points[index][1])
            continue
        (start, low), (stop, high) = points[index], points[index + 1]
        values.append(low + (high - low) * (moment - start) / (stop - start))
    return values


def edges(bits, centres):
    """Ramps of 40 ps through the 50% point at each centre where the bit changes."""
    points = [(0.0, VDD * bits[0])]
    for step in range(1, len(bits)):
        if bits[step] != bits[step - 1]:
            centre = centres[step]
            points += [(centre - 20 * PS, VDD * bits[step - 1]), (centre + 20 * PS, VDD * bits[step])]
    return points


def synthetic(folder, delays=None, scale=None, ascii=False, tweak=None, skew=None):
    """A comparison folder whose figures are known exactly.

    delays maps (cell, transition) to a delay for both outputs of that
    transition, skew maps (cell, input, transition) to a shift of that input's
    edge, scale maps (cell, quantity) to a factor on the results.json figure,
    and tweak(names, columns) may spoil the raw data before it is written.
    """
    delays, scale, skew = delays or {}, scale or {}, skew or {}
    folder.mkdir(parents=True, exist_ok=True)
    stop = len(VECTORS) * PERIOD
    grid = [step * 25 * PS for step in range(int(round(stop / (25 * PS))) + 1)]
    inputs_at = [step * PERIOD + 70 * PS for step in range(len(VECTORS))]
    bits = {pin: [int(vector[index]) for vector in VECTORS] for index, pin in enumerate(waveforms.INPUTS)}
    bits["SUM"] = [waveforms.full_adder(vector)["SUM"] for vector in VECTORS]
    bits["COUT"] = [waveforms.full_adder(vector)["COUT"] for vector in VECTORS]

    shapes, expected = {}, {}
    for key, cell in CELLS.items():
        for pin in waveforms.INPUTS:
            shapes[(key, pin)] = edges(bits[pin], [moment + skew.get((key, pin, step), 0.0)
                                                   for step, moment in enumerate(inputs_at)])
        worst = 0.0
        for pin in waveforms.OUTPUTS:
            each = [delays.get((key, step), cell["delays"][pin]) for step in range(len(VECTORS))]
            shapes[(key, pin)] = edges(bits[pin], [moment + delay for moment, delay in zip(inputs_at, each)])
            worst = max([worst] + [each[step] for step in range(1, len(VECTORS))
                                   if bits[pin][step] != bits[pin][step - 1]])
        current = [(0.0, -IDLE_A)]
        for step in range(len(VECTORS)):
            begin = step * PERIOD + 50 * PS
            current += [(begin, -IDLE_A), (begin + 100 * PS, -IDLE_A - PULSE_A), (begin + 200 * PS, -IDLE_A)]
        shapes[(key, "supply")] = current
        charge = IDLE_A * PERIOD + PULSE_A * 100 * PS
        expected[key] = {"delay_s": worst, "power_w": VDD * charge / PERIOD}

    times = sorted(set(grid) | {moment for shape in shapes.values() for moment, _ in shape})
    names, columns = ["time"], [times]
    plan_cells, results = {}, {}
    for key, cell in CELLS.items():
        names += cell["raw"]
        columns += [pwl(shapes[(key, pin)], times) for pin in (*waveforms.INPUTS, *waveforms.OUTPUTS, "supply")]
        a, b, cin, sum_, cout, supply = cell["plan"]
        plan_cells[key] = {"cell": f"wufas__{key}_1", "inputs": {"A": a, "B": b, "CIN": cin},
                           "outputs": {"SUM": sum_, "COUT": cout}, "supply": supply}
        results[key] = {quantity: value * scale.get((key, quantity), 1.0)
                        for quantity, value in expected[key].items()}
        results[key]["worst"] = {}
    if tweak:
        tweak(names, columns)

    write_raw(folder / "comparison.raw", names, columns, ascii=ascii)
    (folder / "plan.json").write_text(json.dumps({"supply": VDD, "period_s": PERIOD, "edge_s": 40 * PS,
                                                  "vectors": VECTORS, "cells": plan_cells}))
    (folder / "results.json").write_text(json.dumps({"supply": VDD, "cells": results}))
    return expected


def test_vectors_cover_every_transition():
    pairs = set(zip(VECTORS, VECTORS[1:]))
    assert len(VECTORS) == 57 and VECTORS[0] == VECTORS[-1] == "000" and len(pairs) == 56


@pytest.mark.parametrize("ascii", [False, True])
def test_figures_from_the_waveforms(tmp_path, ascii):
    expected = synthetic(tmp_path, ascii=ascii)
    rows = waveforms.check(tmp_path)
    assert len(rows) == 4
    for row in rows:
        assert row["raw"] == pytest.approx(expected[row["cell"]][row["quantity"]], rel=1e-9)


@pytest.mark.parametrize("quantity", ["delay_s", "power_w"])
@pytest.mark.parametrize("factor, passes", [(1.0098, True), (1.0102, False), (0.9902, True), (0.9898, False)])
def test_one_percent_limit(tmp_path, quantity, factor, passes):
    synthetic(tmp_path, scale={("fa13", quantity): factor})
    if passes:
        waveforms.check(tmp_path)
        return
    with pytest.raises(WaveformError, match="1 of 4 figures differ by more than 1.0%") as failure:
        waveforms.check(tmp_path)
    assert "MISS" in str(failure.value) and "fa28" in str(failure.value)


@pytest.mark.parametrize("first, last", [(300 * PS, 250 * PS), (250 * PS, 300 * PS)])
def test_worst_delay_in_either_order(tmp_path, first, last):
    synthetic(tmp_path, delays={("fa28", 1): first, ("fa28", 56): last})
    waveforms.check(tmp_path)
    worst = waveforms.figures(waveforms.read_raw(tmp_path / "comparison.raw"),
                              waveforms.read_plan(tmp_path / "plan.json"))["fa28"]["worst"]
    assert worst["delay_s"] == pytest.approx(300 * PS, rel=1e-9)
    assert worst["transition"] == (1 if first > last else 56)


# a transition where A and B both change
BOTH = next(step for step in range(1, len(VECTORS))
            if VECTORS[step][0] != VECTORS[step - 1][0] and VECTORS[step][1] != VECTORS[step - 1][1])


@pytest.mark.parametrize("early", ["A", "B"])
def test_earliest_input_in_either_order(tmp_path, early):
    synthetic(tmp_path, delays={("fa28", BOTH): 300 * PS}, skew={("fa28", early, BOTH): -30 * PS},
              scale={("fa28", "delay_s"): 330 / 300})
    rows = waveforms.check(tmp_path)
    assert rows[0]["raw"] == pytest.approx(330 * PS, rel=1e-9)


def test_last_output_crossing_counts(tmp_path):
    # both outputs of fa28 touch their new level early in transition 1 (000 to 111) and come back
    def glitch(names, columns):
        for name in ("v(sum_fa28)", "cout_fa28"):
            column = names.index(name)
            columns[column] = [VDD if PERIOD + 100 * PS <= moment <= PERIOD + 125 * PS else value
                               for moment, value in zip(columns[0], columns[column])]
    assert VECTORS[:2] == ["000", "111"]
    synthetic(tmp_path, delays={("fa28", 1): 300 * PS}, tweak=glitch)
    rows = waveforms.check(tmp_path)
    assert rows[0]["raw"] == pytest.approx(300 * PS, rel=1e-9)


def test_output_ahead_of_its_input_fails(tmp_path):
    synthetic(tmp_path, delays={("fa13", 2): -30 * PS})
    with pytest.raises(WaveformError, match="before its input in transition 2 "):
        waveforms.check(tmp_path)


def test_stop_time_rounding_is_allowed(tmp_path):
    def round_down(names, columns):
        columns[0][-1] *= 1 - 1e-12
    synthetic(tmp_path, tweak=round_down)
    waveforms.check(tmp_path)


def test_power_leaves_out_the_first_period(tmp_path):
    def early_spike(names, columns):
        supply = names.index("i(vdd_fa28)")
        columns[supply] = [value - 1e-3 if moment < 0.9 * PERIOD else value
                           for moment, value in zip(columns[0], columns[supply])]
    synthetic(tmp_path, tweak=early_spike)
    waveforms.check(tmp_path)


def test_cli(tmp_path, capsys):
    synthetic(tmp_path / "good")
    synthetic(tmp_path / "bad", scale={("fa28", "power_w"): 1.05})
    assert waveforms.main([str(tmp_path / "good")]) == 0
    assert "within 1.0%" in capsys.readouterr().out
    assert waveforms.main([str(tmp_path / "good"), str(tmp_path / "bad")]) == 1
    error = capsys.readouterr().err
    assert re.search(r"fa28\s+power_w\s+raw 5\.4e-05\s+meas 5\.67e-05\s+4\.762%\s+MISS", error)


def spoil_raw(folder, change):
    path = folder / "comparison.raw"
    path.write_bytes(change(path.read_bytes()))


def cut_points(data):
    # ten points of time and twelve signals
    return data[:-8 * 13 * 10]


def garble_header(data):
    return data.replace(b"No. Points:", b"No. Pints:", 1)


def complex_flags(data):
    return data.replace(b"Flags: real", b"Flags: complex", 1)


def drop_binary_line(data):
    return data.replace(b"Binary:\n", b"", 1)


@pytest.mark.parametrize("change, message", [
    (lambda data: b"", "header ends"),
    (lambda data: random.Random(14).randbytes(4096), "header|variable"),
    (cut_points, "cut short"),
    (lambda data: data + b"\0" * 8, "bytes after the last"),
    (garble_header, "unexpected header line"),
    (complex_flags, "only real data"),
    (drop_binary_line, "unexpected header line|header ends"),
])
def test_garbled_raw_fails(tmp_path, change, message):
    synthetic(tmp_path)
    spoil_raw(tmp_path, change)
    with pytest.raises(WaveformError, match=message):
        waveforms.check(tmp_path)


def test_short_ascii_raw_fails(tmp_path):
    synthetic(tmp_path, ascii=True)
    text = (tmp_path / "comparison.raw").read_text()
    (tmp_path / "comparison.raw").write_text(text[:len(text) // 2])
    with pytest.raises(WaveformError, match="cut short"):
        waveforms.check(tmp_path)


def test_waveform_ending_early_fails(tmp_path):
    def cut(names, columns):
        keep = sum(1 for moment in columns[0] if moment < 56.5 * PERIOD)
        columns[:] = [column[:keep] for column in columns]
    synthetic(tmp_path, tweak=cut)
    with pytest.raises(WaveformError, match="before the last window"):
        waveforms.check(tmp_path)


def test_nan_fails(tmp_path):
    def nan(names, columns):
        columns[4][100] = math.nan
    synthetic(tmp_path, tweak=nan)
    with pytest.raises(WaveformError, match="NaN"):
        waveforms.check(tmp_path)


@pytest.mark.parametrize("name", ["v(c_fa28)", "a_fa2", "vdd_fa28"])
def test_missing_variable_fails(tmp_path, name):
    synthetic(tmp_path)
    plan = json.loads((tmp_path / "plan.json").read_text())
    cell = plan["cells"]["fa28"]
    if name.startswith("vdd"):
        cell["supply"] = name
    else:
        cell["inputs"]["A"] = name
    (tmp_path / "plan.json").write_text(json.dumps(plan))
    with pytest.raises(WaveformError, match=re.escape(f"no variable {name}")):
        waveforms.check(tmp_path)


def test_input_edge_outside_its_window_fails(tmp_path):
    # the edge of transition 1 comes 100 ps before its window opens
    def early(names, columns):
        step = 1
        moved = [index for index in range(3) if VECTORS[step][index] != VECTORS[step - 1][index]]
        for index in moved:
            column = columns[1 + index]
            columns[1 + index] = [VDD * int(VECTORS[step][index])
                                  if step * PERIOD - 100 * PS <= moment < (step + 1) * PERIOD else value
                                  for moment, value in zip(columns[0], column)]
    synthetic(tmp_path, tweak=early)
    with pytest.raises(WaveformError, match="no input crosses 0.9 V in transition 1 "):
        waveforms.check(tmp_path)


def test_output_missing_its_window_fails(tmp_path):
    synthetic(tmp_path, delays={("fa13", 10): 1.2 * PERIOD})
    with pytest.raises(WaveformError, match="no crossing, .* in transition 10"):
        waveforms.check(tmp_path)


def test_input_left_at_the_wrong_level_fails(tmp_path):
    synthetic(tmp_path)
    plan = json.loads((tmp_path / "plan.json").read_text())
    plan["vectors"] = [vector[::-1] for vector in VECTORS]
    (tmp_path / "plan.json").write_text(json.dumps(plan))
    with pytest.raises(WaveformError, match="at the end of transition"):
        waveforms.check(tmp_path)


@pytest.mark.parametrize("name, text, message", [
    ("plan.json", None, "cannot read"),
    ("results.json", None, "cannot read"),
    ("comparison.raw", None, "cannot read"),
    ("plan.json", "{\"supply\": 1.8,", "not JSON"),
    ("results.json", "[1, 2]", "results are for None V"),
    ("plan.json", json.dumps({"supply": 1.8, "period_s": 1e-9, "vectors": ["000", "001"]}), "malformed entry"),
    ("results.json", json.dumps({"supply": 1.2, "cells": {}}), "results are for 1.2 V"),
    ("results.json", json.dumps({"supply": 1.8, "cells": {"fa28": {}}}), "results hold cells"),
    ("results.json", json.dumps({"supply": 1.8, "cells": {"fa28": {"delay_s": 0, "power_w": 1e-5},
                                                          "fa13": {"delay_s": 1e-10, "power_w": 1e-5}}}),
     "not a positive number"),
])
def test_missing_or_garbled_files_fail(tmp_path, name, text, message):
    synthetic(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    with pytest.raises(WaveformError, match=message):
        waveforms.check(tmp_path)


@pytest.fixture(scope="module")
def inverters(tmp_path_factory):
    """The inverter deck run once by ngspice, with its log."""
    netlist = ROOT / "build" / "extracted" / "wufas__inv_1.spice"
    assert netlist.is_file(), "run make extract first"
    folder = tmp_path_factory.mktemp("raw-inverters")
    shutil.copy(CASES / "inverters.sp", folder)
    shutil.copy(netlist, folder)
    run = subprocess.run(["ngspice", "-b", "inverters.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    measured = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.M)}
    assert {"d1", "d2", "d3", "d4", "ichain", "qedge"} <= set(measured), "the deck printed no measures"
    return folder, measured


def test_reader_against_ngspice_measures(inverters):
    folder, measured = inverters
    raw = waveforms.read_raw(folder / "inverters.raw")
    starts = waveforms.crossings(raw.time, raw["in"], VDD / 2)
    ends = waveforms.crossings(raw.time, raw["v(out)"], VDD / 2)
    assert len(starts) == len(ends) == 4
    for index, (start, end) in enumerate(zip(starts, ends)):
        assert start[1] != end[1]
        assert end[0] - start[0] == pytest.approx(measured[f"d{index + 1}"], rel=0.01)
    average = waveforms.integrate(raw.time, raw["i(vchain)"], 1e-9, 5e-9) / 4e-9
    assert average == pytest.approx(measured["ichain"], rel=0.01)

    text = waveforms.read_raw(folder / "inverters_ascii.raw")
    assert text.points == raw.points
    assert max(abs(a - b) for a, b in zip(text["out"], raw["out"])) < 1e-12


def test_edge_energy_by_hand(inverters):
    folder, measured = inverters
    raw = waveforms.read_raw(folder / "inverters.raw")
    charge = -waveforms.integrate(raw.time, raw["i(venergy)"], 0.9e-9, 3e-9)
    assert charge == pytest.approx(-measured["qedge"], rel=0.01)

    # Supply charge while Y rises 0 to 1.8 V into 5 fF, by hand:
    #   Q = V (CL + C(Y,VGND) + C(A,VPWR) + 2 (C(Y,A) + Cov,n + Cov,p)) + Cj,n V + Cox,p Wp L (V - |Vt,p|)
    # C(Y,VPWR) hands its charge back to the supply on a rise, and C(Y,A) counts twice because A
    # falls. With the extracted wiring and the kit's tt figures (overlap 0.245 and 0.062 fF/um,
    # drain junction 0.45 fF averaged over the swing, Cox 8.16 fF/um2, |Vt,p| 0.74 V):
    #   1.8 (5 + 0.148 + 0.086 + 2 (0.086 + 0.160 + 0.052)) + 0.45 x 1.8 + 1.03 x 1.06 = 12.4 fC
    # against 13.2 fC simulated, so half or twice the charge falls outside 30%.
    text = (ROOT / "build" / "extracted" / "wufas__inv_1.spice").read_text()
    wire = {frozenset((first, second)): float(value) * 1e15
            for first, second, value in re.findall(r"^C\w+ (\S+) (\S+) (\S+)$", text, re.M)}
    width = {kind: float(value) for kind, value in re.findall(r"sky130_fd_pr__(\w)fet_01v8 .*\bw=(\S+)", text)}
    length = 0.15
    vdd, load = VDD, 5.0
    overlap = 0.2449 * width["n"] + (0.0525 + 0.0095) * width["p"]
    gate_p = 3.9 * 8.854e-3 / 4.23e-3 * width["p"] * length
    hand = (vdd * (load + wire[frozenset(("VGND", "Y"))] + wire[frozenset(("A", "VPWR"))]
                   + 2 * (wire[frozenset(("A", "Y"))] + overlap))
            + 0.45 * vdd + gate_p * (vdd - 0.74))
    assert hand == pytest.approx(12.4, abs=0.1)
    assert charge * 1e15 == pytest.approx(hand, rel=0.3)
