"""Liberty writer for characterised cells, and the Liberty and LEF readers that the other generators use."""

import re
from pathlib import Path

from .library import CELLS, CORNERS, when


def lef_areas(path):
    """Cell areas in um2 from the SIZE lines of a LEF file."""
    text = Path(path).read_text()
    areas = {}
    for name, width, height in re.findall(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S):
        areas[name] = round(float(width) * float(height), 6)
    return areas


def _num(value):
    return f"{value:.6g}"


def _index(values):
    return ", ".join(_num(v) for v in values)


def _values(rows, indent):
    pad = " " * indent
    body = ", \\\n".join(f'{pad}  "{", ".join(_num(v) for v in row)}"' for row in rows)
    return f"{pad}values ( \\\n{body});"


def _table(kind, template, loads, rows, indent):
    pad = " " * indent
    return "\n".join([f'{pad}{kind} ("{template}") {{',
                      f'{pad}  index_2 ("{_index(loads)}");',
                      _values(rows, indent + 2),
                      f"{pad}}}"])


def write(path, corner, results, areas, command):
    process, vdd, temp = CORNERS[corner]
    slews = results[0]["slews"] if results else []
    lines = [f"/* Written by {command}; do not edit. */",
             f'library ("wufas__{corner}") {{',
             '  technology ("cmos");',
             '  delay_model : "table_lookup";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";',
             '  capacitive_load_unit (1, "pf");',
             "  nom_process : 1.0;",
             f"  nom_temperature : {temp};",
             f"  nom_voltage : {vdd};",
             f'  voltage_map ("VPWR", {vdd});',
             '  voltage_map ("VGND", 0.0);',
             "  default_max_transition : 1.5;",
             "  default_cell_leakage_power : 0.0;",
             "  default_input_pin_cap : 0.0;",
             "  default_output_pin_cap : 0.0;",
             "  default_inout_pin_cap : 0.0;",
             "  default_fanout_load : 1.0;",
             "  default_leakage_power_density : 0.0;"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50.0;", f"  output_threshold_pct_{edge} : 50.0;",
                  f"  slew_lower_threshold_pct_{edge} : 20.0;", f"  slew_upper_threshold_pct_{edge} : 80.0;"]
    lines += ["  slew_derate_from_library : 1.0;",
              f'  operating_conditions ("{corner}") {{',
              "    process : 1.0;", f"    temperature : {temp};", f"    voltage : {vdd};", "  }",
              f'  default_operating_conditions : "{corner}";',
              '  lu_table_template ("delay_5x5") {',
              '    variable_1 : "input_net_transition";',
              '    variable_2 : "total_output_net_capacitance";',
              f'    index_1 ("{_index(slews)}");',
              f'    index_2 ("{_index(results[0]["loads"])}");' if results else "",
              "  }",
              '  power_lut_template ("energy_5x5") {',
              '    variable_1 : "input_transition_time";',
              '    variable_2 : "total_output_net_capacitance";',
              f'    index_1 ("{_index(slews)}");',
              f'    index_2 ("{_index(results[0]["loads"])}");' if results else "",
              "  }"]
    for result in results:
        lines += _cell(result, areas)
    for name, spec in CELLS.items():
        if spec.kind == "tap":
            lines += _tap(name, areas)
    lines.append("}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(line for line in lines if line != "") + "\n")


def _pg_pins():
    return ['    pg_pin ("VGND") {', '      pg_type : "primary_ground";', '      voltage_name : "VGND";', "    }",
            '    pg_pin ("VPWR") {', '      pg_type : "primary_power";', '      voltage_name : "VPWR";', "    }"]


def _tap(name, areas):
    if name not in areas:
        raise ValueError(f"{name} has no SIZE in the LEF")
    return [f'  cell ("{name}") {{', f"    area : {areas[name]};", "    cell_leakage_power : 0.0;",
            "    dont_touch : true;", "    dont_use : true;", *_pg_pins(), "  }"]


def _cell(result, areas):
    name = result["cell"]
    spec = CELLS[name]
    if name not in areas:
        raise ValueError(f"{name} has no SIZE in the LEF")
    leak = result["leakage_nw"]
    lines = [f'  cell ("{name}") {{', f"    area : {areas[name]};",
             f"    cell_leakage_power : {_num(sum(leak) / len(leak))};"]
    if spec.dont_use:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    for state, value in zip(result["states"], leak):
        lines += ["    leakage_power () {", f"      value : {_num(value)};", f'      when : "{when(state)}";', "    }"]
    lines += _pg_pins()
    for pin in spec.inputs:
        cap = result["capacitance_pf"][pin]
        lines += [f'    pin ("{pin}") {{', '      direction : "input";',
                  f"      capacitance : {_num((cap['rise'] + cap['fall']) / 2)};",
                  f"      rise_capacitance : {_num(cap['rise'])};",
                  f"      fall_capacitance : {_num(cap['fall'])};",
                  "      max_transition : 1.5;",
                  '      related_ground_pin : "VGND";', '      related_power_pin : "VPWR";', "    }"]
    loads = result["loads"]
    for output in spec.outputs:
        lines += [f'    pin ("{output.name}") {{', '      direction : "output";',
                  f'      function : "{output.function}";',
                  f"      max_capacitance : {_num(spec.max_load_pf)};",
                  '      related_ground_pin : "VGND";', '      related_power_pin : "VPWR";']
        for energy in result["energy"]:
            if energy["output"] == output.name:
                lines += _group("internal_power", energy, [], "energy_5x5", ("rise_power", "fall_power"), loads)
        for table in result["tables"]:
            if table["output"] == output.name:
                extra = [f'timing_sense : "{table["sense"]}";', 'timing_type : "combinational";']
                kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                lines += _group("timing", table, extra, "delay_5x5", kinds, loads)
        lines.append("    }")
    lines.append("  }")
    return lines


def _group(kind, entry, extra, template, tables, loads):
    """A timing or internal_power group of one related pin and side state."""
    lines = [f"      {kind} () {{", f'        related_pin : "{entry["pin"]}";']
    if entry["side"]:
        lines.append(f'        when : "{when(entry["side"])}";')
    lines += [f"        {line}" for line in extra]
    lines += [_table(name, template, loads, entry[name], 8) for name in tables]
    lines.append("      }")
    return lines


# reading back what write() wrote

def read_delays(path):
    """{cell: [(pin, output, when, {kind: rows}), ...]} from our own Liberty.

    kind is cell_rise, cell_fall, rise_transition or fall_transition.
    """
    text = Path(path).read_text()
    cells = {}
    for cell_match in re.finditer(r'\n  cell \("([^"]+)"\) \{(.*?)\n  \}', text, re.S):
        name, body = cell_match.groups()
        arcs = []
        for pin_match in re.finditer(r'\n    pin \("([^"]+)"\) \{(.*?)\n    \}', body, re.S):
            output, pin_body = pin_match.groups()
            for timing in re.finditer(r"\n      timing \(\) \{(.*?)\n      \}", pin_body, re.S):
                group = timing.group(1)
                related = re.search(r'related_pin : "([^"]+)"', group)
                condition = re.search(r'when : "([^"]+)"', group)
                tables = {}
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    table = re.search(rf'{kind} \("[^"]+"\) \{{.*?values \((.*?)\);', group, re.S)
                    if not table:
                        raise ValueError(f"{path}: {name}/{output} has a timing group without {kind}")
                    rows = re.findall(r'"([^"]+)"', table.group(1))
                    tables[kind] = [[float(v) for v in row.split(",")] for row in rows]
                if not related:
                    raise ValueError(f"{path}: {name}/{output} has a timing group without related_pin")
                arcs.append((related.group(1), output, condition.group(1) if condition else "", tables))
        cells[name] = arcs
    return cells


class LibertyError(ValueError):
    """A Liberty file that is missing, or lacks what was asked of it."""


def _text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None


def _cell_body(text, path, cell):
    match = re.search(rf'\n  cell \("{re.escape(cell)}"\) \{{(.*?)\n  \}}', text, re.S)
    if not match:
        raise LibertyError(f"{path} has no cell {cell}")
    return match.group(1)


def _numbers(words, path, what):
    try:
        values = [float(word) for word in words.split(",")]
    except ValueError:
        raise LibertyError(f"{path}: {what} holds something that is not a number") from None
    return values


def _matches(group, pin, condition):
    """A group of related_pin `pin` under `condition`; an empty condition is a group with no when."""
    if f'related_pin : "{pin}";' not in group:
        return False
    if condition:
        return f'when : "{condition}";' in group
    return "when :" not in group


def read_table(path, cell, output, pin, condition, kind, group_kind="timing"):
    """(slews, loads, rows) of one table of the arc pin -> output under `condition`.

    group_kind is timing, or internal_power for rise_power and fall_power. A
    table without its own index takes the template's.
    """
    text = _text(path)
    body = _cell_body(text, path, cell)
    pin_match = re.search(rf'\n    pin \("{re.escape(output)}"\) \{{(.*?)\n    \}}', body, re.S)
    if not pin_match:
        raise LibertyError(f"{path}: {cell} has no pin {output}")
    groups = re.findall(rf"\n      {re.escape(group_kind)} \(\) \{{(.*?)\n      \}}", pin_match.group(1), re.S)
    for group in groups:
        if not _matches(group, pin, condition):
            continue
        table = re.search(rf'{kind} \("([^"]+)"\) \{{(.*?)\}}', group, re.S)
        if not table:
            raise LibertyError(f"{path}: {cell} {pin} to {output} when {condition} has no {kind}")
        templates = rf'(?:lu_table_template|power_lut_template) \("{re.escape(table.group(1))}"\) \{{(.*?)\}}'
        template = re.search(templates, text, re.S)
        if not template:
            raise LibertyError(f"{path}: no table template {table.group(1)}")
        indices = []
        for number in ("1", "2"):
            found = (re.search(rf'index_{number} \("([^"]*)"\)', table.group(2))
                     or re.search(rf'index_{number} \("([^"]*)"\)', template.group(1)))
            if not found:
                raise LibertyError(f"{path}: {kind} of {cell} has no index_{number}")
            indices.append(_numbers(found.group(1), path, f"index_{number} of {kind}"))
        values = re.search(r"values \((.*?)\);", table.group(2), re.S)
        if not values:
            raise LibertyError(f"{path}: {kind} of {cell} has no values")
        rows = [_numbers(row, path, f"{kind} of {cell}") for row in re.findall(r'"([^"]+)"', values.group(1))]
        if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
            raise LibertyError(f"{path}: {kind} of {cell} {pin} to {output} is not "
                               f"{len(indices[0])} x {len(indices[1])}")
        return indices[0], indices[1], rows
    raise LibertyError(f"{path}: {cell} has no {group_kind} group from {pin} to {output} when {condition or 'any'}")


def read_timing_groups(path, cell):
    """[(output, related_pin, when, timing_sense), ...] of a cell, in the file's order.

    A group without when has an empty condition.
    """
    text = _text(path)
    body = _cell_body(text, path, cell)
    groups = []
    for output, pin_body in re.findall(r'\n    pin \("([^"]+)"\) \{(.*?)\n    \}', body, re.S):
        for group in re.findall(r"\n      timing \(\) \{(.*?)\n      \}", pin_body, re.S):
            related = re.search(r'\n        related_pin : "([^"]+)";', group)
            sense = re.search(r'\n        timing_sense : "([^"]+)";', group)
            if not related or not sense:
                raise LibertyError(f"{path}: a timing group of {cell}/{output} lacks its related_pin or timing_sense")
            condition = re.search(r'\n        when : "([^"]*)";', group)
            groups.append((output, related.group(1), condition.group(1) if condition else "", sense.group(1)))
    return groups


def read_capacitance(path, cell, pin, kind="capacitance"):
    """An input pin's capacitance in pF; kind may be rise_capacitance or fall_capacitance."""
    text = _text(path)
    body = _cell_body(text, path, cell)
    pin_match = re.search(rf'\n    pin \("{re.escape(pin)}"\) \{{(.*?)\n    \}}', body, re.S)
    if not pin_match:
        raise LibertyError(f"{path}: {cell} has no pin {pin}")
    value = re.search(rf"\n      {kind} : ([^;]*);", pin_match.group(1))
    if not value:
        raise LibertyError(f"{path}: pin {pin} of {cell} has no {kind}")
    return _numbers(value.group(1), path, f"{kind} of {cell}/{pin}")[0]


def read_leakage(path, cell):
    """(cell_leakage_power, [(when, value), ...]) in the file's leakage unit."""
    text = _text(path)
    body = _cell_body(text, path, cell)
    mean = re.search(r"\n    cell_leakage_power : ([^;]*);", body)
    if not mean:
        raise LibertyError(f"{path}: {cell} has no cell_leakage_power")
    states = []
    for group in re.findall(r"\n    leakage_power \(\) \{(.*?)\n    \}", body, re.S):
        value = re.search(r"\n      value : ([^;]*);", group)
        condition = re.search(r'\n      when : "([^"]*)";', group)
        if not value or not condition:
            raise LibertyError(f"{path}: a leakage_power group of {cell} lacks its value or when")
        states.append((condition.group(1), _numbers(value.group(1), path, f"leakage_power of {cell}")[0]))
    return _numbers(mean.group(1), path, f"cell_leakage_power of {cell}")[0], states


def read_units(path):
    """The library's unit attributes, such as {'time_unit': '1ns', 'capacitive_load_unit': '1, pf'}."""
    text = _text(path)
    units = {}
    for name, value in re.findall(r"\n  (\w+_unit) (?::\s*|\()([^;]*?)\)?;", text):
        units[name] = value.replace('"', "").strip().lower()
    return units


class LefError(ValueError):
    """A LEF file that is missing, or lacks a macro's size or a pin's direction."""


def read_lef(path):
    """{macro: (width, height, [(pin, direction, use), ...])} in um, pins in the file's order."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LefError(f"cannot read {path}: {error.strerror}") from None
    macros = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        size = re.search(r"^  SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
        if not size:
            raise LefError(f"{path}: macro {name} has no SIZE")
        pins = []
        for pin, pin_body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.S | re.M):
            direction = re.search(r"^    DIRECTION (\w+) ;", pin_body, re.M)
            use = re.search(r"^    USE (\w+) ;", pin_body, re.M)
            if not direction or not use:
                raise LefError(f"{path}: pin {pin} of {name} has no DIRECTION or USE")
            pins.append((pin, direction.group(1).lower(), use.group(1).lower()))
        macros[name] = (float(size.group(1)), float(size.group(2)), pins)
    if not macros:
        raise LefError(f"{path} holds no macro")
    return macros
