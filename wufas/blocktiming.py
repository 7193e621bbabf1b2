"""Least clock period of the routed block's paths beside a sum of their Liberty arcs."""

import argparse
import bisect
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

COMMAND = "python3 -m wufas.blocktiming"
TOLERANCE = 0.10

# The report prints four decimals, so each line may be off by half a step.
ROUNDING = 0.00015

# path figure that each table variable reads
AXES = {"input_net_transition": "slew",
        "total_output_net_capacitance": "load",
        "related_pin_transition": "clock_slew",
        "constrained_pin_transition": "data_slew"}

RISE = "^"


class ReportError(Exception):
    """The timing report is missing or garbled, or holds a path that cannot be judged."""


class LibertyError(Exception):
    """A Liberty file is missing or garbled, or lacks a cell, pin or arc of the path."""


# Liberty reader

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def attribute(self, name):
        values = self.attributes.get(name)
        return values[0] if values else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'\s+|\\\r?\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)


def tokens(text, source):
    """(kind, value) pairs; kind is 'word', 'string' or the punctuation itself."""
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{source}: line {line}: cannot read {text[position:position + 20]!r}")
        token, position = match.group(), match.end()
        if token.isspace() or token.startswith("/*") or token.startswith("\\"):
            continue
        if token.startswith('"'):
            found.append(("string", token[1:-1]))
        elif token in "(){}:;,":
            found.append((token, token))
        else:
            found.append(("word", token))
    return found


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.stream = tokens(text, source)
        self.position = 0

    def peek(self):
        return self.stream[self.position][0] if self.position < len(self.stream) else None

    def take(self, *kinds):
        kind = self.peek()
        if kind is None:
            raise LibertyError(f"{self.source}: the text ends inside a statement")
        if kind not in kinds:
            value = self.stream[self.position][1]
            raise LibertyError(f"{self.source}: found {value!r} where {' or '.join(kinds)} was expected")
        self.position += 1
        return self.stream[self.position - 1][1]

    def body(self, closed):
        """Attributes and groups up to a closing brace, or to the end when closed is False."""
        found = Group("", [])
        while True:
            kind = self.peek()
            if kind is None:
                if closed:
                    raise LibertyError(f"{self.source}: a group is not closed")
                return found
            if kind == "}":
                if not closed:
                    raise LibertyError(f"{self.source}: a closing brace closes no group")
                self.take("}")
                return found

            name = self.take("word")
            if self.peek() == ":":
                self.take(":")
                values = []
                while self.peek() in ("word", "string"):
                    values.append(self.take("word", "string"))
                if not values:
                    raise LibertyError(f"{self.source}: attribute {name} has no value")
                self.take(";")
                found.attributes.setdefault(name, []).append(" ".join(values))
                continue

            self.take("(")
            args = []
            while self.peek() in ("word", "string"):
                args.append(self.take("word", "string"))
                if self.peek() == ",":
                    self.take(",")
            self.take(")")
            if self.peek() == "{":
                self.take("{")
                inner = self.body(True)
                found.groups.append(Group(name, args, inner.attributes, inner.groups))
            else:
                if self.peek() == ";":
                    self.take(";")
                found.attributes.setdefault(name, []).append(args)


def parse(text, source):
    """The top-level groups of a Liberty text."""
    parser = Parser(text, source)
    top = parser.body(False)
    if top.attributes:
        raise LibertyError(f"{source}: an attribute stands outside every group")
    return top.groups


BRACES = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]', re.S)


def _closing_brace(text, start, source):
    """Offset just past the brace that closes the one at `start`."""
    depth = 0
    for match in BRACES.finditer(text, start):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise LibertyError(f"{source}: the group opened on line {text.count(chr(10), 0, start) + 1} is not closed")


def _check_braces(text, source):
    """The file must be one group whose braces balance, because cells are parsed one at a time."""
    first = text.find("{")
    if first < 0:
        raise LibertyError(f"{source} holds no group")
    end = _closing_brace(text, first, source)
    rest = re.sub(r"/\*.*?\*/", "", text[end:], flags=re.S)
    if rest.strip():
        raise LibertyError(f"{source}: the braces do not balance, or text follows the library group")


def _numbers(words, source, what):
    try:
        return [float(word) for word in words.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{source}: {what} holds something that is not a number") from None


def _segment(index, value):
    """Lower point and fraction along the segment; the end segments are extended past the index."""
    low = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return low, (value - index[low]) / (index[low + 1] - index[low])


def _linear(index, row, value):
    if len(index) == 1:
        return row[0]
    low, fraction = _segment(index, value)
    return row[low] + fraction * (row[low + 1] - row[low])


@dataclass
class Table:
    variables: list
    indices: list
    rows: list

    def lookup(self, figures):
        """(value, variables read past their index) at the path's figures.

        Interpolation is linear on each axis. Past an end of the index the end
        segment is extended, which is what OpenSTA does too.
        """
        points = [figures[AXES[variable]] for variable in self.variables]
        outside = [variable for variable, index, point in zip(self.variables, self.indices, points)
                   if len(index) > 1 and not index[0] <= point <= index[-1]]
        if not self.variables:
            return self.rows[0][0], outside
        if len(self.variables) == 1:
            return _linear(self.indices[0], self.rows[0], points[0]), outside
        across = [_linear(self.indices[1], row, points[1]) for row in self.rows]
        return _linear(self.indices[0], across, points[0]), outside


class Library:
    """One Liberty file, parsed a cell at a time because the kit's files are large."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text(errors="replace")
        except OSError as error:
            raise LibertyError(f"cannot read {path}: {error.strerror}") from None
        _check_braces(self.text, self.path)
        first = re.search(r"^\s*cell\s*\(", self.text, re.M)
        if not first:
            raise LibertyError(f"{self.path} holds no cell")
        header = Parser(self.text[:first.start()], self.path)
        if header.take("word") != "library":
            raise LibertyError(f"{self.path} does not begin with a library group")
        header.take("(")
        while header.peek() in ("word", "string"):
            header.take("word", "string")
        header.take(")")
        header.take("{")
        self.header = header.body(False)
        self._check_units()
        self.templates = {group.args[0]: group for group in self.header.children("lu_table_template") if group.args}
        self.cells = {}

    def _check_units(self):
        time = (self.header.attribute("time_unit") or "").lower()
        load = self.header.attribute("capacitive_load_unit") or []
        if time != "1ns":
            raise LibertyError(f"{self.path}: time_unit is {time or 'missing'}, and the report is read in ns")
        if len(load) != 2 or _numbers(load[0], self.path, "capacitive_load_unit") != [1.0] or load[1].lower() != "pf":
            raise LibertyError(f"{self.path}: capacitive_load_unit is not (1, pf), and the report is read in pF")

    def cell(self, name):
        """The cell's group, or None when the file has no such cell."""
        if name not in self.cells:
            match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', self.text, re.M)
            if match:
                end = _closing_brace(self.text, match.end() - 1, self.path)
                self.cells[name] = parse(self.text[match.start():end], f"{self.path}, cell {name}")[0]
            else:
                self.cells[name] = None
        return self.cells[name]

    def table(self, group, cell):
        """A Table from a timing table group; an index the table does not give comes from its template."""
        where = f"{self.path}: {group.kind} of {cell}"
        name = group.args[0] if group.args else ""
        variables, indices = [], []
        if name != "scalar":
            template = self.templates.get(name)
            if template is None:
                raise LibertyError(f"{where} uses the template {name!r}, which the file does not define")
            for number in (1, 2, 3):
                variable = template.attribute(f"variable_{number}")
                if variable is None:
                    break
                if variable not in AXES or number == 3:
                    raise LibertyError(f"{where}: template {name} has variable_{number} {variable}, "
                                       f"and the check reads {', '.join(AXES)}, two at most")
                index = group.attributes.get(f"index_{number}") or template.attributes.get(f"index_{number}")
                if not index or len(index[0]) != 1:
                    raise LibertyError(f"{where} has no index_{number}")
                values = _numbers(index[0][0], self.path, f"index_{number} of {group.kind} of {cell}")
                if not values or any(later <= earlier for earlier, later in zip(values, values[1:])):
                    raise LibertyError(f"{where}: index_{number} does not rise")
                variables.append(variable)
                indices.append(values)
        values = group.attributes.get("values")
        if not values or len(values) != 1:
            raise LibertyError(f"{where} has no values")
        rows = [_numbers(row, self.path, f"{group.kind} of {cell}") for row in values[0]]
        if len(indices) == 2:
            fits = len(rows) == len(indices[0]) and all(len(row) == len(indices[1]) for row in rows)
        else:
            rows = [[value for row in rows for value in row]]
            fits = len(rows[0]) == (len(indices[0]) if indices else 1)
        if not fits:
            raise LibertyError(f"{where} does not hold {' x '.join(str(len(index)) for index in indices) or 1} values")
        return Table(variables, indices, rows)


# the arcs of a path

def _follows(sense, edge_in, edge_out):
    if sense == "positive_unate":
        return edge_in == edge_out
    if sense == "negative_unate":
        return edge_in != edge_out
    return True


def _pin(library, cell, name):
    group = library.cell(cell)
    if group is None:
        raise LibertyError(f"{library.path} has no cell {cell}")
    for pin in group.children("pin"):
        if name in pin.args:
            return pin
    raise LibertyError(f"{library.path}: {cell} has no pin {name}")


def _worst(library, cell, groups, kind, figures, what):
    found, outside = [], set()
    for timing in groups:
        tables = timing.children(kind)
        if len(tables) != 1:
            raise LibertyError(f"{library.path}: a timing group of {cell} for {what} has {len(tables)} {kind} tables")
        value, beyond = library.table(tables[0], cell).lookup(figures)
        found.append(value)
        outside.update(beyond)
    if not found:
        raise LibertyError(f"{library.path}: {cell} has no {what}")
    return max(found), sorted(outside)


def arc_delay(library, cell, pin_in, edge_in, pin_out, edge_out, slew, load):
    """(delay, variables read past their index) of the worst arc from pin_in to pin_out with these edges.

    A cell with a timing group for each side state has several arcs with the
    same edges, and OpenSTA times a late path by the largest, so this does too.
    """
    groups = []
    for timing in _pin(library, cell, pin_out).children("timing"):
        if pin_in not in (timing.attribute("related_pin") or "").split():
            continue
        timing_type = timing.attribute("timing_type") or "combinational"
        if timing_type in ("rising_edge", "falling_edge"):
            if (timing_type == "rising_edge") == (edge_in == RISE):
                groups.append(timing)
        elif timing_type == "combinational" and _follows(timing.attribute("timing_sense"), edge_in, edge_out):
            groups.append(timing)
    kind = "cell_rise" if edge_out == RISE else "cell_fall"
    return _worst(library, cell, groups, kind, {"slew": slew, "load": load},
                  f"arc from {pin_in} {edge_in} to {pin_out} {edge_out}")


def setup_time(library, cell, data_pin, data_edge, clock_pin, clock_edge, clock_slew, data_slew):
    """(setup, variables read past their index) of data_pin against the clock edge, the worst group."""
    wanted = "setup_rising" if clock_edge == RISE else "setup_falling"
    groups = [timing for timing in _pin(library, cell, data_pin).children("timing")
              if clock_pin in (timing.attribute("related_pin") or "").split()
              and timing.attribute("timing_type") == wanted]
    kind = "rise_constraint" if data_edge == RISE else "fall_constraint"
    return _worst(library, cell, groups, kind, {"clock_slew": clock_slew, "data_slew": data_slew},
                  f"{wanted} {kind} on {data_pin} against {clock_pin}")


# OpenSTA report

@dataclass
class Line:
    """One line of a path: a pin with its edge and cell, or a named step such as the clock edge."""
    description: str
    delay: float
    time: float
    cap: float = None
    slew: float = None
    edge: str = None
    pin: str = None
    cell: str = None

    @property
    def instance(self):
        return self.pin.rpartition("/")[0] if self.pin else None


@dataclass
class TimingPath:
    name: str
    startpoint: str
    endpoint: str
    launch: list
    capture: list
    arrival: float
    required: float
    slack: float


COLUMNS = ("Cap", "Slew", "Delay", "Time")
PIN = re.compile(r"^([\^v]) (\S+) \(([^()]+)\)$")
CLOCK_EDGE = re.compile(r"^clock (\S+) \((rise|fall) edge\)$")
STEPS = ("clock source latency", "clock reconvergence pessimism", "library setup time")
TOTALS = ("data arrival time", "data required time", "slack (MET)", "slack (VIOLATED)")
HEADING = ("Startpoint", "Endpoint", "Path Group", "Path Type")
RULE = re.compile(r"^-+$")


def _columns(header, number):
    """Column name to the offset where its right-aligned figures end."""
    ends = {match.group(): match.end() for match in re.finditer(r"\S+", header)}
    missing = [name for name in (*COLUMNS, "Description") if name not in ends]
    if missing:
        raise ReportError(f"line {number}: the column header lacks {', '.join(missing)} "
                          "(report_checks -fields {slew cap input_pins})")
    return {name: ends[name] for name in COLUMNS}


def _line(text, columns, number):
    split = max(columns.values())
    figures = {}
    for match in re.finditer(r"\S+", text[:split]):
        column = [name for name, end in columns.items() if end == match.end()]
        if not column:
            raise ReportError(f"line {number}: {match.group()!r} stands under no column")
        try:
            figures[column[0]] = float(match.group())
        except ValueError:
            raise ReportError(f"line {number}: {match.group()!r} is not a number") from None
    description = text[split:].strip()
    if "Time" not in figures:
        raise ReportError(f"line {number}: {description or text.strip()!r} has no time")
    line = Line(description, figures.get("Delay"), figures["Time"], figures.get("Cap"), figures.get("Slew"))
    pin = PIN.match(description)
    if pin:
        line.edge, line.pin, line.cell = pin.groups()
    elif not (description in STEPS or description in TOTALS or CLOCK_EDGE.match(description)):
        raise ReportError(f"line {number}: {description!r} is not a line of a path")
    return line


def read_path(name, lines, first):
    """A TimingPath from the lines of one report_checks path; `first` numbers its first line."""
    numbered = list(enumerate(lines, first))
    heading, columns, position = {}, None, 0
    for position, (number, text) in enumerate(numbered):
        key, colon, value = text.partition(":")
        if not text.strip():
            continue
        if colon and key in HEADING:
            heading[key] = value.strip()
        elif text.split() == [*COLUMNS, "Description"]:
            columns = _columns(text, number)
        elif RULE.match(text.strip()) and columns:
            break
        else:
            raise ReportError(f"line {number}: {text.strip()!r} is not a line of a path heading")
    missing = [key for key in HEADING if key not in heading] + ([] if columns else ["column header"])
    if missing:
        raise ReportError(f"path {name!r} has no {', '.join(missing)}")
    if heading["Path Type"] != "max":
        raise ReportError(f"path {name!r} is a {heading['Path Type']} path, and only setup (max) paths are read")

    blocks, totals = [[]], {}
    for number, text in numbered[position + 1:]:
        if not text.strip():
            if blocks[-1]:
                blocks.append([])
            continue
        if RULE.match(text.strip()):
            continue
        line = _line(text, columns, number)
        if line.description in TOTALS:
            totals.setdefault(line.description.partition(" (")[0], []).append(line.time)
        else:
            blocks[-1].append(line)
    blocks = [block for block in blocks if block]
    if len(blocks) != 2:
        raise ReportError(f"path {name!r} has {len(blocks)} blocks of lines, not a launch and a capture")
    for key in ("data arrival time", "data required time", "slack"):
        if key not in totals:
            raise ReportError(f"path {name!r} has no {key}")
    return TimingPath(name, heading["Startpoint"].split()[0], heading["Endpoint"].split()[0], blocks[0], blocks[1],
                      totals["data arrival time"][0], totals["data required time"][0], totals["slack"][0])


def _unannotated(lines, first):
    """Driver pins without parasitics, from report_parasitic_annotation -report_unannotated."""
    counts, pins, waiting = 0, set(), 0
    for number, text in enumerate(lines, first):
        if not text.strip():
            continue
        match = re.fullmatch(r"Found (\d+) (?:partially )?unannotated drivers\.", text.strip())
        if match and not waiting:
            counts += 1
            waiting = int(match.group(1))
        elif waiting:
            pins.add(text.strip())
            waiting -= 1
        else:
            raise ReportError(f"line {number}: {text.strip()!r} is not a line of the parasitic annotation")
    if counts != 2 or waiting:
        raise ReportError("the report lacks a whole parasitic annotation (report_parasitic_annotation)")
    return pins


def read_report(text):
    """([TimingPath, ...], driver pins without parasitics) from a report of flow/block/timing.tcl."""
    lines = text.splitlines()
    labels = [(index, line[len("path:"):].strip()) for index, line in enumerate(lines) if line.startswith("path:")]
    ends = [index for index, line in enumerate(lines) if line.startswith("end:")]
    if not labels:
        raise ReportError("the report holds no path")
    if len(ends) != 1 or any(line.strip() for line in lines[ends[0] + 1:]) or ends[0] < labels[-1][0]:
        raise ReportError("the report does not close with one end line, so it may be cut short")
    count = re.fullmatch(r"end: (\d+) paths?", lines[ends[0]].strip())
    if not count or int(count.group(1)) != len(labels):
        raise ReportError(f"the end line reads {lines[ends[0]].strip()!r}, and the report holds {len(labels)} paths")

    unannotated = _unannotated(lines[:labels[0][0]], 1)
    paths = []
    stops = [index for index, _ in labels[1:]] + ends
    for (index, name), stop in zip(labels, stops):
        block = lines[index + 1:stop]
        starts = sum(line.startswith("Startpoint:") for line in block)
        if starts != 1:
            raise ReportError(f"path {name!r}: OpenSTA gave {starts} paths, not one")
        paths.append(read_path(name, block, index + 2))
    return paths, unannotated


# the hand sum

@dataclass
class Term:
    what: str
    liberty: float
    report: float
    note: str = ""


@dataclass
class Sum:
    path: TimingPath
    terms: list
    period: float
    least: float

    @property
    def hand(self):
        return sum(term.liberty for term in self.terms)

    @property
    def ratio(self):
        return self.hand / self.least


def _library(libraries, cell):
    for library in libraries:
        if library.cell(cell) is not None:
            return library
    raise LibertyError(f"cell {cell} is in none of {', '.join(str(library.path) for library in libraries)}")


def _check_columns(path):
    """Each line's time must be the one before plus its delay, or the report was garbled."""
    for block in (path.launch, path.capture):
        for before, line in zip(block, block[1:]):
            if line.delay is None or abs(before.time + line.delay - line.time) > ROUNDING:
                raise ReportError(f"path {path.name!r}: {line.description} at {line.time:.4f} ns does not follow "
                                  f"from {before.time:.4f} ns and its delay")


def hand_sum(path, libraries, unannotated=frozenset()):
    """Liberty arcs of the path at its own slews and loads, with the report's wires and clock latencies."""
    _check_columns(path)
    launch_edges = [line for line in path.launch if CLOCK_EDGE.match(line.description)]
    capture_edges = [line for line in path.capture if CLOCK_EDGE.match(line.description)]
    if len(launch_edges) != 1 or len(capture_edges) != 1:
        raise ReportError(f"path {path.name!r} does not give one launch and one capture clock edge")
    launch_edge, capture_edge = launch_edges[0], capture_edges[0]
    period = capture_edge.time - launch_edge.time
    if period <= 0:
        raise ReportError(f"path {path.name!r}: the capture edge is not after the launch edge")

    # data path: from the launching register's clock pin to the capturing register's data pin
    pins = [line for line in path.launch if line.pin]
    starts = [index for index, line in enumerate(pins) if line.instance == path.startpoint]
    if not starts:
        raise ReportError(f"path {path.name!r} does not start on a pin of a register {path.startpoint}")
    data = pins[starts[0]:]
    if len(data) % 2 == 0 or data[-1].instance != path.endpoint:
        raise ReportError(f"path {path.name!r} does not end on a data pin of {path.endpoint}")
    if abs(data[-1].time - path.arrival) > ROUNDING:
        raise ReportError(f"path {path.name!r}: the data arrival time is not the time at {data[-1].pin}")

    launch = data[0].time - launch_edge.time
    terms = [Term("launch clock latency (report)", launch, launch)]
    for index in range(0, len(data) - 1, 2):
        entry, exit_ = data[index], data[index + 1]
        if entry.instance != exit_.instance or entry.cell != exit_.cell:
            raise ReportError(f"path {path.name!r}: {entry.pin} and {exit_.pin} are not one cell's input and output")
        if entry.slew is None or exit_.cap is None or exit_.delay is None:
            raise ReportError(f"path {path.name!r}: {entry.pin} has no slew or {exit_.pin} no load")
        if exit_.pin in unannotated:
            raise ReportError(f"path {path.name!r}: {exit_.pin} drives a net that has no parasitics")
        pin_in, pin_out = entry.pin.rpartition("/")[2], exit_.pin.rpartition("/")[2]
        delay, outside = arc_delay(_library(libraries, entry.cell), entry.cell, pin_in, entry.edge,
                                   pin_out, exit_.edge, entry.slew, exit_.cap)
        note = f"slew {entry.slew:.4f}, load {exit_.cap:.4f}"
        if outside:
            note += f", past the index on {', '.join(outside)}"
        terms.append(Term(f"{entry.instance} {pin_in} {entry.edge} to {pin_out} {exit_.edge} ({entry.cell})",
                          delay, exit_.delay, note))
        wire = data[index + 2]
        if wire.delay is None or wire.edge != exit_.edge:
            raise ReportError(f"path {path.name!r}: the wire from {exit_.pin} to {wire.pin} has no delay "
                              "or changes the edge")
        terms.append(Term(f"wire to {wire.pin} (report)", wire.delay, wire.delay))

    # capture: the same register's clock pin, pessimism removal and setup
    endpoint = data[-1]
    clocks = [line for line in path.capture if line.instance == path.endpoint]
    if len(clocks) != 1 or clocks[0].slew is None:
        raise ReportError(f"path {path.name!r}: the capture clock does not reach {path.endpoint} once, with its slew")
    clock = clocks[0]
    steps = {line.description: line.delay for line in path.capture if line.description in STEPS}
    for key in ("clock reconvergence pessimism", "library setup time"):
        if key not in steps:
            raise ReportError(f"path {path.name!r} has no {key}")
    required = clock.time + steps["clock reconvergence pessimism"] + steps["library setup time"]
    if abs(required - path.required) > 2 * ROUNDING or abs(path.required - path.arrival - path.slack) > 3 * ROUNDING:
        raise ReportError(f"path {path.name!r}: the required time or the slack does not follow from its lines")
    data_pin, clock_pin = endpoint.pin.rpartition("/")[2], clock.pin.rpartition("/")[2]
    setup, outside = setup_time(_library(libraries, endpoint.cell), endpoint.cell, data_pin, endpoint.edge,
                                clock_pin, clock.edge, clock.slew, endpoint.slew)
    note = f"clock slew {clock.slew:.4f}, data slew {endpoint.slew:.4f}"
    if outside:
        note += f", past the index on {', '.join(outside)}"
    terms.append(Term(f"{path.endpoint} {data_pin} {endpoint.edge} setup to {clock_pin} {clock.edge} "
                      f"({endpoint.cell})", setup, -steps["library setup time"], note))
    capture = capture_edge.time - clock.time
    terms.append(Term("capture clock latency (report)", capture, capture))
    pessimism = 0.0 - steps["clock reconvergence pessimism"]
    terms.append(Term("clock reconvergence pessimism (report)", pessimism, pessimism))
    return Sum(path, terms, period, period - path.slack)


# command line

def judge(report, liberties, out=sys.stdout):
    """Print each path's terms and totals, and return their sums."""
    try:
        text = Path(report).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {report}: {error.strerror}") from None
    paths, unannotated = read_report(text)
    libraries = [Library(path) for path in liberties]
    sums = []
    for path in paths:
        result = hand_sum(path, libraries, unannotated)
        sums.append(result)
        print(f"{path.name}: {path.startpoint} to {path.endpoint}", file=out)
        print(f"  {'term':<62} {'Liberty':>8} {'report':>8}", file=out)
        for term in result.terms:
            print(f"  {term.what:<62} {term.liberty:8.4f} {term.report:8.4f}  {term.note}".rstrip(), file=out)
        print(f"  hand sum {result.hand:.4f} ns, least period {result.least:.4f} ns (period {result.period:.4f} "
              f"less slack {path.slack:.4f}), ratio {result.ratio:.4f}", file=out)
    return sums


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Compare OpenSTA's least clock period of each "
                                     "path with a sum of the Liberty arcs that the path names.")
    parser.add_argument("report", help="report written by flow/block/timing.tcl")
    parser.add_argument("liberty", nargs="+", help="the Liberty files that OpenSTA read for the same corner")
    args = parser.parse_args(argv)

    try:
        sums = judge(args.report, args.liberty)
    except (ReportError, LibertyError) as error:
        print(f"FAIL: block timing could not be judged: {error}", file=sys.stderr)
        return 2
    beyond = [result for result in sums if abs(result.ratio - 1) > TOLERANCE]
    if beyond:
        names = ", ".join(f"{result.path.name} ({result.ratio:.4f})" for result in beyond)
        print(f"FAIL: hand sum more than {TOLERANCE:.0%} from the least period on {names}", file=sys.stderr)
        return 1
    print(f"PASS: every hand sum is within {TOLERANCE:.0%} of OpenSTA's least period")
    return 0


if __name__ == "__main__":
    sys.exit(main())
