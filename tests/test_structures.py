import re
from pathlib import Path

import pytest

from wufas import build, devices, structures, template as tp, writers
from wufas.cells import end, fa13, fa28
from wufas.geometry import Cell
from wufas.rules import RuleError

ROOT = Path(__file__).parent.parent


def probe_slice(cin=(0, 1530), cout_edge=True, sites=2, height=tp.HEIGHT, met2=False):
    """A two-site slice with only a frame and its carry lines."""
    cell = Cell("probe")
    tp.draw(cell, sites * tp.SITE)
    cell.height = height
    x0, y = cin
    cin_line = cell.rect("met1", x0, y - 70, x0 + 300, y + 70, "CIN")
    cell.pin("CIN", cin_line)
    right = cell.width if cout_edge else cell.width - 100
    cout_line = cell.rect("met1", right - 300, 1460, right, 1600, "COUT")
    cell.pin("COUT", cout_line, "OUTPUT")
    if met2:
        cell.rect("met2", 300, 600, 600, 900, "X")
    return cell


def gap(a, b):
    return max(max(a.x0, b.x0) - min(a.x1, b.x1), max(a.y0, b.y0) - min(a.y1, b.y1))


# the tiler's view of the slice template

def test_template_slice_is_taken():
    cin, cout = structures.check_adder(probe_slice())
    assert cin.x0 == 0 and cout.x1 == 2 * tp.SITE


def test_fa28_fa13_and_end_follow_the_template():
    structures.check_adder(fa28.build())
    structures.check_adder(fa13.build())
    structures.check_end(end.build())


def test_double_height_slice_is_taken():
    cin, cout = structures.check_adder(probe_slice(height=tp.DOUBLE_HEIGHT))
    assert cin.x0 == 0 and cout.x1 == 2 * tp.SITE


@pytest.mark.parametrize("case, words", [
    (dict(cin=(0, 1190)), "CIN does not reach the left edge"),
    (dict(cin=(40, 1530)), "CIN does not reach the left edge"),
    (dict(cout_edge=False), "COUT does not reach the right edge"),
    (dict(height=tp.HEIGHT + 5), "tall"),
    (dict(height=tp.DOUBLE_HEIGHT - 5), "tall"),
    (dict(height=tp.DOUBLE_HEIGHT + 5), "tall"),
    (dict(height=3 * tp.HEIGHT), "tall"),
    (dict(met2=True), "met2"),
])
def test_slice_off_the_template_is_refused(case, words):
    with pytest.raises(structures.TemplateError, match=words):
        structures.check_adder(probe_slice(**case))


def test_chain_of_a_slice_off_the_template_is_refused():
    with pytest.raises(structures.TemplateError, match="CIN"):
        structures.chain(probe_slice(cin=(0, 1190)), 16, "wufas__chain16_probe")


def test_slice_without_carry_pins_is_refused():
    cell = Cell("probe")
    tp.draw(cell, 2 * tp.SITE)
    with pytest.raises(structures.TemplateError, match="no CIN pin"):
        structures.check_adder(cell)


def test_inner_met1_at_a_side_edge_is_refused():
    cell = probe_slice()
    cell.rect("met1", 0, 780, 300, 920, "A")
    with pytest.raises(structures.TemplateError, match="reaches a side edge"):
        structures.check_adder(cell)


# tie sites on fa28

@pytest.fixture(scope="module")
def adder():
    return fa28.build()


@pytest.mark.parametrize("net", ["A", "B"])
def test_tie_pad_keeps_m1_2_from_other_met1(adder, net):
    pad, bridge = structures.tie_site(adder, net)
    space = adder.rules["m1.2"]
    others = [s for s in adder.on("met1") if s.net != net]
    for shape in [pad] + ([bridge] if bridge else []):
        assert all(gap(shape, other) >= space for other in others)
        assert space // 2 <= shape.x0 and shape.x1 <= adder.width - space // 2


@pytest.mark.parametrize("net", ["A", "B"])
def test_tie_pad_holds_a_via_with_its_enclosure(adder, net):
    pad, _ = structures.tie_site(adder, net)
    rules = adder.rules
    assert sorted((pad.width, pad.height)) == [rules["via.1a"] + 2 * rules["via.4a"],
                                               rules["via.1a"] + 2 * rules["via.5a"]]


def test_a_pad_sits_on_the_a_line_clear_of_the_n1_landings(adder):
    pad, bridge = structures.tie_site(adder, "A")
    line = max((s for s in adder.pins["A"]["shapes"] if s.layer == "met1"), key=lambda s: s.width)
    assert bridge is None
    assert pad.y0 <= line.y0 and pad.y1 >= line.y1
    n1 = [s for s in adder.on("met1") if s.net == "N1"]
    assert all(gap(pad, landing) >= adder.rules["m1.2"] for landing in n1)


def test_b_pad_sits_past_the_end_of_the_a_line(adder):
    pad, bridge = structures.tie_site(adder, "B")
    a_line = max((s for s in adder.pins["A"]["shapes"] if s.layer == "met1"), key=lambda s: s.width)
    b_line = max((s for s in adder.pins["B"]["shapes"] if s.layer == "met1"), key=lambda s: s.width)
    assert bridge is not None and bridge.x0 == b_line.x1 and bridge.x1 == pad.x0
    assert pad.x0 >= a_line.x1 + adder.rules["m1.2"]


def test_no_site_on_a_crowded_line_is_refused():
    cell = Cell("probe")
    tp.draw(cell, 2 * tp.SITE)
    line = cell.rect("met1", 100, 800, 820, 940, "A")
    cell.pin("A", line)
    cell.rect("met1", 70, 1080, 850, 1220, "B")
    cell.rect("met1", 70, 520, 850, 660, "N1")
    with pytest.raises(structures.TemplateError, match="no place on the A met1"):
        structures.tie_site(cell, "A")


# generators

def test_via_pad_under_via_5a_is_refused():
    with pytest.raises(RuleError) as error:
        devices.via1_pad(Cell("probe"), 500, 500, 300, 260)
    assert error.value.rule == "via.5a"


def test_via_pad_under_via_4a_is_refused():
    with pytest.raises(RuleError) as error:
        devices.via1_pad(Cell("probe"), 500, 500, 320, 240)
    assert error.value.rule == "via.4a"


def test_met2_strap_under_m2_1_is_refused():
    with pytest.raises(RuleError) as error:
        devices.met2_strap(Cell("probe"), 500, 0, 1000, width=130)
    assert error.value.rule == "m2.1"


def test_met2_strap_between_vias_under_via_2_is_refused():
    with pytest.raises(RuleError) as error:
        devices.met2_strap(Cell("probe"), 500, 0, 300)
    assert error.value.rule == "via.2"


# the macro

@pytest.fixture(scope="module")
def macro():
    return structures.MACROS["wufas__chain16_fa28"].build()


def test_macro_holds_ends_and_sixteen_adders(macro):
    names = [instance.cell.name for instance in macro.instances]
    assert names == ["wufas__end"] + ["wufas__fa28_1"] * 16 + ["wufas__end"]
    xs = [instance.x for instance in macro.instances]
    widths = [instance.cell.width for instance in macro.instances]
    assert all(x + w == following for x, w, following in zip(xs, widths, xs[1:]))
    assert macro.width == xs[-1] + widths[-1] and macro.height == tp.HEIGHT


def test_macro_ties_every_bit(macro):
    assert len([s for s in macro.rects if s.layer == "met2" and s.net == "VPWR"]) == 16
    assert len([s for s in macro.rects if s.layer == "met2" and s.net == "VGND"]) == 16
    assert len([s for s in macro.rects if s.layer == "via1"]) == 64


def test_macro_ports_sit_on_the_end_slices(macro):
    assert sorted(macro.pins) == ["CIN", "COUT", "VGND", "VPWR"]
    cin = macro.pins["CIN"]["shapes"]
    cout = macro.pins["COUT"]["shapes"]
    assert min(s.x0 for s in cin) == 0 and max(s.x1 for s in cin) == tp.SITE
    assert max(s.x1 for s in cout) == macro.width and min(s.x0 for s in cout) == macro.width - tp.SITE
    labels = {label.text for label in macro.labels}
    assert labels == {"CIN", "COUT", "VPWR", "VGND"}


def test_macro_lef_covers_met2_as_obstruction(macro):
    text = writers.lef_macro(macro, "BLOCK", None)
    obstruction = text.split("  OBS")[1]
    assert "LAYER met2" in obstruction
    assert "CLASS BLOCK" in text and "SIZE 148.120 BY 2.720" in text


def lef_macros(text):
    return {match.group(1): match.group(0) for match in re.finditer(r"MACRO (\S+)\n.*?END \1\n", text, re.S)}


def test_row_cell_lef_is_unchanged(tmp_path):
    build.main([str(tmp_path), "--no-mag"])
    built = lef_macros((tmp_path / "lef" / "wufas.lef").read_text())
    committed = lef_macros((ROOT / "lef" / "wufas.lef").read_text())
    for name in build.CELLS:
        assert built[name] == committed[name], name


# the 13T chain: double-height slices, with a tap slice above each end slice

@pytest.fixture(scope="module")
def macro13():
    return structures.MACROS["wufas__chain16_fa13"].build()


def test_13t_macro_holds_ends_taps_and_sixteen_adders(macro13):
    lower = [i for i in macro13.instances if i.y == 0]
    upper = [i for i in macro13.instances if i.y != 0]
    assert [i.cell.name for i in lower] == ["wufas__end"] + ["wufas__fa13_1"] * 16 + ["wufas__end"]
    xs = [i.x for i in lower]
    widths = [i.cell.width for i in lower]
    assert all(x + w == following for x, w, following in zip(xs, widths, xs[1:]))
    # each tap sits over an end slice, mirrored so its VGND meets the top rail
    assert [(i.cell.name, i.x, i.y, i.mirror) for i in upper] == [
        ("wufas__tap", 0, tp.DOUBLE_HEIGHT, True), ("wufas__tap", xs[-1], tp.DOUBLE_HEIGHT, True)]
    assert macro13.width == xs[-1] + widths[-1] and macro13.height == tp.DOUBLE_HEIGHT


def test_13t_macro_rails_run_the_full_width(macro13):
    rails = {(s.net, s.y0, s.y1) for s in macro13.pins["VGND"]["shapes"] + macro13.pins["VPWR"]["shapes"]
             if s.x0 == 0 and s.x1 == macro13.width}
    half = tp.RAIL_MET1
    assert rails == {("VGND", -half, half), ("VPWR", tp.HEIGHT - half, tp.HEIGHT + half),
                     ("VGND", tp.DOUBLE_HEIGHT - half, tp.DOUBLE_HEIGHT + half)}
    taps = [s for s in macro13.on("met1") if s.net == "VGND" and s.y1 > tp.DOUBLE_HEIGHT
            and s.x1 <= tp.SITE]
    assert taps, "the tap over the left end slice draws no VGND rail at the top"


def test_13t_macro_ties_every_bit(macro13):
    assert len([s for s in macro13.rects if s.layer == "met2" and s.net == "VPWR"]) == 16
    assert len([s for s in macro13.rects if s.layer == "met2" and s.net == "VGND"]) == 16


def test_13t_macro_lef_size():
    text = (ROOT / "lef" / "wufas.lef").read_text()
    block = re.search(r"MACRO wufas__chain16_fa13\n.*?END wufas__chain16_fa13\n", text, re.S).group(0)
    assert "CLASS BLOCK" in block and "SIZE 199.640 BY 5.440" in block
