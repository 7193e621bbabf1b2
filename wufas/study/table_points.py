"""Liberty delay and slew entries against ngspice at a 2 ps step."""

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import liberty
from ..library import CELLS, CORNERS, when
from ..spice import NUMBER

COMMAND = "python3 -m wufas.study.table_points"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "sky130A/libs.tech/ngspice/spinit"

# (index_1, index_2): the slowest slew at the two lightest loads, and the next slew at the lightest
POINTS = ((4, 0), (4, 1), (3, 0))

STEP_PS = 2
T_START = 0.05       # ns before the input ramp
TAIL_NS = 0.2
POWERUP_RAMP_NS = 1.0
POWERUP_STOP_NS = 20.0
# X's power-up level moved by 1 uV between a 10 ps and a 2 ps step here
POWERUP_STEP_NS = 0.01

RELATIVE = 0.05
FLOOR_NS = 0.002
START_TOLERANCE = 0.005   # V

LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8
KINDS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

REPORT = "table_points.csv"
SUMMARY = "table_points.txt"
LOG_ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|^\s*error:|Timestep too small|simulation\(s\) aborted|"
                       r"no such command|Unable to open|^Undefined parameter", re.M)
# ngspice's own lines after a measure that found nothing; the empty value names the entry
MEASURE_NOISE = re.compile(r"^\s*Error: (?:measure\b|&\w+: no such variable)", re.M)


class PointsError(RuntimeError):
    """A Liberty file, netlist, header or ngspice run that leaves an entry unjudged."""


@dataclass(frozen=True)
class Run:
    """One transient: `pin` moves under the side state `when`, at one grid point."""
    pin: str
    when: str
    rising: bool
    point: tuple
    slew: float                 # ns, 20% to 80%
    load: float                 # pF, on every output
    start: tuple                # input levels in the cell's input order
    side: tuple                 # (input, level) pairs held
    outputs: tuple              # (output, edge, table delay ns, table transition ns)
    tstop: float                # ns

    def group(self, output):
        return _name((output, self.pin, self.when))

    def describe(self, output=None):
        edge = "rising" if self.rising else "falling"
        where = self.group(output) if output else self.pin + (f" when {self.when}" if self.when else "")
        return f"{where}, {self.pin} {edge}, slew {self.slew:g} ns, load {self.load:g} pF, point {self.point}"


@dataclass(frozen=True)
class Entry:
    cell: str
    corner: str
    group: str
    edge: str
    kind: str
    point: tuple
    slew: float                 # ns
    load: float                 # pF
    table: float                # ns
    ngspice: float              # ns

    @property
    def excess(self):
        return excess(self.table, self.ngspice)


# judging

def allowed(ngspice_ns):
    return max(RELATIVE * abs(ngspice_ns), FLOOR_NS)


def excess(table_ns, ngspice_ns):
    """Error over the allowed error; above 1 is a miss."""
    for value in (table_ns, ngspice_ns):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PointsError(f"cannot judge {value!r}, which is not a finite number")
    return abs(table_ns - ngspice_ns) / allowed(ngspice_ns)


def judge(entries):
    """(entries, misses, the entry of the worst excess)."""
    if not entries:
        raise PointsError("no entry to judge")
    worst = max(entries, key=lambda entry: entry.excess)
    misses = sum(1 for entry in entries if entry.excess > 1)
    return len(entries), misses, worst


# Liberty

def side_levels(condition, inputs, pin):
    """{input: level} of a `when` such as B&!CIN, which must hold every input but `pin`."""
    levels = {}
    for term in filter(None, condition.split("&")):
        name = term.strip().lstrip("!")
        if name not in inputs or name == pin or name in levels:
            raise PointsError(f"when {condition!r} of pin {pin} holds {name!r}, which is no other input")
        levels[name] = 0 if term.strip().startswith("!") else 1
    missing = [name for name in inputs if name != pin and name not in levels]
    if missing:
        raise PointsError(f"when {condition!r} of pin {pin} leaves {' '.join(missing)} unset")
    return levels


def window(outputs, slew):
    """Transient length in ns from the table's own delay and transition."""
    moving = max(abs(delay) + transition for _, _, delay, transition in outputs)
    return T_START + slew / 0.6 + 2 * moving + TAIL_NS


def plan(cell, lib, points=POINTS):
    """Every run of the cell's timing groups at `points`, ordered by starting state."""
    if cell not in CELLS or not CELLS[cell].outputs:
        raise PointsError(f"{cell} is no cell with timing arcs")
    spec = CELLS[cell]
    units = liberty.read_units(lib)
    if units.get("time_unit") != "1ns" or units.get("capacitive_load_unit", "").replace(" ", "") != "1,pf":
        raise PointsError(f"{lib}: time and load units are not 1 ns and 1 pF")
    groups = liberty.read_timing_groups(lib, cell)

    # the Liberty's groups against the cell's own arcs
    expected = {(output, pin, when(side)): sense for pin, side, moved in spec.arcs() for output, sense in moved}
    found = {(output, pin, condition): sense for output, pin, condition, sense in groups}
    if len(found) != len(groups):
        raise PointsError(f"{lib}: {cell} repeats a timing group")
    for key in expected:
        if key not in found:
            raise PointsError(f"{lib}: {cell} has no timing group {_name(key)}")
        if found[key] != expected[key]:
            raise PointsError(f"{lib}: {cell} {_name(key)} is {found[key]}, not {expected[key]}")
    for key in found:
        if key not in expected:
            raise PointsError(f"{lib}: {cell} has a timing group {_name(key)}, which is no arc of the cell")

    arcs = {}
    for output, pin, condition, sense in groups:
        arcs.setdefault((pin, condition), []).append((output, sense))

    runs = []
    for (pin, condition), moved in arcs.items():
        side = side_levels(condition, spec.inputs, pin)
        for rising in (True, False):
            tables = []
            for output, sense in moved:
                edge = "rise" if rising == (sense == "positive_unate") else "fall"
                delay, transition = (liberty.read_table(lib, cell, output, pin, condition, kind)
                                     for kind in KINDS[edge])
                tables.append((output, edge, delay, transition))
            for point in points:
                runs.append(_run(cell, pin, condition, side, rising, point, tables))
    runs.sort(key=lambda run: run.start)
    return runs


def _name(key):
    output, pin, condition = key
    return f"{pin}->{output}" + (f" when {condition}" if condition else "")


def _run(cell, pin, condition, side, rising, point, tables):
    slew_index, load_index = point
    outputs, grid = [], set()
    for output, edge, delay, transition in tables:
        for slews, loads, rows in (delay, transition):
            if not (0 <= slew_index < len(slews) and 0 <= load_index < len(loads)):
                raise PointsError(f"{cell} {_name((output, pin, condition))}: point {point} is outside "
                                  f"its {len(slews)} x {len(loads)} table")
            grid.add((slews[slew_index], loads[load_index]))
        outputs.append((output, edge, delay[2][slew_index][load_index], transition[2][slew_index][load_index]))
    if len(grid) != 1:
        raise PointsError(f"{cell} {pin} when {condition or 'any'}: "
                          f"the tables disagree on the index at point {point}")
    slew, load = grid.pop()
    levels = {**side, pin: 0 if rising else 1}
    start = tuple(levels[name] for name in CELLS[cell].inputs)
    return Run(pin, condition, rising, point, slew, load, start, tuple(sorted(side.items())), tuple(outputs),
               window(outputs, slew))


# deck

def subckt_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise PointsError(f"netlist {path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match or not re.search(r"^\.ends\b", text, re.M | re.I):
        raise PointsError(f"{path} holds no complete .subckt {cell}")
    ports = match.group(1).split()
    spec = CELLS[cell]
    expected = set(spec.inputs) | {output.name for output in spec.outputs} | {"VPWR", "VGND"}
    if set(ports) != expected:
        raise PointsError(f"{path}: ports of {cell} are {' '.join(ports)}, not {' '.join(sorted(expected))}")
    return ports


def _pwl(points):
    return "[ " + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + " ]"


def _ramp(rising, slew, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return _pwl([(0, low), (T_START, low), (T_START + slew / 0.6, high)])


def _held(level):
    return _pwl([(0, level), (1, level)])


def deck(cell, runs, netlist, header, vdd):
    """One session: power-up levels of a floating net first, then every run."""
    spec = CELLS[cell]
    ports = subckt_ports(netlist, cell)
    floating = spec.floating.net if spec.floating else None
    lines = [f"* {cell}, table points, written by {COMMAND}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             ".option reltol=1e-4",
             f"vdd VPWR 0 pwl(0 {vdd} 1n {vdd})", "vss VGND 0 0"]
    lines += [f"vin_{pin} {pin} 0 pwl(0 0 1n 0)" for pin in spec.inputs]
    lines += [f"cl_{output.name} {output.name} 0 1f" for output in spec.outputs]
    lines.append(f"xdut {' '.join(ports)} {cell}")
    if floating:
        lines += [".param xic=0", f".ic v(xdut.{floating})={{xic}}"]
    lines += [".control", "set num_threads=1"]

    states = [tuple(state.values()) for state in spec.states()]
    if floating:
        # every node from 0 V, supply and high inputs ramped up together
        for index, state in enumerate(states):
            lines.append(f"alter @vdd[pwl] = {_pwl([(0, 0), (POWERUP_RAMP_NS, vdd)])}")
            for pin, level in zip(spec.inputs, state):
                lines.append(f"alter @vin_{pin}[pwl] = {_pwl([(0, 0), (POWERUP_RAMP_NS, vdd * level)])}")
            lines += [f"tran {POWERUP_STEP_NS:g}n {POWERUP_STOP_NS + 0.1:g}n 0 {POWERUP_STEP_NS:g}n uic",
                      f"meas tran x_up find v(xdut.{floating}) at={POWERUP_STOP_NS:g}n",
                      f'set x_{index} = "$&x_up"', f'echo "POWERUP {index} $x_{index}"', "destroy all"]

    current = None
    for index, run in enumerate(runs):
        # ngspice reads .ic once per session, so each starting state sets xic
        # again and resets, which also puts every altered source back
        if floating and run.start != current:
            lines += [f"alterparam xic = $x_{states.index(run.start)}", "reset"]
        current = run.start
        side = dict(run.side)
        for pin in spec.inputs:
            wave = _ramp(run.rising, run.slew, vdd) if pin == run.pin else _held(vdd * side[pin])
            lines.append(f"alter @vin_{pin}[pwl] = {wave}")
        lines += [f"alter cl_{output.name} = {run.load * 1e-12:.6g}" for output in spec.outputs]
        lines.append(f"tran {STEP_PS}p {run.tstop:.6g}n 0 {STEP_PS}p")
        edge_in = "rise" if run.rising else "fall"
        names = []
        for output, edge, _, _ in run.outputs:
            first, last = (LOW, HIGH) if edge == "rise" else (HIGH, LOW)
            lines.append(f"meas tran d_{output} trig v({run.pin}) val={MIDDLE * vdd:.6g} {edge_in}=1 "
                         f"targ v({output}) val={MIDDLE * vdd:.6g} {edge}=1")
            lines.append(f"meas tran s_{output} trig v({output}) val={first * vdd:.6g} {edge}=1 "
                         f"targ v({output}) val={last * vdd:.6g} {edge}=1")
            names += [f"d_{output}", f"s_{output}"]
        if floating:
            lines.append(f"meas tran x_start find v(xdut.{floating}) at=0")
            names.append("x_start")
        lines += [f'echo "RESULT {index} ' + " ".join(f"{name}=$&{name}" for name in names) + '"', "destroy all"]
    lines += ['echo "DONE"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# log

def read_log(text, runs, states=0, extra=()):
    """({run index: {name: seconds or volts}}, [power-up levels]) from a session's log.

    states is the number of power-up levels the log must hold, and extra the
    names each result line holds besides every output's delay and transition.
    """
    stray = [line.strip()[:200] for line in text.splitlines()
             if LOG_ERROR.search(line) and not MEASURE_NOISE.match(line)]

    def fail(message):
        cause = f" (ngspice: {stray[0]})" if stray else ""
        raise PointsError(message + cause)

    levels = {}
    for line in re.findall(r"^POWERUP\b.*$", text, re.M):
        parts = line.split()
        if len(parts) != 3 or not parts[1].isdigit() or not _number(parts[2]):
            fail(f"unreadable power-up line {line!r}")
        levels[int(parts[1])] = float(parts[2])
    if sorted(levels) != list(range(states)):
        fail(f"ngspice gave {len(levels)} of {states} power-up levels")

    values = {}
    for line in re.findall(r"^RESULT\b.*$", text, re.M):
        parts = line.split()
        if len(parts) < 2 or not parts[1].isdigit() or int(parts[1]) >= len(runs):
            fail(f"unreadable result line {line!r}")
        run = runs[int(parts[1])]
        found = dict(word.partition("=")[::2] for word in parts[2:])
        names = {name: f"{kind} of {run.describe(output)}" for output, edge, _, _ in run.outputs
                 for name, kind in zip((f"d_{output}", f"s_{output}"), KINDS[edge])}
        names |= {name: f"{name} of {run.describe()}" for name in extra}
        for name, what in names.items():
            if not _number(found.get(name, "")):
                fail(f"ngspice gave no {what}: {name} is {found.get(name, '')!r}")
        values[int(parts[1])] = {name: float(found[name]) for name in names}
    missing = [index for index in range(len(runs)) if index not in values]
    if missing:
        fail(f"ngspice gave no result for {runs[missing[0]].describe()} and {len(missing) - 1} more runs")
    if stray:
        fail("a run failed")
    if "DONE" not in text:
        fail("ngspice stopped before the end of its runs")
    return values, [levels[index] for index in range(states)]


def _number(word):
    return bool(re.fullmatch(NUMBER, word)) and math.isfinite(float(word))


def check_start(cell, runs, values, levels):
    """A floating net must start every run at the power-up level of its starting state."""
    spec = CELLS[cell]
    states = [tuple(state.values()) for state in spec.states()]
    for index, run in enumerate(runs):
        level = levels[states.index(run.start)]
        start = values[index]["x_start"]
        if abs(start - level) > START_TOLERANCE:
            raise PointsError(f"{spec.floating.net} starts {run.describe()} at {start:.4f} V, "
                              f"not at its power-up level {level:.4f} V")


def entries(cell, corner, runs, values):
    found = []
    for index, run in enumerate(runs):
        for output, edge, delay, transition in run.outputs:
            delay_kind, transition_kind = KINDS[edge]
            common = (cell, corner, run.group(output), edge)
            found.append(Entry(*common, delay_kind, run.point, run.slew, run.load, delay,
                               values[index][f"d_{output}"] * 1e9))
            found.append(Entry(*common, transition_kind, run.point, run.slew, run.load, transition,
                               values[index][f"s_{output}"] * 1e9))
    return found


# running

def own_header(corner, folder):
    """Models, temperature and supply of a corner, for runs outside signoff."""
    if corner not in CORNERS:
        raise PointsError(f"unknown corner {corner}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PointsError("PDK_ROOT is not set")
    models = Path(pdk_root) / MODELS
    if not models.is_file():
        raise PointsError(f"the kit's models {models} are missing")
    process, vdd, temp = CORNERS[corner]
    path = Path(folder) / "header.spice"
    path.write_text(f"* {corner}, written by {COMMAND}\n"
                    f".lib {models} {process}\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    return path


def ngspice(text, folder):
    """Run a deck in `folder` and return (log text, CPU seconds)."""
    folder = Path(folder)
    if "SPICE_USERINIT_DIR" not in os.environ:
        # the kit's start-up settings pick a device's model bin as signoff's sessions do
        spinit = Path(os.environ.get("PDK_ROOT", "")) / SPINIT
        if not spinit.is_file():
            raise PointsError(f"the kit's ngspice start-up file {spinit} is missing")
        (folder / ".spiceinit").write_text(spinit.read_text(errors="replace"))
    (folder / "table_points.sp").write_text(text)
    log = folder / "table_points.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "table_points.sp"], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise PointsError(f"ngspice exited with {done.returncode}; see {log}")
    return text, seconds


def measure(cell, corner, lib, netlist, header, vdd, folder, select=None):
    """(entries, power-up levels, CPU seconds) of one cell at one corner.

    select picks some runs of the plan, for tests.
    """
    runs = plan(cell, lib)
    if select is not None:
        runs = [run for run in runs if select(run)]
        if not runs:
            raise PointsError(f"{cell}: no run is selected")
    subckt_ports(netlist, cell)
    if not Path(header).is_file():
        raise PointsError(f"header {header} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log, seconds = ngspice(deck(cell, runs, netlist, header, vdd), folder)
    try:
        if CELLS[cell].floating:
            values, levels = read_log(log, runs, 2 ** len(CELLS[cell].inputs), ("x_start",))
            check_start(cell, runs, values, levels)
        else:
            values, levels = read_log(log, runs)
    except PointsError as error:
        raise PointsError(f"{cell} at {corner}: {error}; see {folder / 'table_points.log'}") from None
    return entries(cell, corner, runs, values), levels, seconds


def write_report(folder, found, seconds):
    """Every entry in table_points.csv, and the figures with the CPU times in table_points.txt.

    seconds is (the bench's CPU time, ngspice's share of it).
    """
    with open(Path(folder) / REPORT, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "corner", "group", "edge", "kind", "index_1", "index_2", "slew_ns", "load_pf",
                         "table_ns", "ngspice_ns", "excess"])
        for entry in found:
            writer.writerow([entry.cell, entry.corner, entry.group, entry.edge, entry.kind, *entry.point,
                             f"{entry.slew:g}", f"{entry.load:g}", f"{entry.table:.6g}", f"{entry.ngspice:.6g}",
                             f"{entry.excess:.3f}"])
    count, misses, worst = judge(found)
    lines = [f"entries {count}", f"misses {misses}", f"worst excess {worst.excess:.4g}",
             f"worst entry {worst.cell} {worst.corner} {worst.group} {worst.kind} at {worst.point}, "
             f"table {worst.table:.4f} ns, ngspice {worst.ngspice:.4f} ns",
             f"cpu {seconds[0]:.1f} s, ngspice {seconds[1]:.1f} s of it"]
    (Path(folder) / SUMMARY).write_text("\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="a header file, or a corner name for one from $PDK_ROOT")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    try:
        corner = args.corner or (args.header if args.header in CORNERS else None)
        if not corner:
            raise PointsError("no corner: give --corner, or a corner name as --header")
        if not args.netlist:
            raise PointsError("no netlist: give --netlist, or run under signoff")
        if "SIGNOFF_VDD" in os.environ:
            vdd = float(os.environ["SIGNOFF_VDD"])
        elif corner in CORNERS:
            vdd = CORNERS[corner][1]
        else:
            raise PointsError(f"unknown corner {corner}, and SIGNOFF_VDD is not set")
        folder = Path(args.out or Path("build") / "table_points" / args.cell / corner)
        folder.mkdir(parents=True, exist_ok=True)
        if not args.header or args.header in CORNERS:
            header = own_header(args.header or corner, folder)
        else:
            header = Path(args.header)
        found, levels, seconds = measure(args.cell, corner, args.lib, args.netlist, header, vdd, folder)
        count, misses, worst = judge(found)
    except (PointsError, liberty.LibertyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    used = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))
    for line in write_report(folder, found, (used, seconds)):
        print(line, file=sys.stderr)
    if levels:
        net = CELLS[args.cell].floating.net
        print(f"power-up levels of {net}: " + " ".join(f"{level:.4f}" for level in levels), file=sys.stderr)
    print(f"entries = {count}")
    print(f"misses = {misses}")
    print(f"worst_excess = {worst.excess:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
