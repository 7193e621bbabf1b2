import pytest

from wufas.study import xbench
from wufas.study.xbench import LogError

LEVELS = {"000": 0.21, "001": 0.52, "010": 0.51, "100": 0.50,
          "011": 0.76, "101": 0.77, "110": 0.78, "111": 1.18}


def log(levels=LEVELS, vth=0.65, extra="", power_up=None):
    power_up = levels["000"] if power_up is None else power_up
    lines = ["Note: Transient op finished successfully", f"pu_000 = {power_up:.6e}"]
    lines += [f"x_{state}               =  {volts:.6e}" for state, volts in levels.items()]
    lines.append(f"vth                 =  {vth:.6e}")
    return "\n".join(lines) + "\n" + extra


def run(tmp_path, capsys, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    code = xbench.main([str(path)])
    return code, capsys.readouterr()


def printed(out, name):
    return float(next(line.split("=")[1] for line in out.splitlines() if line.startswith(name + " ")))


# margin sign at the limit

def test_threshold_just_inside_x2_gives_a_small_positive_margin(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log(vth=0.76 - 0.0001))
    assert code == 0
    assert printed(out.out, "margin_mv") == pytest.approx(0.1, abs=1e-6)


def test_threshold_just_past_x2_gives_a_negative_margin(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log(vth=0.76 + 0.0001))
    assert code == 0
    assert printed(out.out, "margin_mv") == pytest.approx(-0.1, abs=1e-6)


def test_threshold_just_past_x1_gives_a_negative_margin():
    levels = xbench.read_levels(log(vth=0.52 - 0.0001))
    assert 1000 * xbench.margin(levels) == pytest.approx(-0.1, abs=1e-6)


# nearer of X1 and X2

def test_x1_is_nearer():
    levels = xbench.read_levels(log(vth=0.60))
    assert xbench.margin(levels) == pytest.approx(0.60 - 0.52)


def test_x2_is_nearer():
    levels = xbench.read_levels(log(vth=0.70))
    assert xbench.margin(levels) == pytest.approx(0.76 - 0.70)


@pytest.mark.parametrize("order", [("001", "010", "100"), ("100", "010", "001")])
def test_highest_one_high_level_is_x1_in_either_order(order):
    levels = dict(LEVELS) | dict(zip(order, (0.50, 0.51, 0.53)))
    assert xbench.window(xbench.read_levels(log(levels)))[0] == 0.53


@pytest.mark.parametrize("order", [("011", "101", "110"), ("110", "101", "011")])
def test_lowest_two_high_level_is_x2_in_either_order(order):
    levels = dict(LEVELS) | dict(zip(order, (0.75, 0.77, 0.79)))
    assert xbench.window(xbench.read_levels(log(levels)))[1] == 0.75


# start from the power-up level

def test_x_just_within_its_power_up_level_is_taken(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log(power_up=0.21 + 0.0009))
    assert code == 0 and "margin_mv" in out.out


def test_x_just_past_its_power_up_level_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log(power_up=0.21 + 0.0011))
    assert code != 0
    assert "power-up" in out.err and "margin_mv" not in out.out


def test_x_started_at_zero_fails(tmp_path, capsys):
    levels = dict(LEVELS, **{"000": 0.0})
    code, out = run(tmp_path, capsys, log(levels, power_up=0.21))
    assert code != 0 and "power-up" in out.err


# broken logs

def test_missing_level_fails(tmp_path, capsys):
    levels = {state: volts for state, volts in LEVELS.items() if state != "101"}
    code, out = run(tmp_path, capsys, log(levels))
    assert code != 0
    assert "x_101" in out.err and "margin_mv" not in out.out


def test_missing_threshold_fails(tmp_path, capsys):
    text = "\n".join(line for line in log().splitlines() if not line.startswith("vth"))
    code, out = run(tmp_path, capsys, text)
    assert code != 0 and "vth" in out.err


@pytest.mark.parametrize("word", ["failed", "nan", "0.5.2", "", "inf"])
def test_garbled_level_fails(tmp_path, capsys, word):
    text = log().replace("x_011               =  7.600000e-01", f"x_011 = {word}")
    code, out = run(tmp_path, capsys, text)
    assert code != 0
    assert "x_011" in out.err and "margin_mv" not in out.out


def test_level_printed_twice_fails():
    with pytest.raises(LogError, match="2 times"):
        xbench.read_levels(log(extra="vth = 6.6e-01\n"))


def test_missing_log_fails(tmp_path, capsys):
    code = xbench.main([str(tmp_path / "absent.log")])
    assert code != 0
    assert "cannot read" in capsys.readouterr().err


def test_empty_log_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, "")
    assert code != 0 and "x_000" in out.err


# fa13's own X, threshold read on a ramp

FA13 = {"000": 0.274, "001": 0.570, "010": 0.563, "100": 0.563,
        "011": 0.813, "101": 0.814, "110": 0.805, "111": 1.278}


def ramp_log(levels=FA13, rise=0.6547, fall=0.6515, again=None, skip=()):
    vth = (rise + fall) / 2
    again = levels["001"] if again is None else again
    lines = log(levels, vth=vth).splitlines()
    lines += [f"x_001_again         =  {again:.6e}", f"vth_rise            =  {rise:.6e}",
              f"vth_fall            =  {fall:.6e}"]
    return "\n".join(line for line in lines if line.split("=")[0].strip() not in skip) + "\n"


def run_ramp(tmp_path, capsys, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    code = xbench.main(["--ramp", str(path)])
    return code, capsys.readouterr()


def test_fa13_log_gives_its_margin(tmp_path, capsys):
    code, out = run_ramp(tmp_path, capsys, ramp_log())
    assert code == 0
    assert printed(out.out, "x1") == pytest.approx(0.570)
    assert printed(out.out, "x2") == pytest.approx(0.805)
    assert printed(out.out, "margin_mv") == pytest.approx(1000 * (0.6531 - 0.570), abs=1e-3)


def test_fa13_threshold_just_past_x1_gives_a_negative_margin(tmp_path, capsys):
    code, out = run_ramp(tmp_path, capsys, ramp_log(rise=0.5700, fall=0.5698))
    assert code == 0
    assert printed(out.out, "margin_mv") == pytest.approx(-0.1, abs=1e-3)


def test_fa13_threshold_just_past_x2_gives_a_negative_margin(tmp_path, capsys):
    code, out = run_ramp(tmp_path, capsys, ramp_log(rise=0.8052, fall=0.8050))
    assert code == 0
    assert printed(out.out, "margin_mv") == pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("order", [("001", "010", "100"), ("100", "010", "001")])
def test_fa13_x1_is_the_highest_one_high_level_in_either_order(tmp_path, capsys, order):
    levels = dict(FA13) | dict(zip(order, (0.561, 0.566, 0.571)))
    code, out = run_ramp(tmp_path, capsys, ramp_log(levels))
    assert code == 0
    assert printed(out.out, "x1") == pytest.approx(0.571)
    assert printed(out.out, "margin_mv") == pytest.approx(1000 * (0.6531 - 0.571), abs=1e-3)


@pytest.mark.parametrize("order", [("011", "101", "110"), ("110", "101", "011")])
def test_fa13_x2_is_the_lowest_two_high_level_in_either_order(tmp_path, capsys, order):
    # a threshold near X2, so the margin is taken from the lowest two-high level
    levels = dict(FA13) | dict(zip(order, (0.702, 0.712, 0.722)))
    code, out = run_ramp(tmp_path, capsys, ramp_log(levels, rise=0.6551, fall=0.6511))
    assert code == 0
    assert printed(out.out, "x2") == pytest.approx(0.702)
    assert printed(out.out, "margin_mv") == pytest.approx(1000 * (0.702 - 0.6531), abs=1e-3)


def test_fa13_crossings_just_within_their_tolerance_are_taken(tmp_path, capsys):
    code, out = run_ramp(tmp_path, capsys, ramp_log(rise=0.6581 - 0.00001, fall=0.6481))
    assert code == 0 and "margin_mv" in out.out


def test_fa13_crossings_too_far_apart_fail(tmp_path, capsys):
    code, out = run_ramp(tmp_path, capsys, ramp_log(rise=0.6581 + 0.00001, fall=0.6481))
    assert code != 0
    assert "too fast" in out.err and "margin_mv" not in out.out


def test_fa13_x_moved_by_the_ramps_fails(tmp_path, capsys):
    code, out = run_ramp(tmp_path, capsys, ramp_log(again=0.570 + 0.0011))
    assert code != 0
    assert "x_001_again" in out.err and "margin_mv" not in out.out


@pytest.mark.parametrize("name", ["vth_rise", "vth_fall", "x_001_again", "x_110", "vth"])
def test_fa13_missing_line_fails(tmp_path, capsys, name):
    code, out = run_ramp(tmp_path, capsys, ramp_log(skip=(name,)))
    assert code != 0
    assert f"'{name} = volts'" in out.err and "margin_mv" not in out.out


@pytest.mark.parametrize("word", ["failed!", "nan", "6.5e-01.2", ""])
def test_fa13_garbled_crossing_fails(tmp_path, capsys, word):
    text = ramp_log().replace("vth_fall            =  6.515000e-01", f"vth_fall = {word}")
    assert text != ramp_log()
    code, out = run_ramp(tmp_path, capsys, text)
    assert code != 0
    assert "vth_fall" in out.err and "margin_mv" not in out.out


def test_fa13_failed_measure_fails(tmp_path, capsys):
    # ngspice's own words when a crossing is never reached
    text = ramp_log(skip=("vth_rise",)) + "Error: measure  vth_rise  when(WHEN) : out of interval\n"
    code, out = run_ramp(tmp_path, capsys, text)
    assert code != 0 and "vth_rise" in out.err


def test_plain_log_is_refused_under_ramp(tmp_path, capsys):
    code, out = run_ramp(tmp_path, capsys, log())
    assert code != 0 and "vth_rise" in out.err
