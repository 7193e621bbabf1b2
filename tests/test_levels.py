import pytest

from wufas.study import levels
from wufas.study.levels import LevelsError

STATES = levels.walk()


def log(cells=levels.CELLS, states=STATES, start_offset=0.0, extra=""):
    lines = []
    for cell in cells:
        lines.append(f"powerup {cell} 0.211114")
        lines.append(f"start {cell} {0.211114 + start_offset}")
    for index, state in enumerate(states):
        total, carry = levels.expected(state)
        for cell in cells:
            lines.append(f"level {cell} {index} {state} {1.8 * total} {1.8 * carry} "
                         f"{1.8 * total} {1.8 * carry} 0.5 0.3")
    return "\n".join(lines) + extra + "\ndone\n"


def vector(state, total, carry, supply=0.1, x=0.3):
    return {"state": state, "sum": total, "cout": carry, "sum_mid": total, "cout_mid": carry,
            "supply_ua": supply, "x": x}


# input sequence

def test_walk_passes_every_ordered_pair_once():
    assert len(STATES) == 57 and STATES[0] == STATES[-1] == "000"
    assert len(levels.transitions(STATES)) == 56


def test_bench_measures_the_same_sequence():
    assert levels.deck_states(levels.BENCH.read_text()) == STATES


def test_truth_table():
    assert [levels.expected(state) for state in ("000", "001", "011", "111")] == [(0, 0), (1, 0), (0, 1), (1, 1)]


# run deck

def test_run_deck_sets_corner_supply_and_period():
    text = levels.run_deck(levels.BENCH.read_text(), "sf", 100, 0.8)
    assert "sky130.lib.spice sf\n" in text and ".temp 100\n" in text
    assert ".param vdd=0.8 period=100u " in text
    assert "../cells/" not in text


def test_run_deck_refuses_a_bench_without_its_corner_line():
    with pytest.raises(LevelsError):
        levels.run_deck("title\n.temp 25\n", "ss", 25, 1.8)


# log

def test_complete_log_is_read():
    cells = levels.parse(log(), STATES)
    assert len(cells["fa15"]["vectors"]) == 57 and cells["fa13"]["powerup"] == pytest.approx(0.211114)


@pytest.mark.parametrize("text", ["", "ngspice stopped\n", log().replace("done", "")])
def test_missing_output_fails(text):
    with pytest.raises(LevelsError):
        levels.parse(text, STATES)


def test_garbled_number_fails():
    with pytest.raises(LevelsError):
        levels.parse(log().replace("level fa15 3 010 1.8", "level fa15 3 010 1.8x", 1), STATES)


def test_missing_vector_fails():
    with pytest.raises(LevelsError):
        levels.parse(log(states=STATES[:-1]), STATES)


def test_missing_cell_fails():
    with pytest.raises(LevelsError):
        levels.parse(log(cells=levels.CELLS[:1]), STATES)


def test_failed_measurement_fails():
    with pytest.raises(LevelsError):
        levels.parse(log(extra="\nError: measure  sumend  find(AT) : out of interval"), STATES)


def test_x_not_started_at_its_power_up_level_fails():
    with pytest.raises(LevelsError):
        levels.parse(log(start_offset=0.01), STATES)


# worst levels

@pytest.mark.parametrize("order", [1, -1])
def test_worst_levels_in_either_order(order):
    vectors = [vector("000", 0.05, 0.02), vector("000", 0.12, 0.01),
               vector("111", 1.70, 1.75), vector("111", 1.62, 1.79),
               vector("001", 1.66, 0.03), vector("011", 0.02, 1.64)][::order]
    result = levels.worst(vectors)
    assert result["sum_low"] == 0.12 and result["sum_high"] == 1.62
    assert result["cout_low"] == 0.03 and result["cout_high"] == 1.64


@pytest.mark.parametrize("order", [1, -1])
def test_supply_current_is_the_largest_visit(order):
    vectors = [vector("000", 0, 0, supply=17.0), vector("000", 0, 0, supply=18.5),
               vector("111", 1.8, 1.8, supply=40.0), vector("110", 0, 1.8, supply=0.7)][::order]
    supply = levels.worst(vectors)["supply_ua"]
    assert supply["000"] == 18.5 and levels.mixed_supply(supply) == 0.7


def test_ten_percent_bound():
    assert levels.wrong("sum_low", 0.19, 1.8) and not levels.wrong("sum_low", 0.17, 1.8)
    assert levels.wrong("cout_high", 1.61, 1.8) and not levels.wrong("cout_high", 1.63, 1.8)
