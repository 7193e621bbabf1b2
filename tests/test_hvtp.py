import pytest

from wufas import template as tp
from wufas.cells import GENERATORS, LEF_CLASS
from wufas.geometry import Cell
from wufas.rules import RuleError

SINGLE = sorted(name for name, (kind, site, *_) in LEF_CLASS.items() if site == "unithd" and name != "wufas__fa13_1")
NO_PFET = ("wufas__tap", "wufas__end")


def probe(diff_top, x0=400):
    cell = Cell("probe")
    tp.draw(cell, 4 * tp.SITE)
    cell.rect("diff", x0, tp.PDIFF_Y, x0 + 600, diff_top)
    return cell


def hvtp(cell):
    return [(r.x0, r.y0, r.x1, r.y1) for r in cell.flat_rects() if r.layer == "hvtp"]


# the clearance check

def test_pfet_at_hvtp4_below_the_strip_passes():
    tp.check_hvtp(probe(tp.HVTP_STRIP_Y[0] - 180))


def test_pfet_5nm_inside_hvtp4_is_refused():
    with pytest.raises(RuleError, match="hvtp.4"):
        tp.check_hvtp(probe(tp.HVTP_STRIP_Y[0] - 175))


def test_pfet_under_the_strip_is_refused():
    with pytest.raises(RuleError, match="hvtp.4"):
        tp.check_hvtp(probe(2600))


def test_diffusion_beside_the_whole_band_is_refused_in_x():
    cell = Cell("probe")
    tp.draw(cell, tp.SITE, pfets=False)
    cell.rect("diff", tp.SITE + 175, tp.PDIFF_Y, tp.SITE + 600, tp.PDIFF_TOP)
    with pytest.raises(RuleError, match="hvtp.4"):
        tp.check_hvtp(cell)
    cell.rects[-1] = cell.rects[-1].moved(5, 0)
    tp.check_hvtp(cell)


# every single-height slice

@pytest.mark.parametrize("name", SINGLE)
def test_single_height_slice_draws_hvtp_over_its_full_width(name):
    cell = GENERATORS[name].build()
    band = tp.HVTP_BAND_Y if name in NO_PFET else tp.HVTP_STRIP_Y
    assert hvtp(cell) == [(0, band[0], cell.width, band[1])]
    tp.check_hvtp(cell)


@pytest.mark.parametrize("name", sorted(set(SINGLE) - set(NO_PFET)))
def test_pfets_end_at_the_template_top(name):
    cell = GENERATORS[name].build()
    pfets = [r for r in cell.rects if r.layer == "diff" and r.y0 >= tp.NWELL_Y[0]]
    assert pfets and max(r.y1 for r in pfets) == tp.PDIFF_TOP == 2350


def test_strip_and_template_numbers():
    assert tp.HVTP_STRIP_Y == (2530, 2910)
    assert tp.HVTP_BAND_Y == (1250, 2910)
    assert tp.HVTP_STRIP_Y[0] - tp.PDIFF_TOP == Cell("rules").rules["hvtp.4"]


def test_double_height_slice_draws_no_strip():
    cell = GENERATORS["wufas__fa13_1"].build()
    assert hvtp(cell) == []
