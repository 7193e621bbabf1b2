import subprocess
import sys

import pytest

from pathlib import Path

from wufas import placement

CASES = Path(__file__).parent / "cases" / "placement"
LEFS = [CASES / "tech.lef", CASES / "cells.lef"]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "wufas.placement", *map(str, arguments)],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)


def with_lefs(design):
    return [item for lef in LEFS for item in ("--lef", lef)] + [design]


# the rule on placed cells

def found(*instances, sides=("left", "right")):
    masters = {"slice": {"width": 1840, "sides": list(sides)}, "gate": {"width": 1380, "sides": []}}
    return {"masters": masters, "sites": [460], "instances": [[*row, True] for row in instances]}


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
