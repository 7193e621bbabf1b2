import subprocess
import sys

import pytest

from pathlib import Path

from wufas import placement

CASES = Path(__file__).parent / "cases" / "placement"
LEFS = [CASES / "tech.lef", CASES / "cells.lef"]
TALL = LEFS + [CASES / "tall.lef"]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "wufas.placement", *map(str, arguments)],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)


def with_lefs(design, lefs=LEFS):
    return [item for lef in lefs for item in ("--lef", lef)] + [design]


# the rule on placed cells

ROWS = [["ROW_0", "R0", 0, 0, 9200, 2720, 2720], ["ROW_1", "MX", 0, 2720, 9200, 5440, 2720],
        ["ROW_2", "R0", 0, 5440, 9200, 8160, 2720], ["ROW_3", "MX", 0, 8160, 9200, 10880, 2720]]


def found(*instances, sides=("left", "right")):
    masters = {"slice": {"width": 1840, "height": 2720, "sides": list(sides)},
               "gate": {"width": 1380, "height": 2720, "sides": []},
               "stack": {"width": 1840, "height": 5440, "sides": []},
               "tower": {"width": 1840, "height": 8160, "sides": []},
               "step": {"width": 1840, "height": 4080, "sides": []}}
    rows = [row if len(row) == 7 else [*row, "R0"] for row in instances]
    return {"masters": masters, "sites": [460], "rows": [list(row) for row in ROWS],
            "instances": [[*row, True] for row in rows]}


def test_touching_slices_are_a_pair():
    pairs, count, _ = placement.abutments(found(("a", "slice", 0, 0, 1840, 2720), ("b", "slice", 1840, 0, 3680, 2720)))
    assert count == 2
    assert [(left.name, right.name, gap) for left, right, gap in pairs] == [("a", "b", 0)]


def test_slices_one_site_apart_pass():
    pairs, _, _ = placement.abutments(found(("a", "slice", 0, 0, 1840, 2720), ("b", "slice", 2300, 0, 4140, 2720)))
    assert pairs == []


def test_overlap_is_reported():
    pairs, _, _ = placement.abutments(found(("a", "slice", 0, 0, 1840, 2720), ("b", "slice", 1380, 0, 3220, 2720)))
    assert len(pairs) == 1 and pairs[0][2] < 0


def test_rows_above_do_not_pair():
    pairs, _, _ = placement.abutments(found(("a", "slice", 0, 0, 1840, 2720), ("b", "slice", 1840, 2720, 3680, 5440)))
    assert pairs == []


def test_cell_without_edge_pins_may_touch():
    pairs, count, _ = placement.abutments(found(("a", "slice", 0, 0, 1840, 2720), ("g", "gate", 1840, 0, 3220, 2720)))
    assert pairs == [] and count == 1


def test_unplaced_edge_cell_cannot_be_judged():
    case = found(("a", "slice", 0, 0, 1840, 2720))
    case["instances"][0][-1] = False
    with pytest.raises(placement.CheckError, match="not placed"):
        placement.abutments(case)


def test_no_rows_cannot_be_judged():
    case = found(("a", "slice", 0, 0, 1840, 2720))
    case["sites"] = []
    with pytest.raises(placement.CheckError, match="no row"):
        placement.abutments(case)


# double-height cells on R0 rows

def offenders(*instances, rows=None):
    case = found(*instances)
    if rows is not None:
        case["rows"] = rows
    return [(cell.name, faults) for cell, faults in placement.off_rows(case)[0]]


def test_stack_on_r0_row_passes():
    assert offenders(("a", "stack", 920, 0, 2760, 5440), ("b", "stack", 920, 5440, 2760, 10880)) == []


def test_flipped_stack_on_mx_row_is_reported():
    assert offenders(("a", "stack", 920, 2720, 2760, 8160, "MX")) == [
        ("a", ["orientation MX", "origin on ROW_1 (MX)", "row 2 on ROW_2 (R0)"])]


def test_flipped_stack_on_r0_row_is_reported():
    assert offenders(("a", "stack", 920, 0, 2760, 5440, "MX")) == [("a", ["orientation MX"])]


def test_mirrored_in_x_is_reported():
    # MY keeps VGND outside, but the slice was only proven clean beside kit cells as drawn
    assert offenders(("a", "stack", 920, 0, 2760, 5440, "MY")) == [("a", ["orientation MY"])]


def test_stack_off_the_rows_is_reported():
    assert offenders(("a", "stack", 920, 1360, 2760, 6800)) == [
        ("a", ["origin on no row (y = 1360)", "row 2 on no row (y = 4080)"])]
    assert offenders(("b", "stack", 8280, 0, 10120, 5440)) == [
        ("b", ["origin on no row (y = 0)", "row 2 on no row (y = 2720)"])]


def test_rows_that_do_not_alternate_are_reported():
    rows = [list(row) for row in ROWS]
    rows[1][1] = "R0"
    assert offenders(("a", "stack", 920, 0, 2760, 5440), rows=rows) == [("a", ["row 2 on ROW_1 (R0)"])]


def test_odd_number_of_rows_is_reported():
    assert offenders(("a", "tower", 920, 0, 2760, 8160)) == [("a", ["3 rows tall, so its top edge is VPWR"])]


def test_height_between_rows_is_reported():
    assert offenders(("a", "step", 920, 0, 2760, 4080)) == [("a", ["height 4080 dbu, not a whole number of rows"])]


def test_single_height_cells_are_not_judged():
    assert offenders(("a", "slice", 0, 2720, 1840, 5440, "MX"), ("g", "gate", 1840, 0, 3220, 2720, "MY")) == []


def test_unplaced_stack_cannot_be_judged():
    case = found(("a", "stack", 920, 0, 2760, 5440))
    case["instances"][0][-1] = False
    with pytest.raises(placement.CheckError, match="not placed"):
        placement.off_rows(case)


def test_no_row_height_cannot_be_judged():
    case = found(("a", "stack", 920, 0, 2760, 5440))
    case["rows"] = []
    with pytest.raises(placement.CheckError, match="no row height"):
        placement.off_rows(case)


def test_rows_of_two_heights_cannot_be_judged():
    case = found(("a", "stack", 920, 0, 2760, 5440))
    case["rows"][1][6] = 5440
    with pytest.raises(placement.CheckError, match="2 heights"):
        placement.off_rows(case)


# through OpenROAD

def test_planted_abutment_fails():
    result = run(*with_lefs(CASES / "abut.def"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "abut: bit_0 (slice) and bit_1 (slice)" in result.stdout
    assert result.stdout.count("abut:") == 1


def test_one_site_apart_passes():
    result = run(*with_lefs(CASES / "one_site.def"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "6 instances of edge-pin masters (slice, stub)" in result.stdout


def test_planted_mx_stacks_fail():
    result = run(*with_lefs(CASES / "stack_mx.def", TALL))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "4 instances of double-height masters (stack), row 2720 dbu" in result.stdout
    assert "row: bit_1 (stack) at (4140, 2720): orientation MX, origin on ROW_1 (MX), row 2 on ROW_2 (R0)" in result.stdout
    assert "row: bit_3 (stack) at (6440, 2720): origin on ROW_1 (MX), row 2 on ROW_2 (R0)" in result.stdout
    assert "row: bit_2 (stack) at (920, 5440): orientation MX" in result.stdout
    assert result.stdout.count("row:") == 3 and "abut:" not in result.stdout
    assert "3 double-height instances off R0 rows" in result.stderr


def test_stacks_on_r0_rows_pass():
    result = run(*with_lefs(CASES / "stack_r0.def", TALL))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "4 instances of double-height masters (stack), row 2720 dbu" in result.stdout
    assert "row:" not in result.stdout


def test_both_rules_report_together():
    result = run(*with_lefs(CASES / "abut.def", TALL))
    assert result.returncode == 1
    assert "0 instances of double-height masters (none)" in result.stdout
    assert "1 abutting pair" in result.stderr and "off R0 rows" not in result.stderr


def test_tall_masters_come_from_lef_height():
    data = placement.read(CASES / "stack_r0.def", TALL)
    assert placement.row_height(data) == 2720
    assert placement.tall_masters(data["masters"], 2720) == {"stack"}
    assert {row[1] for row in data["rows"]} == {"R0", "MX"}


def test_edge_pins_come_from_lef_wires_only():
    data = placement.read(CASES / "one_site.def", LEFS)
    assert placement.edge_masters(data["masters"]) == {"slice", "stub"}
    assert data["masters"]["slice"]["sides"] == ["left", "right"]


@pytest.mark.parametrize("arguments, message", [
    ((CASES / "no_such_block.odb",), "does not exist"),
    (("--lef", CASES / "no_such.lef", CASES / "abut.def"), "does not exist"),
    ((CASES / "garbled.odb",), "could not read"),
    (("--openroad", CASES / "no_such_openroad", CASES / "garbled.odb"), "did not start"),
])
def test_unreadable_input_fails(arguments, message):
    result = run(*arguments)
    assert result.returncode == 2
    assert message in result.stderr


def test_def_without_lef_fails():
    result = run(CASES / "abut.def")
    assert result.returncode == 2


def test_garbled_def_fails():
    result = run(*with_lefs(CASES / "garbled.def"))
    assert result.returncode == 2
    assert "could not read" in result.stderr


@pytest.mark.parametrize("design, lefs, message", [
    (CASES / "no_such_stack.def", TALL, "does not exist"),
    (CASES / "stack_r0.def", LEFS + [CASES / "no_such_tall.lef"], "does not exist"),
    (CASES / "stack_garbled.def", TALL, "could not read"),
    (CASES / "stack_r0.def", LEFS, "could not read"),
    (CASES / "stack_unplaced.def", TALL, "bit_1 (stack) is not placed"),
])
def test_unreadable_stacks_fail(design, lefs, message):
    result = run(*with_lefs(design, lefs))
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr
    assert "row:" not in result.stdout
