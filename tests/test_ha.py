from wufas import template as tp
from wufas.cells import GENERATORS, LEF_CLASS, ha
from wufas.library import CELLS


def test_half_adder_is_registered():
    assert GENERATORS[ha.NAME] is ha
    assert LEF_CLASS[ha.NAME] == ("CORE", "unithd")
    assert [output.name for output in CELLS[ha.NAME].outputs] == ["SUM", "COUT"]


def test_truth_table():
    spec = CELLS[ha.NAME]
    table = {(state["A"], state["B"]): tuple(output.logic(state) for output in spec.outputs)
             for state in spec.states()}
    assert table == {(0, 0): (0, 0), (0, 1): (1, 0), (1, 0): (1, 0), (1, 1): (0, 1)}


def test_size_is_twelve_sites():
    cell = ha.build()
    assert (cell.width, cell.height) == (12 * tp.SITE, tp.HEIGHT)


def test_fourteen_devices():
    cell = ha.build()
    poly = [r for r in cell.flat_rects() if r.layer == "poly" and r.y0 == 105 and r.y1 == 2615]
    diff = [r for r in cell.flat_rects() if r.layer == "diff"]
    crossings = sum(1 for gate in poly for strip in diff if strip.x0 < gate.x0 and gate.x1 < strip.x1)
    assert len(poly) == 7 and crossings == 14


def test_pins_inside_and_outputs_on_li1():
    cell = ha.build()
    assert sorted(cell.pins) == ["A", "B", "COUT", "SUM", "VGND", "VPWR"]
    for name in ("SUM", "COUT"):
        assert cell.pins[name]["direction"] == "OUTPUT"
        assert [shape.layer for shape in cell.pins[name]["shapes"]] == ["li1"]
    for name in ("A", "B"):
        assert "li1" in [shape.layer for shape in cell.pins[name]["shapes"]]


def test_only_the_rails_reach_the_side_edges():
    cell = ha.build()
    for shape in cell.flat_rects():
        if shape.layer in ("li1", "met1") and (shape.x0 <= 0 or shape.x1 >= cell.width):
            assert shape.net in ("VGND", "VPWR"), shape
        assert shape.layer not in ("met2", "via")


def test_one_tap_column():
    cell = ha.build()
    assert len([r for r in cell.flat_rects() if r.layer == "tap"]) == 2
