import io
import subprocess
import sys
from pathlib import Path

import pytest

from wufas import blocktiming

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "blocktiming"
CELLS = CASES / "cells.lib"


def run(report, *liberties):
    return subprocess.run([sys.executable, "-m", "wufas.blocktiming", str(report), *map(str, liberties or [CELLS])],
                          capture_output=True, text=True, cwd=ROOT)


def sums(report):
    return blocktiming.judge(report, [CELLS], out=io.StringIO())


def edited(tmp_path, case, old, new, count=1):
    text = (CASES / case).read_text()
    assert text.count(old) >= count, f"{old!r} is not in {case}"
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def library():
    return blocktiming.Library(CELLS)


# one table lookup worked by hand

def test_cross_term_by_hand():
    # skewed cell_rise at slew 0.15 ns and 6 fF: a quarter of the way along the
    # slew index and half along the load index, so
    # 0.75*0.5*1.0 + 0.75*0.5*2.0 + 0.25*0.5*3.0 + 0.25*0.5*8.0 = 2.5
    delay, outside = blocktiming.arc_delay(library(), "skewed", "A", "^", "Y", "^", 0.15, 0.006)
    assert delay == pytest.approx(2.5, abs=1e-12) and outside == []


def test_template_gives_the_order_of_the_axes():
    # the same values with the load on index_1:
    # 0.5*0.75*1.0 + 0.5*0.25*2.0 + 0.5*0.75*3.0 + 0.5*0.25*8.0 = 2.75
    delay, _ = blocktiming.arc_delay(library(), "skewed", "A", "v", "Y", "v", 0.15, 0.006)
    assert delay == pytest.approx(2.75, abs=1e-12)


def test_past_the_index_the_end_segment_is_extended():
    # carry cell_rise is 0.40 + 0.5 (slew - 0.1) + 10 (load - 0.001)
    delay, outside = blocktiming.arc_delay(library(), "carry", "CIN", "^", "COUT", "^", 0.5, 0.006)
    assert delay == pytest.approx(0.65, abs=1e-12) and outside == ["input_net_transition"]


def test_one_variable_and_scalar_tables():
    assert blocktiming.arc_delay(library(), "flat", "A", "^", "Y", "^", 0.25, 0.0)[0] == pytest.approx(0.3)
    assert blocktiming.arc_delay(library(), "flat", "A", "v", "Y", "v", 0.25, 0.0)[0] == pytest.approx(0.25)


# the worst of several timing groups, in both orders

@pytest.mark.parametrize("cell", ["larger_first", "larger_last"])
def test_worst_group_is_taken_in_either_order(cell):
    assert blocktiming.arc_delay(library(), cell, "A", "^", "Y", "^", 0.2, 0.005)[0] == pytest.approx(0.5)


def test_sense_picks_the_edge():
    rise, _ = blocktiming.arc_delay(library(), "inverter", "A", "v", "Y", "^", 0.1, 0.006)
    fall, _ = blocktiming.arc_delay(library(), "inverter", "A", "^", "Y", "v", 0.1, 0.006)
    assert (rise, fall) == (pytest.approx(0.08), pytest.approx(0.06))
    with pytest.raises(blocktiming.LibertyError, match="no arc"):
        blocktiming.arc_delay(library(), "inverter", "A", "^", "Y", "^", 0.1, 0.006)


def test_setup_reads_the_setup_group_and_not_hold():
    setup, _ = blocktiming.setup_time(library(), "flop", "D", "v", "CLK", "^", 0.2, 0.3)
    # fall_constraint 0.15 - 0.1 (clock slew - 0.1) + 0.1 (data slew - 0.1)
    assert setup == pytest.approx(0.16)


# a path with unequal rise and fall arcs, taken both ways

@pytest.mark.parametrize("case, hand", [("rise.rpt", 1.195), ("fall.rpt", 1.695)])
def test_each_edge_reads_its_own_tables(case, hand):
    (result,) = sums(CASES / case)
    assert result.hand == pytest.approx(hand, abs=1e-9)
    assert result.least == pytest.approx(hand, abs=1e-9)
    assert run(CASES / case).returncode == 0


def test_swapped_edges_fail():
    # the rising path's figures under the falling path's edges: 1.695 against 1.195 ns
    outcome = run(CASES / "swapped.rpt")
    assert outcome.returncode == 1
    assert "swapped (1.4184)" in outcome.stderr


def test_one_stage_swapped_is_garbled(tmp_path):
    report = edited(tmp_path, "rise.rpt", "0.3000    0.7220 v c0/COUT", "0.3000    0.7220 ^ c0/COUT")
    outcome = run(report)
    assert outcome.returncode == 2 and "no arc from CIN v to COUT ^" in outcome.stderr


# 10% either side of the least period

@pytest.mark.parametrize("case, code, ratio", [("past_high.rpt", 1, 1.1006), ("inside_high.rpt", 0, 1.0996),
                                               ("past_low.rpt", 1, 0.8995), ("inside_low.rpt", 0, 0.9005)])
def test_ten_percent(case, code, ratio):
    (result,) = sums(CASES / case)
    assert result.ratio == pytest.approx(ratio, abs=5e-5)
    assert run(CASES / case).returncode == code


# a report or a Liberty file that cannot be judged

def test_missing_report(tmp_path):
    outcome = run(tmp_path / "none.rpt")
    assert outcome.returncode == 2 and "cannot read" in outcome.stderr


@pytest.mark.parametrize("old, new, reason", [
    ("0.3000    0.7220 v c0/COUT", "0.3O00    0.7220 v c0/COUT", "not a number"),
    ("0.3000    0.7220 v c0/COUT", "0.3000    0.7320 v c0/COUT", "does not follow"),
    ("end: 1 paths\n", "", "cut short"),
    ("end: 1 paths", "end: 2 paths", "holds 1 paths"),
    ("0.7220 v c0/COUT (carry)", "0.7220 v c9/COUT (carry)", "not one cell's input and output"),
    ("                                 0.8050   slack (MET)", "", "no slack"),
    ("Path Type: max", "Path Type: min", "setup (max)"),
    ("      Cap      Slew     Delay      Time   Description", "     Slew     Delay      Time   Description",
     "not a line of a path heading"),
    ("Found 0 partially unannotated drivers.\n", "", "parasitic annotation"),
    ("Found 0 unannotated drivers.", "Found 1 unannotated drivers.\n c0/COUT", "has no parasitics"),
    ("   0.0060    0.2000    0.3000    0.7220 v c0/COUT (carry)",
     "   0.0060    0.2000    0.3000    0.7220 v c0/COUT (carry) extra", "not a line of a path"),
])
def test_garbled_report(tmp_path, old, new, reason):
    outcome = run(edited(tmp_path, "rise.rpt", old, new))
    assert outcome.returncode == 2
    assert reason in outcome.stderr


def test_no_path_found(tmp_path):
    text = (CASES / "rise.rpt").read_text()
    head, _, rest = text.partition("Startpoint:")
    path = tmp_path / "empty.rpt"
    path.write_text(head + "No paths found.\n\nend: 1 paths\n")
    outcome = run(path)
    assert outcome.returncode == 2 and "0 paths, not one" in outcome.stderr


def test_cell_in_no_liberty(tmp_path):
    outcome = run(edited(tmp_path, "rise.rpt", "(carry)", "(mystery)", count=4))
    assert outcome.returncode == 2 and "mystery is in none" in outcome.stderr


def test_arc_not_in_liberty(tmp_path):
    outcome = run(edited(tmp_path, "rise.rpt", "c0/COUT", "c0/SUM", count=1))
    assert outcome.returncode == 2 and "no pin SUM" in outcome.stderr


def test_missing_liberty(tmp_path):
    outcome = run(CASES / "rise.rpt", tmp_path / "none.lib")
    assert outcome.returncode == 2 and "cannot read" in outcome.stderr


@pytest.mark.parametrize("old, new, reason", [
    ('        cell_fall ("delay_2x2") {\n          values ("0.20, 0.30", \\\n',
     '        cell_fall ("delay_2x2") {\n          values ("0.20, 0.30, 0.7", \\\n', "does not hold 2 x 2"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");', "capacitive_load_unit"),
    ('    index_1 ("0.1, 0.3");\n    index_2 ("0.001, 0.011");\n  }\n  lu_table_template ("load_first")',
     '    index_1 ("0.3, 0.1");\n    index_2 ("0.001, 0.011");\n  }\n  lu_table_template ("load_first")',
     "does not rise"),
    ('          values ("0.20, 0.30", \\\n                  "0.30, 0.40");\n        }\n      }\n      timing',
     '          values ("0.20, 0.30", \\\n                  "0.30, 0.40");\n      }\n      timing',
     "line 4 is not closed"),
])
def test_garbled_liberty(tmp_path, old, new, reason):
    text = CELLS.read_text()
    assert old in text
    broken = tmp_path / "cells.lib"
    broken.write_text(text.replace(old, new, 1))
    outcome = run(CASES / "rise.rpt", broken)
    assert outcome.returncode == 2
    assert reason in outcome.stderr
