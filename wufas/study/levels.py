"""Settled SUM and COUT levels of the majority adders: python3 -m wufas.study.levels.

benches/levels.sp walks all 56 ordered transitions between the 8 input
vectors on fa13 and fa15 at schematic level. This script runs it
at each corner and supply, at most two ngspice processes at a time, and
reduces each log to the highest low and lowest high level of SUM and COUT and
the supply current in each input state.
"""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..spice import NUMBER

COMMAND = "python3 -m wufas.study.levels"
ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "levels.sp"
CELLS = ("fa13", "fa15")
STATES = tuple(format(n, "03b") for n in range(8))
OUTPUTS = ("sum", "cout")
# vector period for each supply: at sf and 0.8 V some outputs take tens of us to settle
PERIODS = {1.8: "1u", 1.6: "1u", 1.2: "10u", 0.8: "100u"}
POINTS = {
    f"{process}_025C_{volts}": (process, 25, vdd)
    for process in ("tt", "ss", "ff", "sf", "fs")
    for volts, vdd in (("1v80", 1.8), ("1v20", 1.2), ("0v80", 0.8))
}
POINTS["ss_100C_1v60"] = ("ss", 100, 1.6)
SWING = 0.1            # a level must lie within this fraction of the supply from its rail
START_TOLERANCE = 1e-3  # volts between X's power-up level and the transient's first point
STIFF = ".options method=gear reltol=1e-4"

_NUMBER = NUMBER
_LEVEL = re.compile(rf"^level (fa\d+) (\d+) ([01]{{3}}) ({_NUMBER}) ({_NUMBER}) ({_NUMBER}) ({_NUMBER}) ({_NUMBER}) ({_NUMBER})$")
_X = re.compile(rf"^(powerup|start) (fa\d+) ({_NUMBER})$")


class LevelsError(RuntimeError):
    """A bench log that is missing, incomplete or cannot be read."""


def walk():
    """Input vectors from 000 back to 000 that pass every ordered pair once."""
    unused = {state: [other for other in STATES if other != state] for state in STATES}
    stack, path = ["000"], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


def transitions(states):
    return set(zip(states, states[1:]))


def expected(state):
    """(SUM, COUT) of a full adder for an input vector 'ABC'."""
    ones = state.count("1")
    return ones % 2, int(ones >= 2)


def deck_states(text):
    """Vectors of the bench's measurement loop, in order."""
    match = re.search(r"^foreach state ((?:[01]{3} ?)+)$", text, re.MULTILINE)
    if not match:
        raise LevelsError("bench has no 'foreach state' line")
    return match[1].split()


def run_deck(text, process, temp, vdd, stiff=False, fa15=None):
    """The bench for one corner and supply, with its includes made absolute.

    fa15, where given, is a wufas__fa15_1 subcircuit that stands in for the
    schematic in cells/.
    """
    text, count = re.subn(r"^(\.lib \S+) tt$", rf"\1 {process}", text, flags=re.MULTILINE)
    text, more = re.subn(r"^\.temp 25$", f".temp {temp:g}", text, flags=re.MULTILINE)
    count += more
    text, more = re.subn(r"^\.param vdd=1\.8 period=\S+ ", f".param vdd={vdd:g} period={PERIODS[vdd]} ",
                         text, flags=re.MULTILINE)
    count += more
    if count != 3:
        raise LevelsError("bench lacks its .lib, .temp or .param vdd line")
    if fa15 is not None:
        if not re.search(r"^\.subckt wufas__fa15_1 A B CIN COUT SUM VGND VPWR$", fa15, re.MULTILINE):
            raise LevelsError("stand-in for fa15 has no wufas__fa15_1 subcircuit with the cell's ports")
        text, count = re.subn(r"^\.include \.\./cells/wufas__fa15_1\.spice$",
                              lambda match: fa15.strip(), text, flags=re.MULTILINE)
        if count != 1:
            raise LevelsError("bench does not include wufas__fa15_1")
    cells = BENCH.parent / ".." / "cells"
    text = re.sub(r"^\.include \.\./cells/(\S+)$",
                  lambda match: f".include {(cells / match[1]).resolve()}", text, flags=re.MULTILINE)
    if stiff:
        text = text.replace(f".temp {temp:g}\n", f".temp {temp:g}\n{STIFF}\n", 1)
    return text


def parse(text, states):
    """Per cell: X levels and one record per vector, checked for completeness."""
    if not text or "done" not in text.split():
        raise LevelsError("log is empty or the bench did not finish")
    # a failed measurement leaves the previous vector's value in place
    for line in text.splitlines():
        if line.startswith("Error") or "failed!" in line:
            raise LevelsError(f"ngspice: {line.strip()}")
    cells = {cell: {"powerup": None, "start": None, "vectors": []} for cell in CELLS}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("level "):
            match = _LEVEL.match(line)
            if not match or match[1] not in cells:
                raise LevelsError(f"unreadable line: {line}")
            values = [float(value) for value in match.groups()[3:]]
            sum_end, cout_end, sum_mid, cout_mid, supply, x = values
            cells[match[1]]["vectors"].append({
                "index": int(match[2]), "state": match[3], "sum": sum_end, "cout": cout_end,
                "sum_mid": sum_mid, "cout_mid": cout_mid, "supply_ua": supply, "x": x})
        elif line.startswith(("powerup ", "start ")):
            match = _X.match(line)
            if not match or match[2] not in cells:
                raise LevelsError(f"unreadable line: {line}")
            cells[match[2]][match[1]] = float(match[3])
    for cell, record in cells.items():
        if record["powerup"] is None or record["start"] is None:
            raise LevelsError(f"{cell}: no power-up or start level of X")
        if abs(record["start"] - record["powerup"]) > START_TOLERANCE:
            raise LevelsError(f"{cell}: X starts at {record['start']:.4f} V, power-up level {record['powerup']:.4f} V")
        seen = [vector["state"] for vector in record["vectors"]]
        if seen != list(states) or [vector["index"] for vector in record["vectors"]] != list(range(len(states))):
            raise LevelsError(f"{cell}: {len(seen)} of {len(states)} vectors, or out of order")
    return cells


def worst(vectors):
    """Highest low and lowest high of each output, supply current by state, drift."""
    result = {}
    for position, output in enumerate(OUTPUTS):
        lows = [v[output] for v in vectors if expected(v["state"])[position] == 0]
        highs = [v[output] for v in vectors if expected(v["state"])[position] == 1]
        result[f"{output}_low"] = max(lows)
        result[f"{output}_high"] = min(highs)
    supply = {}
    for vector in vectors:
        supply[vector["state"]] = max(supply.get(vector["state"], -math.inf), vector["supply_ua"])
    result["supply_ua"] = supply
    result["drift"] = max(abs(v[output] - v[f"{output}_mid"]) for v in vectors for output in OUTPUTS)
    x = {}
    for vector in vectors:
        x.setdefault(vector["state"], []).append(vector["x"])
    result["x"] = {state: (min(values), max(values)) for state, values in x.items()}
    result["x_spread"] = max(high - low for low, high in result["x"].values())
    return result


def wrong(name, value, vdd):
    """True where a level lies outside 10% of its rail."""
    if name.endswith("_low"):
        return value > SWING * vdd
    return value < (1 - SWING) * vdd


def mixed_supply(supply):
    """Largest supply current of the six states other than 000 and 111."""
    return max(value for state, value in supply.items() if state not in ("000", "111"))


def run_point(name, build, fa15=None, folder=None):
    process, temp, vdd = POINTS[name]
    folder = Path(folder) if folder else Path(build) / "levels" / name
    folder.mkdir(parents=True, exist_ok=True)
    bench = BENCH.read_text()
    states = deck_states(bench)
    start = time.time()
    for stiff in (False, True):
        deck = folder / "levels.sp"
        deck.write_text(run_deck(bench, process, temp, vdd, stiff, fa15))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "levels.log").write_text(log)
        if "timestep too small" not in log:
            break
    cells = parse(log, states)
    summary = {cell: worst(record["vectors"]) for cell, record in cells.items()}
    for cell, record in cells.items():
        summary[cell]["x_powerup"] = record["powerup"]
    return {"point": name, "process": process, "temp": temp, "vdd": vdd, "period": PERIODS[vdd],
            "stiff": stiff, "seconds": round(time.time() - start, 1), "cells": summary}


def rst_table(cell, results):
    lines = [f".. list-table:: wufas__{cell}_1, settled levels (V) and supply current (uA)",
             "   :header-rows: 1", "",
             "   * - corner", "     - SUM low", "     - SUM high", "     - COUT low", "     - COUT high",
             "     - IDD 000", "     - IDD 111", "     - IDD other six"]
    for result in results:
        vdd, figures = result["vdd"], result["cells"][cell]
        lines.append(f"   * - {result['point']}")
        for name in ("sum_low", "sum_high", "cout_low", "cout_high"):
            value = figures[name]
            mark = " wrong" if wrong(name, value, vdd) else ""
            lines.append(f"     - {value:.3f}{mark}")
        supply = figures["supply_ua"]
        lines += [f"     - {supply['000']:.3g}", f"     - {supply['111']:.3g}",
                  f"     - {mixed_supply(supply):.3g}"]
    return "\n".join(lines) + "\n"


def document(results, wall):
    """The level tables as a document, for doc/majority_levels.rst."""
    head = [f".. Written by {COMMAND}; do not edit.", "", "Majority adder levels", "=====================", "",
            "Settled levels of SUM and COUT and the supply current in each input state, at",
            "schematic level, over all 56 ordered transitions between the 8 input vectors.",
            f"Run: ``{COMMAND}``, {wall:.0f} s on two ngspice processes. A level outside",
            "10% of its rail is marked wrong. *Cells* describes the circuits.", ""]
    return "\n".join(head) + "\n" + "\n".join(rst_table(cell, results) for cell in CELLS)


def report(results):
    lines = []
    for cell in CELLS:
        lines.append(f"wufas__{cell}_1")
        lines.append(f"  {'point':13} {'SUM lo':>7} {'SUM hi':>7} {'COUT lo':>7} {'COUT hi':>7} "
                     f"{'IDD000':>7} {'IDD111':>7} {'IDDmix':>7} {'drift':>6} {'Xspread':>7}")
        for result in results:
            figures, vdd = result["cells"][cell], result["vdd"]
            levels = " ".join(f"{figures[n]:6.3f}{'!' if wrong(n, figures[n], vdd) else ' '}"
                              for n in ("sum_low", "sum_high", "cout_low", "cout_high"))
            supply = figures["supply_ua"]
            lines.append(f"  {result['point']:13} {levels} {supply['000']:7.2f} {supply['111']:7.2f} "
                         f"{mixed_supply(supply):7.2f} {figures['drift']:6.3f} {figures['x_spread']:7.4f}")
    lines.append("! marks a level outside 10% of its rail. drift: largest change of SUM or COUT over the")
    lines.append("second half of a vector. Xspread: largest spread of X over visits to one input state.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("points", nargs="*", default=list(POINTS))
    args = parser.parse_args(argv)
    unknown = [name for name in args.points if name not in POINTS]
    if unknown:
        parser.error(f"unknown point {' '.join(unknown)}")

    start = time.time()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda name: run_point(name, args.build), args.points))
    wall = time.time() - start

    out = Path(args.build) / "levels"
    (out / "levels.json").write_text(json.dumps({"command": COMMAND, "wall_seconds": round(wall, 1),
                                                 "results": results}, indent=1))
    (out / "majority_levels.rst").write_text(document(results, wall))
    print(report(results))
    print(f"wall time {wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
