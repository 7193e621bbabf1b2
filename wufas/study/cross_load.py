"""SUM's delay of fa13 against the load on COUT: python3 -m wufas.study.cross_load.

In fa13 COUT drives SUM_N through the pass pfet, so SUM follows COUT whenever
both move. Each arc from A to SUM is run at the grid's middle slew with SUM at
the grid's middle load and COUT at a load of its own, in the characteriser's
own deck, and set beside the Liberty table, which is taken with both outputs at
the same load.
"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import characterize, liberty
from ..library import CORNERS, when

COMMAND = "python3 -m wufas.study.cross_load"
CELL = "wufas__fa13_1"
PIN = "A"
POINT = (2, 2)   # middle slew and middle load of the grid
COUT_LOADS_PF = (0.0005, 0.005, 0.02, 0.05)
KINDS = {True: "cell_rise", False: "cell_fall"}


class CrossLoadError(RuntimeError):
    """A Liberty file that is missing or lacks an arc, or a run that gave no delay."""


def edge(run, output):
    """rise or fall of an output that the run moves, held for one it does not."""
    sense = dict(run["moved"]).get(output)
    if sense is None:
        return "held"
    return "rise" if run["rising"] == (sense == "positive_unate") else "fall"


def plan(job, cout_loads, arcs=None):
    """One run per arc from A to SUM and COUT load, grouped by starting state.

    arcs limits the runs to some (side state, A rising) pairs.
    """
    slew, sum_load = job.grid.point(*POINT)
    runs = []
    for run in job.plan():
        if run["pin"] != PIN or run["key"][3:] != POINT or "SUM" not in dict(run["moved"]):
            continue
        if arcs is not None and (when(run["side"]), run["rising"]) not in arcs:
            continue
        for cout in cout_loads:
            # the longer window of the characteriser's retry, for the heaviest output
            tstop = job.window(slew, max(sum_load, cout), settle=True)
            runs.append(dict(run, loads={"SUM": sum_load, "COUT": cout}, tstop=tstop))
    if not runs:
        raise CrossLoadError(f"{CELL}: no arc from {PIN} to SUM matches {arcs}")
    runs.sort(key=lambda run: tuple(run["start"][pin] for pin in job.spec.inputs))
    return runs


def measure(corner, netlist, folder, pdk_root, cout_loads=COUT_LOADS_PF, arcs=None):
    """SUM delays in ns, one record per arc and COUT load."""
    job = characterize.Job(CELL, corner, netlist, folder, pdk_root)
    job.powerup()
    runs = plan(job, cout_loads, arcs)
    _, values = job.simulate(runs, "cross_load")
    records = []
    for index, run in enumerate(runs):
        problem = characterize.check(run, values.get(index), job.vdd)
        if problem:
            raise characterize.MeasureError(f"{CELL} at {corner}: {characterize.describe(run)}, "
                                            f"COUT {run['loads']['COUT']} pF: {problem}")
        records.append({"side": when(run["side"]), "sum": edge(run, "SUM"), "cout": edge(run, "COUT"),
                        "cout_pf": run["loads"]["COUT"], "sum_pf": run["loads"]["SUM"],
                        "slew_ns": run["slew"], "delay_ns": values[index]["d_SUM"] * 1e9})
    return records


def liberty_delay(path, side, sum_rising, point=POINT):
    """The Liberty table's SUM delay of the arc from A under `side`, at a grid point."""
    try:
        arcs = liberty.read_delays(path)
    except OSError as error:
        raise CrossLoadError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise CrossLoadError(str(error)) from None
    if CELL not in arcs:
        raise CrossLoadError(f"{path} has no cell {CELL}")
    kind = KINDS[sum_rising]
    for pin, output, condition, tables in arcs[CELL]:
        if (pin, output, condition) == (PIN, "SUM", side):
            rows = tables[kind]
            slew_index, load_index = point
            if slew_index >= len(rows) or load_index >= len(rows[slew_index]):
                raise CrossLoadError(f"{path}: {kind} of {PIN} to SUM when {side} has no point {point}")
            return rows[slew_index][load_index]
    raise CrossLoadError(f"{path}: {CELL} has no timing group from {PIN} to SUM when {side}")


def table(records, lib):
    """Rows of (side, SUM edge, COUT edge, delays by COUT load, Liberty delay).

    Arcs where COUT moves come first, because those are the ones its load slows.
    """
    rows = {}
    for record in records:
        key = (record["cout"] == "held", record["side"], record["sum"], record["cout"])
        rows.setdefault(key, {})[record["cout_pf"]] = record["delay_ns"]
    return [(side, sum_edge, cout_edge, delays, liberty_delay(lib, side, sum_edge == "rise"))
            for (_, side, sum_edge, cout_edge), delays in sorted(rows.items())]


def rst(corner, rows, loads):
    header = ["Side state", "SUM", "COUT"] + [f"{load * 1000:g} fF" for load in loads] + ["Liberty"]
    body = [[side, sum_edge, cout_edge] + [f"{delays[load]:.3f}" for load in loads] + [f"{lib:.3f}"]
            for side, sum_edge, cout_edge, delays, lib in rows]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [f"{corner}, SUM delay from A (ns) against the load on COUT", "", rule,
             "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def run_corner(corner, build, pdk_root):
    started = time.monotonic()
    netlist = Path(build) / "extracted" / f"{CELL}.spice"
    records = measure(corner, netlist, Path(build) / "cross_load" / corner, pdk_root)
    rows = table(records, Path("lib") / f"wufas__{corner}.lib")
    return {"corner": corner, "records": records, "seconds": round(time.monotonic() - started, 1),
            "rows": [{"side": side, "sum": sum_edge, "cout": cout_edge, "liberty": lib,
                      "delays": {f"{load * 1000:g}": value for load, value in delays.items()}}
                     for side, sum_edge, cout_edge, delays, lib in rows],
            "text": rst(corner, rows, COUT_LOADS_PF)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)
    unknown = [name for name in args.corners if name not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {' '.join(unknown)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("cross_load: PDK_ROOT is not set", file=sys.stderr)
        return 1

    started = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda corner: run_corner(corner, args.build, pdk_root), args.corners))
    except (characterize.MeasureError, characterize.NetlistError, CrossLoadError) as error:
        print(f"cross_load: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started

    out = Path(args.build) / "cross_load"
    out.mkdir(parents=True, exist_ok=True)
    (out / "cross_load.json").write_text(json.dumps({"command": COMMAND, "wall_seconds": round(wall, 1),
                                                     "results": results}, indent=1))
    for result in results:
        print(result["text"])
    print(f"wall time {wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
