"""The comparison study's delays and power read again from comparison.raw: python3 -m wufas.study.waveforms.

We apply the study's own definitions to the waveforms and require them to agree
with its .meas figures in results.json.
"""

import argparse
import json
import math
import sys
from array import array
from pathlib import Path

COMMAND = "python3 -m wufas.study.waveforms"
TOLERANCE = 0.01
INPUTS = ("A", "B", "CIN")
OUTPUTS = ("SUM", "COUT")
HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points", "Option")


class WaveformError(RuntimeError):
    """A raw, plan or results file that is missing or unusable, or figures that disagree."""


def canonical(name):
    """v(x) as x and i(x) as x#branch, lower case."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


class Raw:
    """One real plot of an ngspice raw file, as columns of float64."""

    def __init__(self, path, header, names, columns):
        self.path = path
        self.header = header
        self.names = names
        self.columns = columns

    @property
    def points(self):
        return len(self.columns[0])

    def index(self, name):
        wanted = canonical(name)
        for position, variable in enumerate(self.names):
            if canonical(variable) == wanted:
                return position
        return None

    def __getitem__(self, name):
        position = self.index(name)
        if position is None:
            raise WaveformError(f"no variable {name} in {self.path.name}, which holds {', '.join(self.names)}")
        return self.columns[position]

    @property
    def time(self):
        return self.columns[0]


def read_raw(path):
    """Read a binary or ASCII ngspice raw file holding one real plot."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None

    # header lines up to Binary: or Values:
    header, names, position = {}, [], 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: header ends without a Binary: or Values: line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            kind = line[:-1]
            break
        if line == "Variables:":
            count = _header_count(path, header, "No. Variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split() if end >= 0 else []
                position = end + 1
                if len(fields) < 3 or fields[0] != str(len(names)):
                    raise WaveformError(f"{path}: variable {len(names)} of {count} is missing or garbled")
                names.append(fields[1])
            continue
        key, colon, value = line.partition(":")
        if not colon or key.strip() not in HEADER_KEYS:
            raise WaveformError(f"{path}: unexpected header line {line[:60]!r}")
        header[key.strip()] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise WaveformError(f"{path}: the header has no '{key}:' line")
    flags = header["Flags"].lower().split()
    if "real" not in flags:
        raise WaveformError(f"{path}: flags '{header['Flags']}', only real data is read")
    count = _header_count(path, header, "No. Variables")
    points = _header_count(path, header, "No. Points")
    if len(names) != count:
        raise WaveformError(f"{path}: the header has no list of its {count} variables")
    if canonical(names[0]) != "time":
        raise WaveformError(f"{path}: the first variable is {names[0]}, not time")

    if kind == "Binary":
        values = _binary(path, data[position:], count, points)
    else:
        values = _ascii(path, data[position:], count, points)
    columns = [values[offset::count] for offset in range(count)]

    for name, column in zip(names, columns):
        if not all(math.isfinite(value) for value in column):
            raise WaveformError(f"{path}: {name} holds a NaN or infinite value")
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return Raw(path, header, names, columns)


def _header_count(path, header, key):
    text = header.get(key)
    if text is None or not text.isdigit():
        raise WaveformError(f"{path}: '{key}: {text}' is not a count")
    if int(text) < 1:
        raise WaveformError(f"{path}: '{key}: {text}' is empty")
    return int(text)


def _binary(path, body, count, points):
    size = 8 * count * points
    if len(body) < size:
        whole = len(body) // (8 * count)
        raise WaveformError(f"{path}: cut short, {whole} of {points} points")
    if len(body) > size:
        raise WaveformError(f"{path}: {len(body) - size} bytes after the last of {points} points")
    values = array("d")
    values.frombytes(body)
    # ngspice writes the host's byte order, which is little-endian on every machine we run
    if sys.byteorder != "little":
        values.byteswap()
    return values


def _ascii(path, body, count, points):
    words = body.decode("latin-1").split()
    values = array("d")
    position = 0
    for point in range(points):
        if position + count + 1 > len(words):
            raise WaveformError(f"{path}: cut short, {point} of {points} points")
        if words[position] != str(point):
            raise WaveformError(f"{path}: point {point} is numbered '{words[position]}'")
        try:
            values.extend(float(word) for word in words[position + 1:position + 1 + count])
        except ValueError:
            raise WaveformError(f"{path}: point {point} holds a value that is not a real number") from None
        position += count + 1
    if position != len(words):
        raise WaveformError(f"{path}: {len(words) - position} words after the last of {points} points")
    return values


def crossings(time, values, level):
    """(time, rising) of every crossing of level, interpolated between samples."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            span = time[index] - time[index - 1]
            moment = time[index - 1] + span * before / (before - after) if span > 0 else time[index]
            found.append((moment, after >= 0))
    return found


def within(found, start, stop):
    return [(moment, rising) for moment, rising in found if start <= moment < stop]


def level_at(time, values, moment):
    """The value at moment, interpolated."""
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"time {moment:.4g} s lies outside the waveform's {time[0]:.4g} to {time[-1]:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (moment - time[low]) / span


def integrate(time, values, start, stop):
    """Trapezoid integral of values over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"{start:.4g} to {stop:.4g} s is not inside the waveform's "
                            f"{time[0]:.4g} to {time[-1]:.4g} s")
    points = [(start, level_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, level_at(time, values, stop)))
    return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2
               for earlier, later in zip(points, points[1:]))


def full_adder(vector):
    bits = [int(bit) for bit in vector]
    return {"SUM": sum(bits) % 2, "COUT": int(sum(bits) >= 2)}


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path} is not JSON: {error}") from None


def read_plan(path):
    plan = read_json(path)
    try:
        supply, period = float(plan["supply"]), float(plan["period_s"])
        vectors, cells = plan["vectors"], plan["cells"]
        for key, cell in cells.items():
            if set(cell["inputs"]) != set(INPUTS) or set(cell["outputs"]) != set(OUTPUTS):
                raise WaveformError(f"{path}: {key} must name inputs {', '.join(INPUTS)} "
                                    f"and outputs {', '.join(OUTPUTS)}")
            names = [*cell["inputs"].values(), *cell["outputs"].values(), cell["supply"], cell["cell"]]
            if not all(isinstance(name, str) and name for name in names):
                raise WaveformError(f"{path}: {key} has a pin or supply that is not named")
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise WaveformError(f"{path}: missing or malformed entry {error}") from None
    if not (supply > 0 and period > 0):
        raise WaveformError(f"{path}: supply {supply} V and period {period} s must be positive")
    if not isinstance(vectors, list) or len(vectors) < 2 or not all(
            isinstance(vector, str) and len(vector) == len(INPUTS) and set(vector) <= {"0", "1"}
            for vector in vectors):
        raise WaveformError(f"{path}: vectors must be a list of two or more strings of {len(INPUTS)} bits")
    if not cells:
        raise WaveformError(f"{path}: no cells")
    return plan


def transitions(raw, plan, cell):
    """Delay records of one cell, one per output that changes in each transition.

    The bits of a vector belong to A, B and CIN in that order. Each input pin
    must have settled to its bit by the end of the window, which catches a plan
    whose order or names do not match the deck.
    """
    vdd, period, vectors = float(plan["supply"]), float(plan["period_s"]), plan["vectors"]
    half = vdd / 2
    time = raw.time
    inputs = {pin: raw[name] for pin, name in cell["inputs"].items()}
    outputs = {pin: raw[name] for pin, name in cell["outputs"].items()}
    edges = {pin: crossings(time, values, half) for pin, values in (inputs | outputs).items()}
    end = finish(raw, plan)

    records = []
    for step in range(1, len(vectors)):
        start, stop = step * period, min((step + 1) * period, end)
        old, new = vectors[step - 1], vectors[step]
        for pin, bit in zip(INPUTS, new):
            settled = level_at(time, inputs[pin], stop)
            if (settled > half) != (bit == "1"):
                raise WaveformError(f"{cell['cell']}: {pin} is at {settled:.3f} V at the end of "
                                    f"transition {step}, and vector {new} needs {bit}")
        moved = [pin for pin, before, after in zip(INPUTS, old, new) if before != after]
        if not moved:
            continue
        starts = [moment for pin in moved for moment, _ in within(edges[pin], start, stop)]
        if not starts:
            raise WaveformError(f"{cell['cell']}: no input crosses {half:g} V in transition {step} "
                                f"({old} to {new})")
        t_in = min(starts)

        before, after = full_adder(old), full_adder(new)
        for pin in OUTPUTS:
            if before[pin] == after[pin]:
                continue
            rising = after[pin] == 1
            ends = [moment for moment, direction in within(edges[pin], start, stop)
                    if direction == rising]
            edge = "rise" if rising else "fall"
            if not ends:
                raise WaveformError(f"{cell['cell']}: no crossing, {pin} does not {edge} in transition "
                                    f"{step} ({old} to {new})")
            delay = ends[-1] - t_in
            if delay <= 0:
                raise WaveformError(f"{cell['cell']}: {pin} crosses {-delay:.4g} s before its input "
                                    f"in transition {step} ({old} to {new})")
            records.append({"transition": step, "from": old, "to": new, "output": pin, "edge": edge,
                            "delay_s": delay})
    if not records:
        raise WaveformError(f"{cell['cell']}: no transition moves an output")
    return records


def finish(raw, plan):
    """The end of the last window, allowing for rounding in the deck's stop time."""
    period = float(plan["period_s"])
    end = len(plan["vectors"]) * period
    if raw.time[-1] < end - 1e-6 * period:
        raise WaveformError(f"{raw.path}: ends at {raw.time[-1]:.4g} s, before the last window "
                            f"closes at {end:.4g} s")
    return min(end, raw.time[-1])


def power(raw, plan, cell):
    """Average power drawn from the cell's supply source over [P, N P]."""
    vdd, period = float(plan["supply"]), float(plan["period_s"])
    start, stop = period, finish(raw, plan)
    # the source's branch current is negative while it delivers current
    charge = -integrate(raw.time, raw[cell["supply"]], start, stop)
    return vdd * charge / (stop - start)


def figures(raw, plan):
    """{cell key: {delay_s, power_w, worst}} from the waveforms."""
    found = {}
    for key, cell in plan["cells"].items():
        records = transitions(raw, plan, cell)
        worst = max(records, key=lambda record: record["delay_s"])
        found[key] = {"delay_s": worst["delay_s"], "power_w": power(raw, plan, cell), "worst": worst}
    return found


def check(folder, tolerance=TOLERANCE):
    """Compare the raw figures of every cell with results.json.

    Returns a row for the delay and one for the power of each cell, and raises
    WaveformError, whose message holds every row, when a figure differs from
    results.json by more than tolerance.
    """
    folder = Path(folder)
    plan = read_plan(folder / "plan.json")
    results = read_json(folder / "results.json")
    raw = read_raw(folder / "comparison.raw")
    supply = results.get("supply") if isinstance(results, dict) else None
    if not isinstance(supply, (int, float)) or not math.isclose(supply, float(plan["supply"])):
        raise WaveformError(f"{folder}: results are for {supply} V and the plan "
                            f"for {plan['supply']} V")
    if not isinstance(results.get("cells"), dict):
        raise WaveformError(f"{folder / 'results.json'}: no cells")
    if set(results["cells"]) != set(plan["cells"]):
        raise WaveformError(f"{folder}: results hold cells {sorted(results['cells'])} and the plan "
                            f"{sorted(plan['cells'])}")

    try:
        measured = figures(raw, plan)
    except WaveformError as error:
        raise WaveformError(f"{folder}: {error}") from None
    rows, misses = [], []
    for key in plan["cells"]:
        for quantity in ("delay_s", "power_w"):
            meas = results["cells"][key].get(quantity) if isinstance(results["cells"][key], dict) else None
            if not isinstance(meas, (int, float)) or not math.isfinite(meas) or meas <= 0:
                raise WaveformError(f"{folder}: {key} {quantity} in results.json is {meas!r}, "
                                    "not a positive number")
            ours = measured[key][quantity]
            difference = abs(ours - meas) / meas
            row = {"cell": key, "quantity": quantity, "raw": ours, "meas": meas, "difference": difference}
            rows.append(row)
            if not difference <= tolerance:
                misses.append(row)
    text = "\n".join(describe(row, tolerance) for row in rows)
    if misses:
        raise WaveformError(f"{folder}: {len(misses)} of {len(rows)} figures differ by more than "
                            f"{tolerance:.1%}\n{text}")
    return rows


def describe(row, tolerance=TOLERANCE):
    mark = "ok" if row["difference"] <= tolerance else "MISS"
    return (f"  {row['cell']:<8} {row['quantity']:<8} raw {row['raw']:.5g}  meas {row['meas']:.5g}  "
            f"{row['difference']:.3%}  {mark}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)

    failed = 0
    for folder in args.folders:
        try:
            rows = check(folder, args.tolerance)
        except WaveformError as error:
            print(f"waveforms: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{folder}: within {args.tolerance:.1%}")
        print("\n".join(describe(row, args.tolerance) for row in rows))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
