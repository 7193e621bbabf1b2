"""Padding check of a placed block: python -m wufas.placement DESIGN.odb (or --lef X.lef ... DESIGN.def)."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

COMMAND = "python -m wufas.placement"
MARK = "wufas-placement:"
TOOL_LINES = 12


class CheckError(Exception):
    """The check could not run, so it has no verdict."""


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    x0: int
    y0: int
    x1: int
    y1: int


# read the database inside OpenROAD

def dump(arguments):
    """Run under `openroad -python`: print the masters, site widths and instances as one JSON line."""
    import odb

    database = odb.dbDatabase.create()
    if arguments[0] == "--odb":
        odb.read_db(database, arguments[1])
    else:
        lefs, design = arguments[1:-1], arguments[-1]
        for lef in lefs:
            if odb.read_lef(database, lef) is None:
                raise SystemExit(f"{lef} could not be read as LEF")
        if database.getTech() is None or odb.read_def(database.getTech(), design) is None:
            raise SystemExit(f"{design} could not be read as DEF")

    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise SystemExit("the database holds no block")

    masters = {}
    for library in database.getLibs():
        for master in library.getMasters():
            width, sides = master.getWidth(), set()
            for term in master.getMTerms():
                if term.getSigType() in ("POWER", "GROUND"):
                    continue
                for pin in term.getMPins():
                    for shape in pin.getGeometry():
                        # Well pins (VPB on nwell) may reach the side; only wires can short.
                        layer = shape.getTechLayer()
                        if layer is None or layer.getType() != "ROUTING":
                            continue
                        if shape.xMin() <= 0:
                            sides.add("left")
                        if shape.xMax() >= width:
                            sides.add("right")
            masters[master.getName()] = {"width": width, "sides": sorted(sides)}

    instances = []
    for instance in block.getInsts():
        box = instance.getBBox()
        instances.append([instance.getName(), instance.getMaster().getName(),
                          box.xMin(), box.yMin(), box.xMax(), box.yMax(), instance.isPlaced()])
    sites = sorted({row.getSite().getWidth() for row in block.getRows()})
    print(MARK + json.dumps({"masters": masters, "instances": instances, "sites": sites}))


def read(design, lefs=(), openroad=None):
    """Read a block through OpenROAD; any trouble raises CheckError."""
    design = Path(design)
    if not design.is_file():
        raise CheckError(f"{design} does not exist")
    if design.suffix == ".odb":
        if lefs:
            raise CheckError("an odb carries its own LEF; give --lef with a DEF only")
        arguments = ["--odb", str(design)]
    elif design.suffix == ".def":
        if not lefs:
            raise CheckError(f"{design} needs the LEF of its tech and cells (--lef)")
        for lef in lefs:
            if not Path(lef).is_file():
                raise CheckError(f"{lef} does not exist")
        arguments = ["--def", *map(str, lefs), str(design)]
    else:
        raise CheckError(f"{design} is neither .odb nor .def")

    tool = openroad or os.environ.get("OPENROAD_EXE") or shutil.which("openroad")
    if not tool:
        raise CheckError("openroad is not on PATH")
    command = [tool, "-python", "-no_splash", "-exit", str(Path(__file__).resolve()), "--dump", *arguments]
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"openroad did not start: {error}") from error

    # OpenROAD keeps going after many reader errors, so its messages are read too.
    output = run.stdout + run.stderr
    lines = [line for line in output.splitlines() if line.startswith(MARK)]
    errors = [line for line in output.splitlines() if line.startswith("[ERROR") or "what():" in line or "Error" in line]
    if run.returncode != 0 or errors or len(lines) != 1:
        tail = "\n".join((errors or output.strip().splitlines())[-TOOL_LINES:])
        raise CheckError(f"openroad could not read {design} (exit {run.returncode}):\n{tail}")
    return json.loads(lines[0][len(MARK):])


# the rule

def edge_masters(masters):
    """Masters with a signal pin shape on their left or right side."""
    return {name for name, master in masters.items() if master["sides"]}


def abutments(found):
    """Pairs of edge-pin instances in one row with less than a site between them."""
    edged = edge_masters(found["masters"])
    site = min((width for width in found["sites"] if width > 0), default=0)
    if not site:
        raise CheckError("the block has no row, so no site width")

    cells = []
    for name, master, x0, y0, x1, y1, placed in found["instances"]:
        if master not in edged:
            continue
        if not placed:
            raise CheckError(f"{name} ({master}) is not placed")
        cells.append(Instance(name, master, x0, y0, x1, y1))

    pairs = []
    cells.sort(key=lambda cell: (cell.y0, cell.x0))
    for index, left in enumerate(cells):
        for right in cells[index + 1:]:
            if right.y0 >= left.y1:
                break
            if right.y1 <= left.y0:
                continue
            gap = max(right.x0 - left.x1, left.x0 - right.x1)
            if gap < site:
                pairs.append((left, right, gap))
    return pairs, len(cells), site


def report(design, lefs=(), openroad=None, out=sys.stdout):
    found = read(design, lefs, openroad)
    pairs, count, site = abutments(found)
    edged = sorted(edge_masters(found["masters"]) & {row[1] for row in found["instances"]})
    print(f"{design}: {count} instances of edge-pin masters ({', '.join(edged) or 'none'}), site {site} dbu", file=out)
    for left, right, gap in pairs:
        print(f"abut: {left.name} ({left.master}) and {right.name} ({right.master}) at y = {left.y0}, "
              f"gap {gap} dbu, less than one site", file=out)
    return pairs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--dump"]:
        dump(argv[1:])
        return 0

    parser = argparse.ArgumentParser(prog=COMMAND, description="Fail when two cells with edge pins abut in a row.")
    parser.add_argument("design", help="6_final.odb, or a DEF with --lef")
    parser.add_argument("--lef", action="append", default=[], help="tech LEF first, then cell LEFs (DEF only)")
    parser.add_argument("--openroad", help="OpenROAD binary (default: OPENROAD_EXE, then PATH)")
    args = parser.parse_args(argv)

    try:
        pairs = report(args.design, args.lef, args.openroad)
    except CheckError as error:
        print(f"FAIL: padding check could not run: {error}", file=sys.stderr)
        return 2
    if pairs:
        print(f"FAIL: {len(pairs)} abutting pair{'s' if len(pairs) > 1 else ''} of edge-pin cells", file=sys.stderr)
        return 1
    print("PASS: every edge-pin cell has a site of space on both sides")
    return 0


if __name__ == "__main__":
    sys.exit(main())
