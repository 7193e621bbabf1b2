"""Liberty figures against a second simulation and hand calculations, at one point each."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from wufas import characterize, liberty
from wufas.study import xbench

ROOT = Path(__file__).parent.parent
TYPICAL = ROOT / "lib" / "wufas__tt_025C_1v80.lib"


def cell_block(name):
    text = TYPICAL.read_text()
    match = re.search(rf'\n  cell \("{name}"\) \{{(.*?)\n  \}}', text, re.S)
    assert match, f"{name} is not in {TYPICAL}"
    return match.group(1)


def test_fa28_arc_against_a_second_deck():
    # benches/check_fa28_arc.sp is written by hand, apart from the characteriser
    netlist = ROOT / "build" / "extracted" / "wufas__fa28_1.spice"
    assert netlist.is_file(), "run signoff extract first"
    log = subprocess.run(["ngspice", "-b", "benches/check_fa28_arc.sp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300).stdout
    measured = {name: float(value) * 1e9
                for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)}
    for name in ("sum_fall", "sum_slew", "cout_rise", "cout_slew"):
        assert name in measured, f"{name} missing from the deck's log"

    arcs = {(out, cond): tables for pin, out, cond, tables in liberty.read_delays(TYPICAL)["wufas__fa28_1"]
            if pin == "A"}
    point = (2, 2)   # slew 0.1225 ns, load 5.477 fF
    table = lambda out, kind: arcs[(out, "B&!CIN")][kind][point[0]][point[1]]
    pairs = [("sum_fall", table("SUM", "cell_fall")), ("sum_slew", table("SUM", "fall_transition")),
             ("cout_rise", table("COUT", "cell_rise")), ("cout_slew", table("COUT", "rise_transition"))]
    for name, value in pairs:
        assert value == pytest.approx(measured[name], rel=0.03), name


def test_inverter_input_capacitance_against_gate_area():
    # oxide and overlap figures as the kit's tt models give them (ngspice showmod)
    eps_ox = 3.9 * 8.854e-3           # fF/um
    cox_n = eps_ox / 4.148e-3         # fF/um2
    cox_p = eps_ox / 4.23e-3
    overlap_n = 2 * 0.2449            # cgso + cgdo, fF/um
    overlap_p = 2 * (0.0525 + 0.0095)  # cgso + cgdo + cgsl + cgdl
    wn, wp, length = 0.655, 0.97, 0.15
    hand = cox_n * wn * length + cox_p * wp * length + overlap_n * wn + overlap_p * wp
    assert hand == pytest.approx(2.45, abs=0.01)

    block = cell_block("wufas__inv_1")
    pin = re.search(r'pin \("A"\) \{(.*?)\}', block, re.S).group(1)
    table = float(re.search(r"\bcapacitance : ([\d.eE+-]+);", pin).group(1)) * 1000
    # the Miller share of the gate-drain overlap adds up to 0.2 fF
    assert table == pytest.approx(hand, rel=0.15)


def test_inverter_edge_energy_against_its_load():
    block = cell_block("wufas__inv_1")
    rise = re.search(r'rise_power \("energy_5x5"\) \{\s*index_2 \("([^"]+)"\);\s*values \((.*?)\);', block, re.S)
    loads = [float(v) for v in rise.group(1).split(",")]
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', rise.group(2))]
    load, internal = loads[-1], rows[0][-1]     # fastest input, largest load
    vdd = 1.8
    charged = load * vdd * vdd                   # pJ the supply gives the load on a rising edge
    total = internal + charged
    # internal energy is a small share at the largest load; a half C V^2 or a
    # swapped edge would put the ratio near 0.5 or far above 1
    assert 1.0 <= total / charged <= 1.15


def test_xbench_with_ideal_capacitors_against_charge_sharing(tmp_path):
    # the X bench with 10 fF capacitors in place of the leaf
    bench = (ROOT / "benches" / "xbench.sp").read_text().splitlines()
    deck = [bench[0], ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
            ".subckt wufas__mcap IN X", "C1 IN X 10f", ".ends", *bench[1:]]
    (tmp_path / "ideal.sp").write_text("\n".join(deck) + "\n")
    log = subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    level = {name: float(value) for name, value in re.findall(r"^(x_\d{3})\s+=\s+(\S+)", log, re.M)}
    assert {"x_000", "x_100", "x_110"} <= set(level), "the deck printed no X levels"

    # gate of the majority inverter on X, by hand: one 2.0/0.15 nfet and four
    # 0.42/0.15 pfets, oxide and overlap figures as in the inverter check above
    eps_ox = 3.9 * 8.854e-3
    gate = (eps_ox / 4.148e-3 * 2.0 * 0.15 + 2 * 0.2449 * 2.0
            + 4 * (eps_ox / 4.23e-3 * 0.42 * 0.15 + 2 * 0.062 * 0.42))
    assert gate == pytest.approx(5.75, abs=0.01)
    c, vdd, x0 = 10.0, 1.8, level["x_000"]
    one = x0 + c * vdd / (3 * c + gate)
    two = x0 + 2 * c * vdd / (3 * c + gate)
    assert level["x_100"] == pytest.approx(one, rel=0.05)
    assert level["x_110"] == pytest.approx(two, rel=0.05)


def test_fa13_level_table_against_an_operating_point(tmp_path):
    # the level bench's figures at tt 1.8 V against a power-up operating point at 000
    deck = ["* fa13 at 000, tt 1.8 V",
            ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
            f".include {ROOT / 'cells' / 'wufas__mcap.spice'}",
            f".include {ROOT / 'cells' / 'wufas__fa13_1.spice'}",
            "vdd vpwr 0 1.8", "xdut 0 0 0 cout sum 0 vpwr wufas__fa13_1",
            ".control", "set num_threads=1", "op", "let idd = -i(vdd) * 1e6",
            "print idd v(cout)", ".endc", ".end"]
    (tmp_path / "op.sp").write_text("\n".join(deck) + "\n")
    log = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    measured = {name: float(value) for name, value in re.findall(r"^(idd|v\(cout\))\s+=\s+(\S+)", log, re.M)}
    assert set(measured) == {"idd", "v(cout)"}, "the operating point printed nothing"

    table = (ROOT / "doc" / "majority_levels.rst").read_text()
    block = table[table.index("wufas__fa13_1"):]
    row = re.search(r"\* - tt_025C_1v80\n((?:     - .*\n){7})", block).group(1)
    sum_low, sum_high, cout_low, cout_high, idd_000, idd_111, idd_other = (
        float(line.split("-", 1)[1].split()[0]) for line in row.splitlines())
    assert measured["idd"] == pytest.approx(idd_000, rel=0.05)
    # the table holds the highest low over every visit, so 000 sits at or under it
    assert measured["v(cout)"] <= cout_low + 0.005
    assert measured["v(cout)"] == pytest.approx(cout_low, abs=0.005)


def test_end_slice_carry_capacitance_against_its_netlist():
    # the carry line carries no device, so its pin capacitance is the sum of
    # the extracted capacitors on CARRY
    netlist = ROOT / "build" / "extracted" / "wufas__end.spice"
    assert netlist.is_file(), "run signoff extract first"
    total = sum(float(value) for nodes, value in
                re.findall(r"^C\S*\s+(\S+\s+\S+)\s+(\S+)", netlist.read_text(), re.M)
                if "CARRY" in nodes.split())
    assert total > 0, "no capacitor on CARRY in the extracted netlist"
    block = cell_block("wufas__end")
    liberty_pf = float(re.search(r'pin \("CARRY"\).*?\bcapacitance : (\S+);', block, re.S).group(1))
    assert liberty_pf * 1e-12 == pytest.approx(total, rel=0.01)


def fresh_fa13_op(tmp_path, inputs, probe):
    """One value from a fresh session's operating point of fa13 at tt 1.8 V.

    X has no DC path, so ngspice falls back to its own power-up ramp, which
    leaves X at its level for these inputs.
    """
    netlist = ROOT / "build" / "extracted" / "wufas__fa13_1.spice"
    assert netlist.is_file(), "run signoff extract first"
    levels = [1.8 * int(bit) for bit in inputs]
    deck = tmp_path / "op.sp"
    deck.write_text("\n".join([
        f"* fa13 operating point in a fresh session, inputs {inputs}",
        f".lib {os.environ['PDK_ROOT']}/{characterize.MODELS} tt",
        f".include {netlist}", ".temp 25",
        "vdd VPWR 0 1.8", "vss VGND 0 0",
        f"va A 0 {levels[0]}", f"vb B 0 {levels[1]}", f"vc CIN 0 {levels[2]}",
        "xdut A B CIN COUT SUM VGND VPWR wufas__fa13_1",
        ".control", "set num_threads=1", "op", f"print {probe}", ".endc", ".end", ""]))
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300).stdout
    match = re.search(rf"{re.escape(probe)} = (\S+)", log)
    assert match, f"the operating point printed no {probe}"
    return float(match.group(1))


def test_fa13_powerup_level_against_ngspices_own_operating_point(tmp_path):
    # the characteriser ramps supply and inputs from 0 V in one session
    netlist = ROOT / "build" / "extracted" / "wufas__fa13_1.spice"
    job = characterize.Job("wufas__fa13_1", "tt_025C_1v80", netlist, tmp_path / "job", os.environ["PDK_ROOT"])
    ramped = job.powerup()[(1, 1, 0)]
    assert ramped == pytest.approx(fresh_fa13_op(tmp_path, "110", "v(xdut.x)"), abs=0.005)


@pytest.mark.parametrize("inputs, when", [("000", "!A&!B&!CIN"), ("111", "A&B&CIN")])
def test_fa13_static_current_against_a_fresh_operating_point(inputs, when, tmp_path):
    # signoff leaves these states out of its leakage check, because its DC
    # operating point loses X
    fresh_nw = abs(fresh_fa13_op(tmp_path, inputs, "i(vdd)")) * 1.8 * 1e9
    block = cell_block("wufas__fa13_1")
    table = re.search(rf'leakage_power \(\) \{{\s*value : (\S+);\s*when : "{re.escape(when)}";', block)
    assert table, f"no leakage for {when}"
    assert float(table.group(1)) == pytest.approx(fresh_nw, rel=0.05)


def test_fa13_margin_against_a_dc_threshold_and_the_power_up_levels(tmp_path):
    # the margin bench without mismatch, at tt 1.8 V
    netlist = ROOT / "build" / "extracted" / "wufas__fa13_1.spice"
    assert netlist.is_file(), "run signoff extract first"
    bench = (ROOT / "benches" / "margin_fa13.sp").read_text().splitlines()
    deck = [bench[0], ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 25",
            f".include {netlist}", *bench[1:]]
    (tmp_path / "bench.sp").write_text("\n".join(deck) + "\n")
    log = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    (tmp_path / "bench.log").write_text(log)
    levels = xbench.read_levels(log, xbench.NAMES + xbench.RAMP_NAMES)
    assert xbench.main(["--ramp", str(tmp_path / "bench.log")]) == 0
    bench_margin = 1000 * xbench.margin(levels)

    # The copy has the drawn sizes, two 1.0 um nfet fingers and not one of
    # 2.0 um, because the kit's models are binned by width and one 2.0 um nfet
    # puts the threshold about 13 mV lower.
    inverter = ["* majority inverter alone, DC threshold",
                ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 25",
                "vvpwr vpwr 0 1.8", "vx x 0 0",
                "xna coutn x 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                "xnb coutn x 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                "xpa coutn x p1 vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
                "xpb p1 x p2 vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
                "xpc p2 x p3 vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
                "xpd p3 x vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
                ".control", "set num_threads=1", "dc vx 0 1.8 0.1m",
                "meas dc vth find v(x) when v(coutn)=0.9", ".endc", ".end"]
    (tmp_path / "inverter.sp").write_text("\n".join(inverter) + "\n")
    log = subprocess.run(["ngspice", "-b", "inverter.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    found = re.search(r"^vth\s+=\s+(\S+)", log, re.M)
    assert found, "the DC sweep printed no threshold"
    threshold = float(found.group(1))
    assert levels["vth"] == pytest.approx(threshold, abs=0.002)

    # X1 and X2 from the characteriser's power-up table, a ramp per state
    table = (ROOT / "doc" / "characterisation.rst").read_text()
    power_up = {state: float(volts) for state, volts in re.findall(r"^([01]{3})\s+(\S+) V\s+\S+ V$", table, re.M)}
    assert len(power_up) == 8, "the power-up table has not 8 rows"
    low = max(power_up[state] for state in xbench.ONE_HIGH)
    high = min(power_up[state] for state in xbench.TWO_HIGH)
    hand = 1000 * min(threshold - low, high - threshold)
    assert bench_margin == pytest.approx(hand, abs=5.0)
