"""Sizing search and other readings of the 15T's correction networks: python3 -m wufas.study.fa15_readings."""

import argparse
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import levels
from .levels import LevelsError

COMMAND = "python3 -m wufas.study.fa15_readings"
CELL = levels.ROOT / "cells" / "wufas__fa15_1.spice"
POINTS = ("tt_025C_1v80", "ss_100C_1v60")
STEP = 0.42            # um, width step of the correction devices
MULTIPLES = (1, 2, 3, 4)
MARGIN = 0.1           # of the supply, between half the supply and the worst level
FRONT_END_END = "* pull-down for 000"

# correction networks, {chain} and {gate} in um
RAILS = """\
* pull-down for 000
XM6 Q1 A VGND VPWR sky130_fd_pr__pfet_01v8 w={chain} l=0.15
XM7 Q2 B Q1 VPWR sky130_fd_pr__pfet_01v8 w={chain} l=0.15
XM8 Q3 CIN Q2 VPWR sky130_fd_pr__pfet_01v8 w={chain} l=0.15
XM9 SUM COUTN Q3 VGND sky130_fd_pr__nfet_01v8 w={gate} l=0.15
XM10 SUM COUT Q3 VPWR sky130_fd_pr__pfet_01v8 w={gate} l=0.15
* pull-up for 111
XM11 R1 A VPWR VGND sky130_fd_pr__nfet_01v8 w={chain} l=0.15
XM12 R2 B R1 VGND sky130_fd_pr__nfet_01v8 w={chain} l=0.15
XM13 R3 CIN R2 VGND sky130_fd_pr__nfet_01v8 w={chain} l=0.15
XM14 SUM COUT R3 VGND sky130_fd_pr__nfet_01v8 w={gate} l=0.15
XM15 SUM COUTN R3 VPWR sky130_fd_pr__pfet_01v8 w={gate} l=0.15
"""

# the same networks, each chain fed from COUT (low at 000, high at 111)
CARRY = (RAILS.replace("000\n", "000, fed from COUT\n").replace("111\n", "111, fed from COUT\n")
         .replace("XM6 Q1 A VGND ", "XM6 Q1 A COUT ").replace("XM11 R1 A VPWR ", "XM11 R1 A COUT "))

READINGS = {
    "rails": (
        "pfet chain from VGND and nfet chain from VPWR, each through a transmission gate "
        "gated by COUT_N and COUT (the schematic in cells/)",
        RAILS),
    "carry": (
        "as rails, with both chains fed from COUT, which is low at 000 and high at 111",
        CARRY),
    "gated": (
        "pfet chain from VPWR drives G0 high at 000 and nfet chain from VGND drives G1 low "
        "at 111, G0 and G1 gate one transmission gate from COUT to SUM, and COUT resets "
        "G0 low and G1 high",
        """\
* 000 detector, reset low while COUT is high
XM6 P1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w={chain} l=0.15
XM7 P2 B P1 VPWR sky130_fd_pr__pfet_01v8 w={chain} l=0.15
XM8 G0 CIN P2 VPWR sky130_fd_pr__pfet_01v8 w={chain} l=0.15
XM9 G0 COUT VGND VGND sky130_fd_pr__nfet_01v8 w={chain} l=0.15
* 111 detector, reset high while COUT is low
XM11 N1 A VGND VGND sky130_fd_pr__nfet_01v8 w={chain} l=0.15
XM12 N2 B N1 VGND sky130_fd_pr__nfet_01v8 w={chain} l=0.15
XM13 G1 CIN N2 VGND sky130_fd_pr__nfet_01v8 w={chain} l=0.15
XM14 G1 COUT VPWR VPWR sky130_fd_pr__pfet_01v8 w={chain} l=0.15
* transmission gate, COUT to SUM
XM10 SUM G0 COUT VGND sky130_fd_pr__nfet_01v8 w={gate} l=0.15
XM15 SUM G1 COUT VPWR sky130_fd_pr__pfet_01v8 w={gate} l=0.15
"""),
}

# the gated reading leaves G0 and G1 floating in three states each, so only two sizes
SIZES = {
    "rails": [(chain, gate) for chain in MULTIPLES for gate in MULTIPLES],
    "carry": [(chain, gate) for chain in MULTIPLES for gate in MULTIPLES],
    "gated": [(1, 1), (1, 4)],
}


def front_end(text=None):
    """The cell's majority stage, COUT inverter and pass device, up to its correction networks."""
    text = CELL.read_text() if text is None else text
    head, found, _ = text.partition(FRONT_END_END)
    if not found or not re.search(r"^\.subckt wufas__fa15_1 ", head, re.MULTILINE):
        raise LevelsError("fa15 schematic has no subcircuit or no '* pull-down for 000' line")
    for device in ("XC1", "XC2", "XC3", "XM1", "XM2A", "XM3", "XM4", "XM5"):
        if not re.search(rf"^{device} ", head, re.MULTILINE):
            raise LevelsError(f"fa15 front end lacks {device}")
    return head


def width(multiple):
    return f"{multiple * STEP:.2f}"


def schematic(reading, chain, gate, head=None):
    """A wufas__fa15_1 subcircuit with the reading's networks at the given multiples of STEP."""
    networks = READINGS[reading][1].format(chain=width(chain), gate=width(gate))
    return front_end(head) + networks + ".ends\n"


def total_width(text):
    """Sum of the drawn widths of every device but the capacitor leaves, in um."""
    widths = re.findall(r"^XM\S+ .* w=(\S+) l=\S+$", text, re.MULTILINE)
    if not widths:
        raise LevelsError("no devices with a width")
    return round(sum(float(value) for value in widths), 3)


def figures(log, vdd):
    """fa15's levels and supply current from one level bench log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise LevelsError(f"no level bench log: {error}") from error
    vectors = levels.parse(text, levels.deck_states(levels.BENCH.read_text()))["fa15"]["vectors"]
    worst = levels.worst(vectors)
    at = {state: [v for v in vectors if v["state"] == state] for state in ("000", "111")}
    return {
        "vdd": vdd,
        **{name: worst[name] for name in ("sum_low", "sum_high", "cout_low", "cout_high")},
        "sum_000": max(v["sum"] for v in at["000"]), "cout_000": max(v["cout"] for v in at["000"]),
        "sum_111": min(v["sum"] for v in at["111"]), "cout_111": min(v["cout"] for v in at["111"]),
        "idd_000": worst["supply_ua"]["000"], "idd_111": worst["supply_ua"]["111"],
    }


def margin(point):
    """Signed distance of the worst level from half the supply, as a fraction of the supply."""
    half = point["vdd"] / 2
    distances = [half - point["sum_low"], half - point["cout_low"],
                 point["sum_high"] - half, point["cout_high"] - half]
    return min(distances) / point["vdd"]


def works(points):
    """True where every point keeps SUM and COUT at least MARGIN from half the supply."""
    if not points:
        raise LevelsError("no points to judge")
    return all(margin(point) >= MARGIN for point in points)


def best(entries):
    """The entry that works with the least width, or else the one with the largest margin."""
    if not entries:
        raise LevelsError("no entries to pick from")
    working = [entry for entry in entries if works(entry["points"].values())]
    if working:
        return min(working, key=lambda entry: (entry["width"], -worst_margin(entry)))
    return max(entries, key=lambda entry: (worst_margin(entry), -entry["width"]))


def worst_margin(entry):
    return min(margin(point) for point in entry["points"].values())


def run_size(build, reading, chain, gate, point):
    text = schematic(reading, chain, gate)
    folder = Path(build) / "fa15_readings" / f"{reading}_c{chain}_g{gate}" / point
    result = levels.run_point(point, build, fa15=text, folder=folder)
    return {"seconds": result["seconds"], "stiff": result["stiff"],
            **figures(folder / "levels.log", result["vdd"])}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=levels.ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=levels.ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + ("-dirty" if dirty else "")


def search(build, readings, jobs):
    jobs_list = [(reading, chain, gate, point) for reading in readings
                 for chain, gate in SIZES[reading] for point in POINTS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: run_size(build, *job), jobs_list))
    entries = {}
    for (reading, chain, gate, point), result in zip(jobs_list, results):
        entry = entries.setdefault((reading, chain, gate), {
            "reading": reading, "chain_um": float(width(chain)), "gate_um": float(width(gate)),
            "width": total_width(schematic(reading, chain, gate)), "points": {}})
        entry["points"][point] = result
    for entry in entries.values():
        entry["works"] = works(entry["points"].values())
        entry["margin"] = round(worst_margin(entry), 4)
    return list(entries.values())


def report(entries):
    lines = [f"{'reading':7} {'chain':>5} {'gate':>5} {'width':>6}  {'point':13} "
             f"{'SUMlo':>6} {'SUMhi':>6} {'COUTlo':>6} {'COUThi':>6} {'SUM000':>6} {'SUM111':>6} "
             f"{'COUT000':>7} {'COUT111':>7} {'IDD000':>7} {'IDD111':>7} {'margin':>7}"]
    for entry in entries:
        for point, figures_ in entry["points"].items():
            values = " ".join(f"{figures_[name]:6.3f}" for name in
                              ("sum_low", "sum_high", "cout_low", "cout_high", "sum_000", "sum_111"))
            lines.append(f"{entry['reading']:7} {entry['chain_um']:5.2f} {entry['gate_um']:5.2f} "
                         f"{entry['width']:6.2f}  {point:13} {values} {figures_['cout_000']:7.3f} "
                         f"{figures_['cout_111']:7.3f} {figures_['idd_000']:7.2f} {figures_['idd_111']:7.2f} "
                         f"{100 * margin(figures_):6.1f}%")
        lines.append(f"{'':7} works: {'yes' if entry['works'] else 'no'}")
    return "\n".join(lines)


def rst_rows(entries):
    """List-table rows for the readings table in the cells document."""
    rows = []
    for entry in entries:
        for point, figures_ in entry["points"].items():
            rows += [f"   * - {entry['reading']}",
                     f"     - {entry['chain_um']:.2f}/{entry['gate_um']:.2f}",
                     f"     - {point.split('_')[0]} {figures_['vdd']:.1f} V",
                     f"     - {figures_['sum_000']:.2f}", f"     - {figures_['sum_111']:.2f}",
                     f"     - {figures_['cout_000']:.2f}", f"     - {figures_['cout_111']:.2f}",
                     f"     - {figures_['idd_000']:.1f}", f"     - {figures_['idd_111']:.1f}",
                     f"     - {100 * margin(figures_):.0f}",
                     f"     - {'yes' if entry['works'] else 'no'}"]
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("readings", nargs="*", default=list(READINGS))
    args = parser.parse_args(argv)
    unknown = [name for name in args.readings if name not in READINGS]
    if unknown:
        parser.error(f"unknown reading {' '.join(unknown)}")

    revision = commit()
    start = time.time()
    entries = search(args.build, args.readings, args.jobs)
    wall = time.time() - start

    pick = best(entries)
    out = Path(args.build) / "fa15_readings"
    (out / "readings.json").write_text(json.dumps({
        "command": COMMAND, "commit": revision, "wall_seconds": round(wall, 1), "jobs": args.jobs,
        "margin": MARGIN, "best": [pick["reading"], pick["chain_um"], pick["gate_um"]],
        "entries": entries}, indent=1))
    (out / "readings_rows.rst").write_text(rst_rows(entries))
    print(report(entries))
    print(f"best: {pick['reading']} chain {pick['chain_um']:.2f} um gate {pick['gate_um']:.2f} um, "
          f"margin {100 * worst_margin(pick):.1f}% of the supply, works: {'yes' if pick['works'] else 'no'}")
    print(f"commit {revision}, wall time {wall:.0f} s on {args.jobs} ngspice processes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
