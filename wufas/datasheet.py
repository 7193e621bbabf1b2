"""The library's datasheet in reStructuredText, from Liberty and LEF: python3 -m wufas.datasheet."""

import argparse
import math
import re
import sys
import textwrap
import types
from dataclasses import dataclass
from pathlib import Path

from . import cells as generators
from . import liberty, pictures
from .library import CELLS, CORNERS, when

COMMAND = "python3 -m wufas.datasheet"

# one grid point that needs no interpolation: the third slew and the third load
SLEW_INDEX = 2
LOAD_INDEX = 2
GRID = 5
WRAP = 100

# units that the conversions below assume
UNITS = {"time_unit": "1ns", "voltage_unit": "1v", "current_unit": "1ma",
         "leakage_power_unit": "1nw", "capacitive_load_unit": "1, pf"}
PS_PER_NS = 1000.0
FF_PER_PF = 1000.0
FJ_PER_PJ = 1000.0

NO_TIMING = {
    "block": "It has no timing views, because it holds no logic.",
    "macro": "It has no timing views, because it is a test structure whose delay its own bench measures.",
}


class DatasheetError(ValueError):
    """An input that the datasheet cannot be written from."""


@dataclass
class Arc:
    pin: str
    output: str
    corner: str
    rise: float          # ns, the worst side state's cell_rise
    rise_when: str
    fall: float
    fall_when: str
    rise_energy: float   # pJ, the largest side state's rise_power
    fall_energy: float
    slew: float          # ns
    load: float          # pF


def figure(value, digits=4):
    """A number to `digits` significant figures, never in exponent form."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def paragraph(text):
    return textwrap.wrap(text, WRAP, break_on_hyphens=False) + [""]


def table(header, rows):
    """A simple reStructuredText table; header None leaves the header row out."""
    lines = ([header] if header else []) + rows
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    out = [rule]
    if header:
        out += [row(header), rule]
    out += [row(cells) for cells in rows]
    return out + [rule]


def description(name):
    """The first line of the cell generator's docstring, which begins with the cell's name."""
    for module in vars(generators).values():
        if not isinstance(module, types.ModuleType) or not module.__doc__:
            continue
        first = module.__doc__.strip().splitlines()[0]
        names, colon, text = first.partition(": ")
        if colon and name in re.split(r",\s*|\s+and\s+", names):
            return text[0].upper() + text[1:]
    return ""


def check_units(path):
    units = liberty.read_units(path)
    for name, value in UNITS.items():
        if units.get(name) != value:
            raise DatasheetError(f"{path}: {name} is {units.get(name, 'missing')}, and the datasheet reads {value}")


def _point(path, cell, what, slews, loads):
    if len(slews) != GRID or len(loads) != GRID:
        raise DatasheetError(f"{path}: {what} of {cell} is not on a {GRID} x {GRID} grid")
    return slews[SLEW_INDEX], loads[LOAD_INDEX]


def _worst(path, spec, pin, output, sides, kind, group_kind="timing"):
    """(value, when) of the largest table value at the grid point over the side states.

    The first side state wins a tie, so the page does not change between runs.
    """
    best, point = None, None
    for side in sides:
        condition = when(side)
        slews, loads, rows = liberty.read_table(path, spec.name, output, pin, condition, kind, group_kind)
        here = _point(path, spec.name, f"{kind} from {pin} to {output}", slews, loads)
        if point is not None and here != point:
            raise DatasheetError(f"{path}: the tables of {spec.name} from {pin} to {output} differ in their grid")
        point = here
        value = rows[SLEW_INDEX][LOAD_INDEX]
        if best is None or value > best[0]:
            best = (value, condition)
    return best, point


def arcs(spec, corner, path):
    """Every input to every output it can change, at the grid point."""
    sides = {}
    for pin, side, moved in spec.arcs():
        for output, _ in moved:
            sides.setdefault((pin, output), []).append(side)
    found = []
    for pin in spec.inputs:
        for output in spec.outputs:
            if (pin, output.name) not in sides:
                continue
            states = sides[(pin, output.name)]
            (rise, rise_when), point = _worst(path, spec, pin, output.name, states, "cell_rise")
            (fall, fall_when), _ = _worst(path, spec, pin, output.name, states, "cell_fall")
            (rise_energy, _), _ = _worst(path, spec, pin, output.name, states, "rise_power", "internal_power")
            (fall_energy, _), _ = _worst(path, spec, pin, output.name, states, "fall_power", "internal_power")
            found.append(Arc(pin, output.name, corner, rise, rise_when, fall, fall_when,
                             rise_energy, fall_energy, *point))
    return found


def largest_state(states):
    """(when, value) of the state with the most leakage; the first wins a tie."""
    best = None
    for condition, value in states:
        if best is None or value > best[1]:
            best = (condition, value)
    return best


def _drive(name):
    match = re.search(r"_(\d+)$", name)
    return match.group(1) if match else ""


def _limits(spec, liberties):
    """The outputs' max_capacitance, outputs with the same limits named together."""
    groups = {}
    for output in spec.outputs:
        values = tuple(liberty.read_capacitance(path, spec.name, output.name, "max_capacitance")
                       for path in liberties.values())
        groups.setdefault(values, []).append(output.name)
    parts = []
    for values, names in groups.items():
        where = " and ".join(names)
        if len(set(values)) == 1:
            parts.append(f"{values[0] * FF_PER_PF:g} fF on {where}")
        else:
            parts += [f"{value * FF_PER_PF:g} fF on {where} at {corner}"
                      for corner, value in zip(liberties, values)]
    return ", ".join(parts)


def _size_table(spec, macro, liberties):
    width, height, _ = macro
    rows = [["Area", f"{round(width * height, 6):g} um2"], ["Size", f"{width:.3f} x {height:.3f} um"]]
    strength = _drive(spec.name)
    if strength and spec.outputs:
        rows.append(["Drive", f"{strength}, up to {_limits(spec, liberties)}"])
    return table(None, rows)


def _pin_table(spec, macro, liberties):
    _, _, pins = macro
    timed = spec.kind in ("logic", "tap")
    header = ["Pin", "Direction"] + ([f"{corner} (fF)" for corner in liberties] if timed else [])
    rows = []
    for pin, direction, use in pins:
        kind = use if use in ("power", "ground") else direction
        cells = [pin, kind]
        if timed:
            for path in liberties.values():
                if use in ("power", "ground"):
                    cells.append("")
                elif direction == "output":
                    limit = liberty.read_capacitance(path, spec.name, pin, "max_capacitance")
                    cells.append(f"max {limit * FF_PER_PF:g}")
                else:
                    cells.append(figure(liberty.read_capacitance(path, spec.name, pin) * FF_PER_PF))
        rows.append(cells)
    return table(header, rows)


def _leakage_table(spec, liberties):
    rows = []
    for corner, path in liberties.items():
        mean, states = liberty.read_leakage(path, spec.name)
        if states:
            condition, value = largest_state(states)
            rows.append([corner, figure(mean), figure(value), condition])
        else:
            rows.append([corner, figure(mean), "", ""])
    return table(["Corner", "Leakage (nW)", "Largest state (nW)", "Largest state"], rows)


def _arc_table(found):
    header = ["Input", "Output", "Corner", "Rise delay (ps)", "Rise state", "Fall delay (ps)", "Fall state",
              "Rise energy (fJ)", "Fall energy (fJ)"]
    rows = [[arc.pin, arc.output, arc.corner, figure(arc.rise * PS_PER_NS), arc.rise_when or "none",
             figure(arc.fall * PS_PER_NS), arc.fall_when or "none",
             figure(arc.rise_energy * FJ_PER_PJ), figure(arc.fall_energy * FJ_PER_PJ)] for arc in found]
    return table(header, rows)


def section(spec, macro, liberties, found):
    """The lines of one cell's section; found holds its arcs at every corner."""
    lines = [spec.name, "-" * len(spec.name), ""]
    text = description(spec.name)
    if text:
        lines += paragraph(text)
    if spec.kind in NO_TIMING:
        lines += paragraph(NO_TIMING[spec.kind])
    lines += _size_table(spec, macro, liberties) + [""]
    lines += _pin_table(spec, macro, liberties) + [""]
    if spec.kind in NO_TIMING:
        return lines

    lines += _leakage_table(spec, liberties) + [""]
    if not found:
        return lines + paragraph("It has no timing arcs, because it has no output.")
    loads = {arc.load for arc in found}
    if len(loads) != 1:
        raise DatasheetError(f"the tables of {spec.name} differ in their load index between corners")
    lines += paragraph(f"The arcs are read at a load of {figure(loads.pop() * FF_PER_PF)} fF.")
    lines += _arc_table(found) + [""]
    if spec.name in pictures.adders():
        picture = (pictures.FOLDER / f"{spec.name}.png").as_posix()
        lines += paragraph(f"The layout is drawn in ``{picture}``, which ``make`` writes and which is not committed.")
    return lines


def write(liberties, lef, cells=CELLS):
    """The whole page as text; liberties maps each corner to its Liberty file."""
    for path in liberties.values():
        check_units(path)
    macros = liberty.read_lef(lef)
    body, slews = [], set()
    for name, spec in cells.items():
        if name not in macros:
            raise DatasheetError(f"{lef} has no macro {name}")
        found = []
        if spec.kind not in NO_TIMING:
            for corner, path in liberties.items():
                found += arcs(spec, corner, path)
        found.sort(key=lambda arc: (spec.inputs.index(arc.pin), [o.name for o in spec.outputs].index(arc.output)))
        slews.update(arc.slew for arc in found)
        body += section(spec, macros[name], liberties, found)
    if len(slews) != 1:
        raise DatasheetError(f"the Liberty tables give {len(slews)} slews at the grid point, and the page states one")

    inputs = [Path(path).name for path in liberties.values()]
    head = [f".. Written by {COMMAND} from {', '.join(inputs)} and {Path(lef).name}; do not edit.", "",
            "Datasheet", "=========", ""]
    head += paragraph("This page gives every cell of the Wufas library with its pins, size, drive, leakage and "
                      f"main arcs, as the Liberty files at {' and '.join(liberties)} and the LEF state them.")
    head += paragraph("Each arc runs from an input to an output that it can change, and rise and fall name the "
                      "output's edge. Delay and internal energy are read from the tables at one grid point, so "
                      f"no figure is interpolated: an input slew of {figure(slews.pop())} ns (20% to 80%, the "
                      "third of five slew points) and the third of the cell's five load points, which each cell "
                      "states. Where an arc has a timing group for each state of the other inputs, the delay is "
                      "the largest over those states, and the state that gives it is named. The energy is the "
                      "largest over the same states.")
    head += paragraph("Inputs give their capacitance and outputs their max_capacitance. Leakage is Liberty's "
                      "cell_leakage_power, the mean over every input state. The largest state is given beside "
                      "it, because the mean hides a state with a large static current.")
    return "\n".join(head + body).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--lib", type=Path, default=Path("build/lib"), help="folder of wufas__CORNER.lib")
    parser.add_argument("--lef", type=Path, default=Path("build/lef/wufas.lef"))
    parser.add_argument("--out", type=Path, default=Path("build/doc/datasheet.rst"))
    args = parser.parse_args(argv)
    liberties = {corner: args.lib / f"wufas__{corner}.lib" for corner in CORNERS}
    try:
        text = write(liberties, args.lef)
    except (DatasheetError, liberty.LibertyError, liberty.LefError) as error:
        sys.exit(f"{COMMAND}: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
