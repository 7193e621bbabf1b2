from pathlib import Path

import pytest

from wufas import structures, template as tp
from wufas.cells import GENERATORS, fa26
from wufas.study import levels

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def cell():
    return fa26.build()


def test_is_registered():
    assert GENERATORS[fa26.NAME] is fa26


def test_size_in_sites(cell):
    assert cell.height == tp.HEIGHT
    assert cell.width == 29 * tp.SITE


def test_carry_pins_follow_the_template(cell):
    cin, cout = structures.check_adder(cell)
    assert cin.x0 == 0 and cout.x1 == cell.width
    assert cin.y0 < tp.LINE[3] < cin.y1 and cout.y0 < tp.LINE[3] < cout.y1


def test_pins_and_directions(cell):
    directions = {name: pin["direction"] for name, pin in cell.pins.items()}
    assert directions == {"A": "INPUT", "B": "INPUT", "CIN": "INPUT", "SUM": "OUTPUT", "COUT": "OUTPUT",
                          "VGND": "INOUT", "VPWR": "INOUT"}
    assert {shape.layer for shape in cell.pins["SUM"]["shapes"]} == {"li1"}


def test_thirteen_nfets_and_thirteen_pfets(cell):
    diffusion = [shape for shape in cell.flat_rects() if shape.layer == "diff"]
    poly = [shape for shape in cell.flat_rects() if shape.layer == "poly"]
    gates = {"n": set(), "p": set()}
    for strip in diffusion:
        kind = "n" if strip.y1 <= tp.NWELL_Y[0] else "p"
        for bar in poly:
            if bar.x0 > strip.x0 and bar.x1 < strip.x1 and bar.y0 < strip.y0 and bar.y1 > strip.y1:
                gates[kind].add((bar.x0, strip.y0))
    assert len(gates["n"]) == 13 and len(gates["p"]) == 13


def test_schematic_has_26_devices_at_the_least_size():
    lines = [line.split() for line in (ROOT / "cells" / f"{fa26.NAME}.spice").read_text().splitlines()
             if line.startswith("X")]
    assert len(lines) == 26
    sizes = {(words[5], words[6], words[7]) for words in lines}
    assert sizes == {("sky130_fd_pr__nfet_01v8", "w=0.42", "l=0.15"),
                     ("sky130_fd_pr__pfet_01v8", "w=0.5", "l=0.15")}


def test_level_bench_walks_every_ordered_pair():
    assert levels.deck_states((ROOT / "benches" / "levels_fa26.sp").read_text()) == levels.walk()
