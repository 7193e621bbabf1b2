"""Padding and row check of a placed block: python -m wufas.placement DESIGN.odb (or --lef X.lef ... DESIGN.def)."""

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
    orient: str


@dataclass(frozen=True)
class Row:
    name: str
    orient: str
    x0: int
    y0: int
    x1: int
    y1: int


# read the database inside OpenROAD

def dump(arguments):
    """Run under `openroad -python`: print the masters, rows and instances as one JSON line."""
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
            masters[master.getName()] = {"width": width, "height": master.getHeight(), "sides": sorted(sides)}

    instances = []
    for instance in block.getInsts():
        box = instance.getBBox()
        instances.append([instance.getName(), instance.getMaster().getName(),
                          box.xMin(), box.yMin(), box.xMax(), box.yMax(),
                          instance.getOrient(), instance.isPlaced()])

    rows = []
    for row in block.getRows():
        box = row.getBBox()
        rows.append([row.getName(), row.getOrient(), box.xMin(), box.yMin(), box.xMax(), box.yMax(),
                     row.getSite().getHeight()])
    sites = sorted({row.getSite().getWidth() for row in block.getRows()})
    print(MARK + json.dumps({"masters": masters, "instances": instances, "sites": sites, "rows": rows}))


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
    for name, master, x0, y0, x1, y1, orient, placed in found["instances"]:
        if master not in edged:
            continue
        if not placed:
            raise CheckError(f"{name} ({master}) is not placed")
        cells.append(Instance(name, master, x0, y0, x1, y1, orient))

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


def row_height(found):
    """The height of the block's rows, from their site."""
    heights = {row[6] for row in found.get("rows", []) if row[6] > 0}
    if not heights:
        raise CheckError("the block has no row, so no row height")
    if len(heights) > 1:
        raise CheckError(f"the rows have sites of {len(heights)} heights ({', '.join(map(str, sorted(heights)))} dbu)")
    return heights.pop()


def tall_masters(masters, height):
    """Masters taller than one row."""
    return {name for name, master in masters.items() if master["height"] > height}


def row_faults(cell, rows, height):
    """Why a tall instance is off R0 rows; empty when it is on them."""
    faults = []
    if cell.orient != "R0":
        faults.append(f"orientation {cell.orient}")

    # VGND lies on both outer edges only when the covered rows run R0, MX, R0, ... and end on MX.
    covered, rest = divmod(cell.y1 - cell.y0, height)
    if rest:
        faults.append(f"height {cell.y1 - cell.y0} dbu, not a whole number of rows")
    elif covered % 2:
        faults.append(f"{covered} rows tall, so its top edge is VPWR")
    for level in range(covered):
        y = cell.y0 + level * height
        want = "MX" if level % 2 else "R0"
        where = "origin" if level == 0 else f"row {level + 1}"
        under = [row for row in rows if row.y0 == y and row.x0 <= cell.x0 and cell.x1 <= row.x1]
        if not under:
            faults.append(f"{where} on no row (y = {y})")
        elif all(row.orient != want for row in under):
            faults.append(f"{where} on {under[0].name} ({under[0].orient})")
    return faults


def off_rows(found):
    """Instances taller than one row that do not stand on R0 rows, with the reasons."""
    height = row_height(found)
    tall = tall_masters(found["masters"], height)
    rows = [Row(*row[:6]) for row in found["rows"]]

    offenders, count = [], 0
    for name, master, x0, y0, x1, y1, orient, placed in found["instances"]:
        if master not in tall:
            continue
        if not placed:
            raise CheckError(f"{name} ({master}) is not placed")
        count += 1
        cell = Instance(name, master, x0, y0, x1, y1, orient)
        faults = row_faults(cell, rows, height)
        if faults:
            offenders.append((cell, faults))
    offenders.sort(key=lambda pair: (pair[0].y0, pair[0].x0))
    return offenders, count, height


def report(design, lefs=(), openroad=None, out=sys.stdout):
    found = read(design, lefs, openroad)
    offenders, tall_count, height = off_rows(found)
    pairs, count, site = abutments(found)
    used = {row[1] for row in found["instances"]}

    edged = sorted(edge_masters(found["masters"]) & used)
    print(f"{design}: {count} instances of edge-pin masters ({', '.join(edged) or 'none'}), site {site} dbu", file=out)
    for left, right, gap in pairs:
        print(f"abut: {left.name} ({left.master}) and {right.name} ({right.master}) at y = {left.y0}, "
              f"gap {gap} dbu, less than one site", file=out)

    tall = sorted(tall_masters(found["masters"], height) & used)
    print(f"{design}: {tall_count} instances of double-height masters ({', '.join(tall) or 'none'}), "
          f"row {height} dbu", file=out)
    for cell, faults in offenders:
        print(f"row: {cell.name} ({cell.master}) at ({cell.x0}, {cell.y0}): {', '.join(faults)}", file=out)
    return pairs, offenders


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--dump"]:
        dump(argv[1:])
        return 0

    parser = argparse.ArgumentParser(prog=COMMAND, description="Fail when two cells with edge pins abut in a row, "
                                     "or a double-height cell is off R0 rows.")
    parser.add_argument("design", help="6_final.odb, or a DEF with --lef")
    parser.add_argument("--lef", action="append", default=[], help="tech LEF first, then cell LEFs (DEF only)")
    parser.add_argument("--openroad", help="OpenROAD binary (default: OPENROAD_EXE, then PATH)")
    args = parser.parse_args(argv)

    try:
        pairs, offenders = report(args.design, args.lef, args.openroad)
    except CheckError as error:
        print(f"FAIL: placement check could not run: {error}", file=sys.stderr)
        return 2
    if pairs:
        print(f"FAIL: {len(pairs)} abutting pair{'s' if len(pairs) > 1 else ''} of edge-pin cells", file=sys.stderr)
    if offenders:
        print(f"FAIL: {len(offenders)} double-height instance{'s' if len(offenders) > 1 else ''} off R0 rows",
              file=sys.stderr)
    if pairs or offenders:
        return 1
    print("PASS: every edge-pin cell has a site of space on both sides, and every double-height cell is on R0 rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
