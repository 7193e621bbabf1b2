import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wufas import liberty
from wufas.study import chain

ROOT = Path(__file__).parent.parent
TYPICAL = ROOT / "lib" / "wufas__tt_025C_1v80.lib"

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
ROWS = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]


def table(value):
    rows = ", \\\n".join(f'            "{value}, {value}, {value}"' for _ in SLEWS)
    return rows


def library_text(rise, fall, decoy=(0.9, 0.9), transition=0.08):
    """A Liberty file holding only what the chain study reads."""
    def group(condition, rise_ns, fall_ns):
        kinds = (("cell_rise", rise_ns), ("rise_transition", transition),
                 ("cell_fall", fall_ns), ("fall_transition", transition))
        body = "\n".join(f'        {kind} ("delay_3x3") {{\n          values ( \\\n{table(value)});\n        }}'
                         for kind, value in kinds)
        return (f'      timing () {{\n        related_pin : "CIN";\n        when : "{condition}";\n'
                f'{body}\n      }}')
    return f'''library ("probe") {{
  lu_table_template ("delay_3x3") {{
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("{', '.join(map(str, SLEWS))}");
    index_2 ("{', '.join(map(str, LOADS))}");
  }}
  cell ("wufas__fa28_1") {{
    pin ("CIN") {{
      direction : "input";
      capacitance : 0.0065;
      rise_capacitance : 0.0065;
      fall_capacitance : 0.0065;
    }}
    pin ("COUT") {{
      direction : "output";
{group("!A&B", *decoy)}
{group("A&!B", rise, fall)}
    }}
  }}
}}
'''


def run_main(tmp_path, log_text, lib_text, capsys):
    log = tmp_path / "run.log"
    lib = tmp_path / "probe.lib"
    log.write_text(log_text)
    lib.write_text(lib_text)
    code = chain.main([str(log), str(lib)])
    return code, capsys.readouterr()


def figures(out):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


# interpolation

@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_grid_point_gives_the_table_entry(i, j):
    assert chain.interpolate(SLEWS, LOADS, ROWS, SLEWS[i], LOADS[j]) == pytest.approx(ROWS[i][j])


def test_between_points_is_linear_along_each_index():
    slew = (SLEWS[0] + SLEWS[1]) / 2
    load = (LOADS[1] + LOADS[2]) / 2
    assert chain.interpolate(SLEWS, LOADS, ROWS, slew, LOADS[0]) == pytest.approx(2.5)
    assert chain.interpolate(SLEWS, LOADS, ROWS, SLEWS[0], load) == pytest.approx(2.5)
    assert chain.interpolate(SLEWS, LOADS, ROWS, slew, load) == pytest.approx(4.0)


@pytest.mark.parametrize("slew, load", [
    (SLEWS[0] * 0.999, LOADS[1]), (SLEWS[-1] * 1.001, LOADS[1]),
    (SLEWS[1], LOADS[0] * 0.999), (SLEWS[1], LOADS[-1] * 1.001),
])
def test_point_just_past_an_index_end_is_refused(slew, load):
    with pytest.raises(chain.GridError, match="outside the table's index"):
        chain.interpolate(SLEWS, LOADS, ROWS, slew, load)


# fixed point

def test_fixed_point_of_a_linear_transition():
    # output slew 0.05 + 0.2 * input slew settles at 0.05 / 0.8
    rows = [[0.05 + 0.2 * slew] * len(LOADS) for slew in SLEWS]
    found = chain.fixed_slew((SLEWS, LOADS, rows), 0.005)
    assert found == pytest.approx(0.0625, abs=1e-5)
    assert chain.interpolate(SLEWS, LOADS, rows, found, 0.005) == pytest.approx(found, abs=1e-5)


def test_fixed_point_outside_the_table_is_refused():
    rows = [[1.5 * slew + 0.05] * len(LOADS) for slew in SLEWS]
    with pytest.raises(chain.GridError):
        chain.fixed_slew((SLEWS, LOADS, rows), 0.005)


def test_fixed_point_of_the_typical_carry_arc():
    delay, slew, load = chain.carry_arc(TYPICAL, "rise")
    transition = liberty.read_table(TYPICAL, "wufas__fa28_1", "COUT", "CIN", "A&!B", "rise_transition")
    assert chain.interpolate(*transition, slew, load) == pytest.approx(slew, abs=1e-5)
    assert load == pytest.approx(liberty.read_capacitance(TYPICAL, "wufas__fa28_1", "CIN", "rise_capacitance")
                                 + chain.WIRING_PF["wufas__fa28_1"])


# the adder of the chain

def test_adder_names_the_cell_read(tmp_path, capsys):
    log = tmp_path / "run.log"
    lib = tmp_path / "probe.lib"
    log.write_text(f"delay_rise_ns = {16 * 0.25}\ndelay_fall_ns = {16 * 1.5}\n")
    lib.write_text(library_text(0.25, 1.5).replace('cell ("wufas__fa28_1")', 'cell ("wufas__fa13_1")'))
    assert chain.main(["--adder", "wufas__fa13_1", str(log), str(lib)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["arc_rise_ns"] == pytest.approx(0.25) and found["ratio_fall"] == pytest.approx(1.0)
    # fa13's own wiring, not fa28's, is added to the load
    assert found["arc_load_rise_ff"] == pytest.approx(6.5 + 1000 * chain.WIRING_PF["wufas__fa13_1"])
    # the same file read for the default adder finds no fa28
    assert chain.main([str(log), str(lib)]) != 0
    assert "no cell wufas__fa28_1" in capsys.readouterr().err


def test_adder_with_no_known_wiring_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("delay_rise_ns = 3.0\ndelay_fall_ns = 3.0\n")
    assert chain.main(["--adder", "wufas__nokit_1", str(log), str(TYPICAL)]) != 0
    assert "no carry wiring" in capsys.readouterr().err


def test_adder_without_a_name_fails(capsys):
    assert chain.main(["--adder"]) == 2


# rise and fall

@pytest.mark.parametrize("rise, fall", [(0.2, 0.3), (0.3, 0.2)])
def test_rise_and_fall_are_each_their_own_arc(tmp_path, capsys, rise, fall):
    log = f"delay_rise_ns = {16 * rise * 1.05}\ndelay_fall_ns = {16 * fall * 0.95}\n"
    code, output = run_main(tmp_path, log, library_text(rise, fall), capsys)
    assert code == 0, output.err
    found = figures(output.out)
    assert found["arc_rise_ns"] == pytest.approx(rise)
    assert found["arc_fall_ns"] == pytest.approx(fall)
    assert found["ratio_rise"] == pytest.approx(1.05, abs=1e-4)
    assert found["ratio_fall"] == pytest.approx(0.95, abs=1e-4)


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_log_lines_in_either_order(tmp_path, capsys, first, second):
    values = {"rise": 4.0, "fall": 6.0}
    log = f"delay_{first}_ns = {values[first]}\ndelay_{second}_ns = {values[second]}\n"
    assert chain.read_delays(log) == values


# what must fail

def test_missing_log_fails(tmp_path, capsys):
    code = chain.main([str(tmp_path / "absent.log"), str(TYPICAL)])
    assert code != 0 and "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text, words", [
    ("delay_rise_ns = 3.0\n", "no line 'delay_fall_ns"),
    ("delay_rise_ns = 3.0\ndelay_fall_ns = nan\n", "not a number"),
    ("delay_rise_ns = 3.0\ndelay_fall_ns = 3.x\n", "not a number"),
    ("delay_rise_ns = 3.0\ndelay_fall_ns = -2.0\n", "must be positive"),
    ("delay_rise_ns = 3.0\ndelay_rise_ns = 3.1\ndelay_fall_ns = 3.0\n", "printed 2 times"),
    ("Error: measure rise failed\n", "no line"),
])
def test_garbled_log_fails(tmp_path, capsys, text, words):
    code, output = run_main(tmp_path, text, library_text(0.2, 0.3), capsys)
    assert code != 0 and words in output.err


def test_missing_liberty_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("delay_rise_ns = 3.0\ndelay_fall_ns = 3.0\n")
    code = chain.main([str(log), str(tmp_path / "absent.lib")])
    assert code != 0 and "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace('when : "A&!B"', 'when : "A&B"'), "no timing group"),
    (lambda text: text.replace("rise_capacitance", "rise_cap"), "no rise_capacitance"),
    (lambda text: text.replace('"0.2, 0.2, 0.2"', '"0.2, 0.2, oops"', 1), "not a number"),
    (lambda text: text.replace('cell ("wufas__fa28_1")', 'cell ("other")'), "no cell wufas__fa28_1"),
    (lambda text: text[: len(text) // 3], "no cell"),
])
def test_garbled_liberty_fails(tmp_path, capsys, damage, words):
    log = "delay_rise_ns = 3.0\ndelay_fall_ns = 3.0\n"
    code, output = run_main(tmp_path, log, damage(library_text(0.2, 0.2)), capsys)
    assert code != 0 and words in output.err


def test_corner_must_be_given():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_CORNER"}
    result = subprocess.run([sys.executable, "-m", "wufas.study.chain", "run.log"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "SIGNOFF_CORNER" in result.stderr


def test_unknown_corner_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("delay_rise_ns = 3.0\ndelay_fall_ns = 3.0\n")
    env = {**os.environ, "SIGNOFF_CORNER": "nokit_025C_1v80"}
    result = subprocess.run([sys.executable, "-m", "wufas.study.chain", str(log)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "cannot read" in result.stderr


# wiring and a second simulation

def net_capacitance(path, net):
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1] in "Cc" and net in (words[1].lower(), words[2].lower()):
            total += float(words[3])
    return total


@pytest.mark.parametrize("short", ["fa28", "fa13", "fa26"])
def test_wiring_against_the_extracted_macro(short):
    extracted = ROOT / "build" / "extracted"
    macro = extracted / f"wufas__chain16_{short}.spice"
    adder = extracted / f"wufas__{short}_1.spice"
    assert macro.is_file() and adder.is_file(), "run python -m wufas.build and signoff extract first"
    extra = net_capacitance(macro, "c8") - net_capacitance(adder, "cin") - net_capacitance(adder, "cout")
    assert extra * 1e12 == pytest.approx(chain.WIRING_PF[f"wufas__{short}_1"], abs=0.00003)


def ngspice(deck, cwd):
    log = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True, text=True,
                         timeout=600).stdout
    return {name: float(value) * 1e9 for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)}


@pytest.fixture(scope="module")
def slice_stage():
    # benches/check_chain_slice.sp: one slice with a real fa28 as driver and as load
    assert (ROOT / "build" / "extracted" / "wufas__fa28_1.spice").is_file(), "run signoff extract first"
    measured = ngspice("benches/check_chain_slice.sp", ROOT)
    for name in ("stage_rise", "stage_fall"):
        assert name in measured, f"{name} missing from the deck's log"
    return measured


def test_chain_against_sixteen_slices(tmp_path, slice_stage):
    # the chain bench itself, at tt with the kit's models added as signoff would
    extracted = ROOT / "build" / "extracted"
    bench = (ROOT / "benches" / "chain.sp").read_text().splitlines()
    deck = [bench[0], ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 25",
            ".param vdd=1.8", f".include {extracted / 'wufas__chain16_fa28.spice'}",
            f".include {extracted / 'wufas__fa28_1.spice'}", *bench[1:]]
    (tmp_path / "chain.sp").write_text("\n".join(deck) + "\n")
    measured = ngspice(tmp_path / "chain.sp", tmp_path)
    # the deck prints in ns already
    chain_ns = {edge: measured[f"delay_{edge}_ns"] / 1e9 for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        assert chain_ns[edge] == pytest.approx(16 * slice_stage[f"stage_{edge}"], rel=0.05), edge


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_liberty_arc_against_one_slice_in_a_chain(slice_stage, edge):
    delay, slew, _ = chain.carry_arc(TYPICAL, edge)
    assert delay == pytest.approx(slice_stage[f"stage_{edge}"], rel=0.05)
    assert slew == pytest.approx(slice_stage[f"stage_{edge}_slew"], rel=0.05)


def test_fa13_rising_carry_follows_the_edge_tail():
    # benches/check_fa13_carry_edge.sp: why the 13T chain's rise misses its row
    assert (ROOT / "build" / "extracted" / "wufas__fa13_1.spice").is_file(), "run signoff extract first"
    measured = ngspice("benches/check_fa13_carry_edge.sp", ROOT)
    arc = liberty.read_table(TYPICAL, "wufas__fa13_1", "COUT", "CIN", "A&!B", "cell_rise")
    assert measured["ramp_cap"] == pytest.approx(chain.interpolate(*arc, 0.095, 0.00707), rel=0.05)
    assert measured["edge_slew"] <= measured["ramp_slew"]
    assert measured["edge_tail"] > 2 * measured["ramp_tail"]
    assert 1.08 < measured["edge_cap"] / measured["ramp_cap"] < 1.2
    assert measured["edge_real_load"] == pytest.approx(measured["edge_cap"], rel=0.02)
