import os
from dataclasses import replace

import pytest

from wufas import template as tp, writers
from wufas.cells import fa13
from wufas.geometry import Cell, Flipped
from wufas.rules import RuleError
from wufas.study import stacked

PDK_ROOT = os.environ.get("PDK_ROOT", "")
LEAF = fa13.LEAF_WELL[1]


def frame(width=tp.DOUBLE_SITES * tp.SITE, columns=((1460, 1460 + LEAF),)):
    cell = Cell("frame")
    tp.draw_double(cell, width, columns)
    return cell


# frame limits

def test_width_at_27_sites_is_drawn():
    assert frame().width == 12420


def test_width_over_27_sites_is_refused():
    with pytest.raises(ValueError, match="27 sites"):
        frame(width=28 * tp.SITE)


def test_leaf_column_at_its_side_setback_is_drawn():
    frame(columns=((1460, 1460 + LEAF),))


def test_leaf_column_inside_its_side_setback_is_refused():
    with pytest.raises(ValueError, match="side edge"):
        frame(columns=((1455, 1455 + LEAF),))


def test_leaf_columns_under_nwell2a_apart_are_refused():
    with pytest.raises(RuleError, match="nwell.2a"):
        frame(columns=((1460, 1460 + LEAF), (1460 + LEAF + 1265, 1460 + 2 * LEAF + 1265)))


def test_leaf_columns_at_nwell2a_apart_are_drawn():
    frame(columns=((1460, 1460 + LEAF), (1460 + LEAF + 1270, 1460 + 2 * LEAF + 1270)))


def test_frame_needs_a_leaf_column():
    with pytest.raises(ValueError, match="leaf column"):
        frame(columns=())


def test_logic_well_keeps_nwell2a_from_the_leaves():
    cell = frame()
    wells = [r for r in cell.rects if r.layer == "nwell"]
    assert [(r.x0, r.y0, r.x1, r.y1) for r in wells] == [(1460 + LEAF + 1270, 1305, 12610, 4135)]


def test_vgnd_is_one_pin_of_two_rails_and_a_strap():
    cell = frame()
    rails = cell.pins["VGND"]["shapes"]
    assert sorted((r.y0, r.y1) for r in rails) == [(-240, 240), (5200, 5680)]
    assert any(r.layer == "li1" and r.net == "VGND" and r.y0 < 0 and r.y1 > 5440 for r in cell.rects)


def test_nsdm_runs_along_both_vgnd_edges_over_the_whole_width():
    cell = frame()
    bands = [(r.x0, r.y0, r.x1, r.y1) for r in cell.rects if r.layer == "nsdm"]
    assert (0, -190, cell.width, 190) in bands
    assert (0, 5250, cell.width, 5630) in bands


def test_vpwr_band_holds_only_the_rail_in_met1():
    cell = fa13.build()
    band = [r for r in cell.flat_rects() if r.layer == "met1" and r.y1 > 2480 and r.y0 < 2960]
    assert [(r.x0, r.y0, r.x1, r.y1, r.net) for r in band] == [(0, 2480, 12420, 2960, "VPWR")]


def test_no_met2_and_pins_on_the_carry_height():
    cell = fa13.build()
    assert all(r.layer not in ("met2", "via") for r in cell.flat_rects())
    for name, x in (("CIN", 0), ("COUT", cell.width)):
        shapes = [s for s in cell.pins[name]["shapes"] if s.layer == "met1" and s.x0 <= x <= s.x1]
        assert any(s.y0 + s.y1 == 2 * tp.LINE[3] for s in shapes)


# drawing helpers

def test_flipped_view_mirrors_about_the_height():
    cell = Cell("flip")
    shape = Flipped(cell, 5440).rect("li1", 0, 100, 170, 300)
    assert (shape.y0, shape.y1) == (5140, 5340)


def test_mirrored_instance_flattens_reflected():
    leaf = Cell("leaf")
    leaf.rect("li1", 0, 100, 170, 300)
    top = Cell("top")
    top.place(leaf, 10, 1000, mirror=True)
    assert [(r.x0, r.y0, r.x1, r.y1) for r in top.flat_rects()] == [(10, 700, 180, 900)]


def test_lef_gives_symmetry_y_only():
    text = writers.lef_macro(fa13.build(), "CORE", "unithd", "Y")
    assert "  SYMMETRY Y ;" in text and "SIZE 12.420 BY 5.440" in text


# stacked DRC trial

def test_garbled_klayout_report_fails(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text("<report-database><items><item>")
    with pytest.raises(stacked.TrialError, match="garbled"):
        stacked.read_lyrdb(path)


def test_magic_output_without_its_end_line_fails():
    with pytest.raises(stacked.TrialError, match="did not finish"):
        stacked.read_magic("STYLE drc(full)\nMARK 0 0 1 1 why\n")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(stacked.TrialError, match="not found"):
        stacked.trial("wufas__fa13_1", tmp_path, tmp_path / "nokit")


def test_single_height_cell_is_refused(tmp_path):
    with pytest.raises(stacked.TrialError, match="double-height"):
        stacked.trial("wufas__fa28_1", tmp_path, PDK_ROOT)


def moved_leaves(dx=0, dy=0):
    cell = fa13.build()
    cell.instances = [replace(i, x=i.x + dx, y=i.y + (dy if not i.mirror else -dy)) for i in cell.instances]
    return cell


def test_fa13_stacked_trial_is_clean(tmp_path):
    results = stacked.trial("wufas__fa13_1", tmp_path, PDK_ROOT)
    assert results == {"klayout": {}, "magic": {}}


def test_leaf_5nm_inside_its_side_setback_fails_the_trial(tmp_path):
    results = stacked.trial_cell(moved_leaves(dx=-5), tmp_path, PDK_ROOT)
    assert results["klayout"].get("nwell.2a", 0) > 0


def test_leaf_5nm_nearer_its_vgnd_edge_fails_the_trial(tmp_path):
    results = stacked.trial_cell(moved_leaves(dy=-5), tmp_path, PDK_ROOT)
    assert results["klayout"].get("nwell.2a", 0) > 0
