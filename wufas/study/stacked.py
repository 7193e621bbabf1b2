"""Stacked DRC trial of a double-height slice: python3 -m wufas.study.stacked OUT."""

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import gdstk

from .. import template as tp, writers
from ..cells import GENERATORS

COMMAND = "python3 -m wufas.study.stacked"
KIT = "sky130_fd_sc_hd"
KIT_CELLS = ("fill_1", "inv_1", "nand2_1", "tapvpwrvgnd_1")
ROW = tp.HEIGHT / 1000
TOP = "stacked_trial"
# the known corner between kit hvtp shapes (finding H-1), counted apart
HVTP_RULES = ("hvtp.1", "hvtp.2")
MAGIC_SCRIPT = """\
crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "flat_layout"] eq 0}} {{ error {{the cell was not read}} }}
load "flat_layout"
select top cell
expand
units internal
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
box grow center 10um
drc check
drc catchup
units microns print
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "MARK [lmap value $box {{ format %.3f [string trimright $value um] }}] $why" }}
}}
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""
# a deck that hangs fails the trial
HANG = 900


class TrialError(RuntimeError):
    """A deck that could not run, or whose report could not be read."""


def kit_library(pdk_root):
    path = Path(pdk_root) / "sky130A" / "libs.ref" / KIT / "gds" / f"{KIT}.gds"
    if not path.is_file():
        raise TrialError(f"kit GDS {path} not found")
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    wanted = {}
    for name in KIT_CELLS:
        full = f"{KIT}__{name}"
        if full not in cells:
            raise TrialError(f"kit GDS has no cell {full}")
        wanted[name] = cells[full]
    return wanted


def _width(cell):
    (x0, _), (x1, _) = cell.bounding_box()
    # kit cells draw their well 0.19 um past each side
    return round(x1 - x0 - 0.38, 3)


def arrange(slice_cell, kit):
    """The trial library; its top cell is TOP."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    ours = writers._gds_cell(slice_cell, library, {})
    for cell in kit.values():
        library.add(cell)
    width = slice_cell.width / 1000
    band = gdstk.Cell("stacked_band")
    top = gdstk.Cell(TOP)

    def put(parent, cell, x, row):
        # even rows are R0, odd rows MX, as in a placed block
        if row % 2 == 0:
            parent.add(gdstk.Reference(cell, (x, row * ROW)))
        else:
            parent.add(gdstk.Reference(cell, (x, (row + 1) * ROW), x_reflection=True))
        return x + (width if cell is ours else _width(cell))

    def run(parent, x, row, names):
        for name in names:
            x = put(parent, kit[name], x, row)
        return x

    # kit cells and a fill cell on both sides, in both rows, in either order;
    # each run starts with a kit tap, because the kit's cells tie no well
    sides = (
        (("inv_1", "fill_1"), ("fill_1", "inv_1")),
        (("fill_1", "inv_1"), ("inv_1", "fill_1")),
        (("fill_1", "tapvpwrvgnd_1"), ("tapvpwrvgnd_1", "fill_1")),
        (("nand2_1", "fill_1", "fill_1"), ("fill_1", "fill_1", "nand2_1")),
    )
    sides = [(("tapvpwrvgnd_1",) + lower, ("tapvpwrvgnd_1",) + upper) for lower, upper in sides]
    x = 0.0
    for lower, upper in sides:
        run(band, x, 1, upper)
        x = run(band, x, 0, lower)
        put(band, ours, x, 0)
        x += width
        run(band, x, 1, tuple(reversed(upper)))
        x = run(band, x, 0, tuple(reversed(lower)))
    # two slices side by side, as in a chain
    run(band, x, 1, ("tapvpwrvgnd_1", "fill_1"))
    x = run(band, x, 0, ("tapvpwrvgnd_1", "fill_1"))
    for _ in range(2):
        put(band, ours, x, 0)
        x += width
    run(band, x, 1, ("fill_1",))
    x = run(band, x, 0, ("fill_1",))

    # the band, and its mirror images above and below across VGND
    top.add(gdstk.Reference(band, (0, 0)))
    top.add(gdstk.Reference(band, (0, 4 * ROW), x_reflection=True))
    top.add(gdstk.Reference(band, (0, 0), x_reflection=True))

    # a slice under and over whole kit rows, apart from the band
    x = band_end = x + 2.3
    run(top, x, 1, ("tapvpwrvgnd_1", "fill_1", "inv_1"))
    x = run(top, x, 0, ("tapvpwrvgnd_1", "inv_1", "fill_1"))
    put(top, ours, x, 0)
    x += width
    run(top, x, 1, ("inv_1", "fill_1"))
    run(top, x, 0, ("fill_1", "inv_1"))
    # kit taps at both ends keep every p-diffusion within LU.3 of an n-tap
    end = band_end + width + 2 * 2.3 - 0.46
    for row in (2, -1):
        x = put(top, kit["tapvpwrvgnd_1"], band_end, row)
        while x + 1.38 <= end + 1e-6:
            x = put(top, kit["inv_1"], x, row)
        while x + 0.46 <= end + 1e-6:
            x = put(top, kit["fill_1"], x, row)
        put(top, kit["tapvpwrvgnd_1"], x, row)
    library.add(band, top)
    return library


def klayout(gds, folder, pdk_root):
    deck = Path(pdk_root) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not deck.is_file():
        raise TrialError(f"KLayout deck {deck} not found")
    report = folder / "klayout.lyrdb"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"top_cell={TOP}", "-rd", f"topcell={TOP}", "-rd", "thr=1", "-rd", "threads=1",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    result = _run(command, folder, "klayout.log")
    if result.returncode != 0 or not report.is_file():
        raise TrialError(f"KLayout failed (exit {result.returncode}), see {folder / 'klayout.log'}")
    return read_lyrdb(report)


def read_lyrdb(path):
    """Count of items for each rule in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TrialError(f"KLayout report {path} is garbled: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise TrialError(f"KLayout report {path} has no items")
    counts = Counter()
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        counts[category.split(" ")[0] or "unnamed"] += 1
    return counts


def magic(gds, folder, pdk_root):
    rc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise TrialError(f"Magic startup file {rc} not found")
    flat = folder / "magic_flat.gds"
    library = gdstk.read_gds(str(gds))
    top = [cell for cell in library.top_level() if cell.name == TOP]
    if not top:
        raise TrialError(f"{gds} has no cell {TOP}")
    copy = top[0].copy("flat_layout", deep_copy=True).flatten()
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(copy)
    out.write_gds(str(flat))
    script = folder / "magic_drc.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=flat))
    result = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], folder, "magic.log")
    return read_magic(result.stdout)


def read_magic(text):
    if "SCRIPT FINISHED" not in text:
        error = re.search(r"^Error: .*$", text, re.MULTILINE)
        raise TrialError(f"Magic did not finish: {error[0] if error else 'no end line'}")
    if "STYLE drc(full)" not in text:
        raise TrialError("Magic did not run its full rule set")
    counts = Counter()
    for line in text.splitlines():
        if line.startswith("MARK "):
            counts[" ".join(line.split()[5:])] += 1
    return counts


def _run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=HANG)
    except FileNotFoundError as error:
        raise TrialError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise TrialError(f"{command[0]} did not finish within {HANG} s") from error
    (folder / log).write_text(result.stdout + result.stderr)
    return result


def trial(name, folder, pdk_root):
    """Rule counts of each deck for a generated slice."""
    if name not in GENERATORS:
        raise TrialError(f"no generator for {name}")
    return trial_cell(GENERATORS[name].build(), folder, pdk_root)


def trial_cell(cell, folder, pdk_root):
    name = cell.name
    if cell.height != tp.DOUBLE_HEIGHT:
        raise TrialError(f"{name} is {cell.height} nm tall, not a double-height slice")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "stacked.gds"
    arrange(cell, kit_library(pdk_root)).write_gds(str(gds))
    return {"klayout": klayout(gds, folder, pdk_root), "magic": magic(gds, folder, pdk_root)}


def split(counts):
    def is_known(rule):
        return any(re.search(rf"(^|\()({re.escape(name)})($|\))", rule) for name in HVTP_RULES)
    known = {rule: n for rule, n in counts.items() if is_known(rule)}
    other = {rule: n for rule, n in counts.items() if not is_known(rule)}
    return other, known


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("out", type=Path, help="folder for the trial GDS, reports and logs")
    parser.add_argument("--cell", default="wufas__fa13_1")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    try:
        results = trial(args.cell, args.out, pdk_root)
    except TrialError as error:
        sys.exit(f"{args.cell}: {error}")
    failed = False
    for deck, counts in results.items():
        other, known = split(counts)
        for rule, n in sorted(other.items()):
            print(f"{deck}: {rule}: {n}")
        for rule, n in sorted(known.items()):
            print(f"{deck}: {rule}: {n} (H-1, kit hvtp corner)")
        if not counts:
            print(f"{deck}: clean")
        failed |= bool(counts)
    print(f"{args.cell}: stacked trial {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
