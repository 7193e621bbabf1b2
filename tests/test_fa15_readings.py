from pathlib import Path

import pytest

from wufas.study import fa15_readings as readings
from wufas.study import levels
from wufas.study.levels import LevelsError

CASES = Path(__file__).parent / "cases"
GARBLED = CASES / "fa15_levels_garbled.txt"


def point(vdd=1.8, sum_low=0.1, sum_high=1.7, cout_low=0.05, cout_high=1.75):
    return {"vdd": vdd, "sum_low": sum_low, "sum_high": sum_high, "cout_low": cout_low, "cout_high": cout_high}


def entry(reading, margin_low, width=9.14):
    # margin_low sets SUM's worst low as a fraction of the supply below half of it
    return {"reading": reading, "width": width,
            "points": {"tt_025C_1v80": point(sum_low=1.8 * (0.5 - margin_low)),
                       "ss_100C_1v60": point(vdd=1.6, sum_low=1.6 * (0.5 - margin_low))}}


# schematics

def test_rails_at_least_width_is_the_cell_schematic():
    assert readings.schematic("rails", 1, 1) == readings.CELL.read_text()


@pytest.mark.parametrize("reading", list(readings.READINGS))
def test_every_reading_keeps_the_device_count_and_front_end(reading):
    text = readings.schematic(reading, 2, 3)
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 18 and len(set(devices)) == 18
    assert "XM5 SUM VGND COUTN VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in text


def test_widest_size_stays_in_the_budget():
    assert readings.total_width(readings.schematic("rails", 4, 4)) == pytest.approx(21.74)


def test_front_end_without_its_networks_line_fails():
    with pytest.raises(LevelsError):
        readings.front_end(".subckt wufas__fa15_1 A B CIN COUT SUM VGND VPWR\n.ends\n")


def test_bench_takes_a_stand_in_for_fa15():
    text = levels.run_deck(levels.BENCH.read_text(), "ss", 100, 1.6, fa15=readings.schematic("carry", 2, 1))
    assert "XM6 Q1 A COUT VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15" in text
    assert "wufas__fa15_1.spice" not in text and "wufas__fa13_1.spice" in text


def test_bench_refuses_a_stand_in_without_the_cell():
    with pytest.raises(LevelsError):
        levels.run_deck(levels.BENCH.read_text(), "tt", 25, 1.8, fa15=".subckt other A B\n.ends\n")


# margin

@pytest.mark.parametrize("order", [1, -1])
def test_margin_is_the_worst_of_unequal_levels(order):
    lows = [0.5, 0.3][::order]
    figures = point(sum_low=lows[0], cout_low=lows[1], sum_high=1.5, cout_high=1.6)
    assert readings.margin(figures) == pytest.approx((0.9 - 0.5) / 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_one_failing_corner_fails(order):
    points = [point(), point(vdd=1.6, sum_high=0.95)][::order]
    assert not readings.works(points)


def test_just_past_the_margin_does_not_work():
    assert not readings.works([point(sum_low=0.9 - 0.18 + 0.001)])
    assert not readings.works([point(vdd=1.6, cout_high=0.8 + 0.16 - 0.001)])


def test_just_inside_the_margin_works():
    assert readings.works([point(sum_low=0.9 - 0.18 - 0.001), point(vdd=1.6, cout_high=0.8 + 0.16 + 0.001)])


def test_no_points_fails():
    with pytest.raises(LevelsError):
        readings.works([])


# pick

@pytest.mark.parametrize("order", [1, -1])
def test_best_reading_without_a_working_one_has_the_largest_margin(order):
    entries = [entry("rails", -0.3), entry("carry", -0.1), entry("gated", -0.2)][::order]
    assert readings.best(entries)["reading"] == "carry"


@pytest.mark.parametrize("order", [1, -1])
def test_best_working_reading_is_the_narrowest(order):
    entries = [entry("rails", 0.2, width=14.0), entry("carry", 0.12, width=11.0),
               entry("gated", 0.3, width=21.0), entry("wide", -0.1, width=9.14)][::order]
    assert readings.best(entries)["reading"] == "carry"


# logs

def test_missing_log_fails(tmp_path):
    with pytest.raises(LevelsError):
        readings.figures(tmp_path / "levels.log", 1.8)


def test_garbled_log_fails():
    with pytest.raises(LevelsError):
        readings.figures(GARBLED, 1.8)


def test_repaired_log_is_read(tmp_path):
    log = tmp_path / "levels.log"
    log.write_text(GARBLED.read_text().replace("1.79#622e+00", "1.796220e+00"))
    figures = readings.figures(log, 1.8)
    assert figures["sum_000"] == 0 and figures["sum_111"] == pytest.approx(1.8)
    assert figures["sum_high"] == pytest.approx(1.79622) and figures["idd_000"] == 0.5
