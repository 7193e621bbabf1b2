import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from wufas import datasheet, liberty, pictures, writers
from wufas.cells import GENERATORS
from wufas.library import CORNERS, INV_Y, CellSpec, Output

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"
MADE = CASES / "made.lib"
MADE_LEF = CASES / "made.lef"

TT, SS = CORNERS
MADE_INV = CellSpec("made_inv", ("A",), (INV_Y,), max_load_pf=0.05)
MADE_XOR = CellSpec("made_xor", ("A", "B"), (Output("Y", "(A^B)", lambda v: v["A"] ^ v["B"]),), max_load_pf=0.05)


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True, cwd=ROOT, env=env)


def generate(tmp_path, lib="lib", lef="lef/wufas.lef"):
    return run("wufas.datasheet", "--lib", str(lib), "--lef", str(lef), "--out", str(tmp_path / "datasheet.rst"))


def committed(tmp_path):
    result = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    return (tmp_path / "datasheet.rst").read_text()


def row(text, cell, *first):
    """The cells of the first table row under `cell` whose leading cells are `first`."""
    body = text.split(f"\n{cell}\n", 1)[1].split("\n\nwufas__", 1)[0]
    for line in body.splitlines():
        words = line.split()
        if words[:len(first)] == list(first):
            return words
    raise AssertionError(f"no row {first} under {cell}")


def edited(tmp_path, source, old, new, name=None):
    text = Path(source).read_text()
    assert old in text, f"{old!r} is not in {source}"
    path = tmp_path / (name or Path(source).name)
    path.write_text(text.replace(old, new, 1))
    return path


def copied_libraries(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in CORNERS:
        shutil.copy(ROOT / "lib" / f"wufas__{corner}.lib", folder)
    return folder


# one cell and one arc against the committed Liberty, read by eye

def test_inverter_arc_by_hand(tmp_path):
    text = committed(tmp_path)

    # wufas__inv_1, A to Y at tt, third row of cell_rise:
    #   "0.0532748, 0.0703675, 0.113857, 0.260483, 0.836147"
    # and of cell_fall:
    #   "0.0323862, 0.0448808, 0.0765863, 0.152612, 0.437556"
    rise, fall = 113.857, 76.5863
    words = row(text, "wufas__inv_1", "A", "Y", TT)
    assert float(words[3]) == pytest.approx(rise, rel=0.005)
    assert float(words[5]) == pytest.approx(fall, rel=0.005)

    # a swapped edge, the load point beside it and the slew point below it
    # all lie outside the tolerance, so the check above would catch them
    for wrong in (76.5863, 260.483, 70.3675, 204.785):
        assert wrong != pytest.approx(rise, rel=0.005)

    # the same arc at ss: cell_rise "0.0662798, 0.085264, 0.136707, 0.328513, 1.07928"
    # and cell_fall "0.052927, 0.0672841, 0.103465, 0.214077, 0.647372"
    words = row(text, "wufas__inv_1", "A", "Y", SS)
    assert float(words[3]) == pytest.approx(136.707, rel=0.005)
    assert float(words[5]) == pytest.approx(103.465, rel=0.005)

    # rise_power "0.00683445, 0.00681349, 0.00685553, ..." and
    # fall_power "-0.00107629, -0.00101088, -0.000760465, ..." at tt, in pJ
    words = row(text, "wufas__inv_1", "A", "Y", TT)
    assert float(words[7]) == pytest.approx(6.85553, rel=0.005)
    assert float(words[8]) == pytest.approx(-0.760465, rel=0.005)

    # SIZE 1.840 BY 2.720 in the LEF, so 5.0048 um2
    assert row(text, "wufas__inv_1", "Area") == ["Area", "5.0048", "um2"]
    assert row(text, "wufas__inv_1", "Size") == ["Size", "1.840", "x", "2.720", "um"]
    assert row(text, "wufas__inv_1", "Drive") == ["Drive", "1,", "up", "to", "120", "fF", "on", "Y"]

    # capacitance 0.00238476 pF, max_capacitance 0.12 pF, and the leakage
    # 0.193398 nW with its larger state A at 0.383348 nW
    assert row(text, "wufas__inv_1", "A", "input")[2] == "2.385"
    assert row(text, "wufas__inv_1", "Y", "output")[2:4] == ["max", "120"]
    words = row(text, "wufas__inv_1", TT)
    assert [float(words[1]), float(words[2]), words[3]] == [pytest.approx(0.193398, rel=0.005),
                                                             pytest.approx(0.383348, rel=0.005), "A"]


def test_every_cell_has_a_section(tmp_path):
    text = committed(tmp_path)
    assert text.startswith(".. Written by python3 -m wufas.datasheet from wufas__tt_025C_1v80.lib, "
                           "wufas__ss_100C_1v60.lib and wufas.lef; do not edit.\n")
    for name in datasheet.CELLS:
        assert f"\n{name}\n{'-' * len(name)}\n" in text
    for name in pictures.adders():
        assert f"``build/pictures/{name}.png``" in text
    assert "It has no timing views, because it holds no logic." in text


# the grid point and the edges, on made-up tables

def test_made_inverter_reads_the_third_point_of_each_edge():
    arc, = datasheet.arcs(MADE_INV, TT, MADE)
    assert (arc.slew, arc.load) == (0.1225, 0.002)
    assert arc.rise == pytest.approx(0.32) and arc.fall == pytest.approx(0.72)
    assert arc.rise_energy == pytest.approx(0.23) and arc.fall_energy == pytest.approx(0.25)
    assert arc.rise_when == arc.fall_when == ""


def test_made_inverter_section():
    macros = liberty.read_lef(MADE_LEF)
    found = datasheet.arcs(MADE_INV, TT, MADE)
    lines = datasheet.section(MADE_INV, macros["made_inv"], {TT: MADE}, found)
    text = "\n".join(lines)
    assert row(f"\nmade_inv\n{text}", "made_inv", "A", "Y") == ["A", "Y", TT, "320.0", "none", "720.0", "none",
                                                                  "230.0", "250.0"]
    assert "The arcs are read at a load of 2.000 fF." in lines


def test_worst_side_state_in_both_orders():
    by_pin = {arc.pin: arc for arc in datasheet.arcs(MADE_XOR, TT, MADE)}

    # A: the first state is worst on rise, the second on fall
    a = by_pin["A"]
    assert (a.rise, a.rise_when) == (pytest.approx(0.92), "!B")
    assert (a.fall, a.fall_when) == (pytest.approx(0.72), "B")
    assert (a.rise_energy, a.fall_energy) == (pytest.approx(0.27), pytest.approx(0.25))

    # B: the other way round
    b = by_pin["B"]
    assert (b.rise, b.rise_when) == (pytest.approx(0.62), "A")
    assert (b.fall, b.fall_when) == (pytest.approx(0.52), "!A")
    assert (b.rise_energy, b.fall_energy) == (pytest.approx(0.28), pytest.approx(0.26))


def test_largest_leakage_state_in_both_orders():
    assert datasheet.largest_state(liberty.read_leakage(MADE, "made_inv")[1]) == ("!A", 5.0)
    assert datasheet.largest_state(liberty.read_leakage(MADE, "made_xor")[1]) == ("A&B", 4.0)
    assert liberty.read_leakage(MADE, "made_xor")[0] == 2.5


def test_descriptions_come_from_the_generators():
    assert datasheet.description("wufas__fa28_1") == "Mirror adder with output inverters, 28 devices."
    assert datasheet.description("wufas__inv_2") == "Inverters with their own tap column."
    assert datasheet.description("wufas__chain16_fa28") == ""


# inputs that must fail

def test_missing_liberty_fails(tmp_path):
    folder = copied_libraries(tmp_path)
    (folder / f"wufas__{SS}.lib").unlink()
    result = generate(tmp_path, lib=folder)
    assert result.returncode != 0
    assert f"wufas__{SS}.lib" in result.stderr
    assert not (tmp_path / "datasheet.rst").exists()


def test_liberty_without_a_cell_fails(tmp_path):
    folder = copied_libraries(tmp_path)
    path = folder / f"wufas__{SS}.lib"
    path.write_text(path.read_text().replace('cell ("wufas__inv_2")', 'cell ("wufas__other")'))
    result = generate(tmp_path, lib=folder)
    assert result.returncode != 0
    assert "has no cell wufas__inv_2" in result.stderr


def test_missing_lef_fails(tmp_path):
    result = generate(tmp_path, lef=tmp_path / "none.lef")
    assert result.returncode != 0
    assert "none.lef" in result.stderr


def test_lef_without_a_macro_fails(tmp_path):
    lef = edited(tmp_path, ROOT / "lef" / "wufas.lef", "MACRO wufas__tap\n", "MACRO wufas__gone\n")
    lef.write_text(lef.read_text().replace("END wufas__tap\n", "END wufas__gone\n"))
    result = generate(tmp_path, lef=lef)
    assert result.returncode != 0
    assert "has no macro wufas__tap" in result.stderr


def test_lef_macro_without_size_fails(tmp_path):
    lef = edited(tmp_path, MADE_LEF, "  SIZE 1.000 BY 2.500 ;\n", "")
    with pytest.raises(liberty.LefError, match="made_inv has no SIZE"):
        liberty.read_lef(lef)


@pytest.mark.parametrize("old, new", [
    ('"0.30, 0.31, 0.32, 0.33, 0.34", \\\n            "0.40', '"0.30, 0.31, 0.3x, 0.33, 0.34", \\\n            "0.40'),
    ('"0.30, 0.31, 0.32, 0.33, 0.34", \\\n            "0.40', '"0.30, 0.31, 0.32, 0.33", \\\n            "0.40'),
])
def test_garbled_table_fails(tmp_path, old, new):
    path = edited(tmp_path, MADE, old, new)
    with pytest.raises(liberty.LibertyError, match="made_inv"):
        datasheet.arcs(MADE_INV, TT, path)


def test_missing_table_fails(tmp_path):
    path = edited(tmp_path, MADE, "fall_power", "fall_energy")
    with pytest.raises(liberty.LibertyError, match="has no fall_power"):
        datasheet.arcs(MADE_INV, TT, path)


def test_missing_side_state_fails(tmp_path):
    path = edited(tmp_path, MADE, 'related_pin : "A";\n        when : "B";\n        cell_rise',
                  'related_pin : "A";\n        when : "!A";\n        cell_rise')
    with pytest.raises(liberty.LibertyError, match="no timing group from A to Y when B"):
        datasheet.arcs(MADE_XOR, TT, path)


def test_leakage_without_its_mean_or_state_fails(tmp_path):
    path = edited(tmp_path, MADE, "    cell_leakage_power : 2.5;\n", "")
    with pytest.raises(liberty.LibertyError, match="made_xor has no cell_leakage_power"):
        liberty.read_leakage(path, "made_xor")
    path = edited(tmp_path, MADE, '      when : "A&B";\n', "")
    with pytest.raises(liberty.LibertyError, match="lacks its value or when"):
        liberty.read_leakage(path, "made_xor")


def test_lef_pin_without_direction_fails(tmp_path):
    lef = edited(tmp_path, MADE_LEF, "  PIN B\n    DIRECTION INPUT ;\n", "  PIN B\n")
    with pytest.raises(liberty.LefError, match="pin B of made_xor has no DIRECTION"):
        liberty.read_lef(lef)


def test_other_units_fail(tmp_path):
    path = edited(tmp_path, MADE, 'time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(datasheet.DatasheetError, match="time_unit is 1ps"):
        datasheet.check_units(path)
    datasheet.check_units(MADE)


def test_table_that_does_not_fit_its_index_fails(tmp_path):
    path = edited(tmp_path, MADE, 'index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008");\n  }\n  power',
                  'index_2 ("0.0005, 0.001, 0.002, 0.004");\n  }\n  power')
    with pytest.raises(liberty.LibertyError, match="is not 5 x 4"):
        datasheet.arcs(MADE_INV, TT, path)


# pictures

def small_gds(path):
    library = gdstk.Library()
    cell = library.new_cell("small")
    cell.add(gdstk.rectangle((0, 0), (1, 2), layer=68, datatype=20))
    library.write_gds(str(path))
    return path


def test_pictures_refuse_without_klayout(tmp_path):
    small_gds(tmp_path / "small.gds")
    result = run("wufas.pictures", "--gds", str(tmp_path), "--out", str(tmp_path), "--cells", "small",
                 env={"PATH": str(tmp_path), "PDK_ROOT": "/nonexistent"})
    assert result.returncode != 0
    assert "klayout is not on PATH" in result.stderr


def test_pictures_fail_on_a_missing_gds(tmp_path):
    result = run("wufas.pictures", "--gds", str(tmp_path), "--out", str(tmp_path))
    assert result.returncode != 0
    assert f"no GDS at {tmp_path / 'wufas__fa26_1.gds'}" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_picture_of_fa28(tmp_path):
    gds = tmp_path / "wufas__fa28_1.gds"
    writers.write_gds(GENERATORS["wufas__fa28_1"].build(), gds)
    png = pictures.render(gds, tmp_path / "wufas__fa28_1.png")
    data = png.read_bytes()
    assert data[:8] == pictures.PNG_SIGNATURE
    width, height = struct.unpack(">II", data[16:24])

    # the slice is 9.2 x 2.72 um, so the picture is wide and low
    assert width == pictures.WIDTH and 0.25 < height / width < 0.45
    assert len(data) > 10_000
