"""Our full adders beside sky130_fd_sc_hd__fa_1: python3 -m wufas.study.comparison.

One ngspice session per supply holds every adder, each with its own three
driving inverters on a measured supply of its own and one inverter load on SUM
and on COUT. The inputs walk all 56 ordered transitions between the 8 vectors,
and .meas gives each adder's worst delay, average power, energy per transition
and largest static current.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..characterize import NetlistError, subckt_ports
from ..library import CELLS
from ..spice import NUMBER
from .levels import expected, walk

COMMAND = "python3 -m wufas.study.comparison"
ROOT = Path(__file__).resolve().parent.parent.parent
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELL = "sky130_fd_sc_hd__fa_1"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
OUR_LEF = ROOT / "lef" / "wufas.lef"
DRIVER = "wufas__inv_1"
INPUTS = ("A", "B", "CIN")
OUTPUTS = ("SUM", "COUT")
SUPPLIES = (1.8, 1.2, 0.8)

EDGE = 50e-12   # s, 0 to 100% of the ideal ramps ahead of the drivers, at every supply

# One period per supply, for every cell. Every output must lie within SWING of
# its rail at SETTLE_MARK of every window. The period is the smallest of 1, 2 or
# 5 x 10^n that is at least twice the slowest settle_s (fa13: 3.31 ns, 48.5 ns
# and 3.39 us) in runs with --period 1e-6, 1e-5 and 1e-4 at 1.8, 1.2 and 0.8 V.
PERIODS = {1.8: 10e-9, 1.2: 100e-9, 0.8: 10e-6}
SETTLE_MARK = 0.9   # the last tenth of a window is where the static current is read
SWING = 0.1
STEPS = 250         # largest time step, as a fraction of the period
# The default chgtol (1e-14 C) exceeds the charge of a whole output edge here,
# so the step control would walk over the edges in 150 ps strides.
OPTIONS = ".option chgtol=1e-17"
PRECISION = 12      # digits of every .meas result
START_TOLERANCE = 1e-3  # V between a floating net's power-up level and its start in the transient


class ComparisonError(RuntimeError):
    """A netlist, log, raw file or result that is missing or cannot be read."""


@dataclass(frozen=True)
class Adder:
    short: str      # fa28, fa13, fa_1
    cell: str
    netlist: Path
    ports: tuple
    floating: object = None   # library.Floating, or None

    @property
    def lef(self):
        return OUR_LEF if self.cell.startswith("wufas__") else Path(os.environ.get("PDK_ROOT", "")) / KIT_LEF


def short_name(cell):
    """fa28 for wufas__fa28_1, fa_1 for sky130_fd_sc_hd__fa_1."""
    if cell.startswith("wufas__"):
        return re.sub(r"_\d+$", "", cell[len("wufas__"):])
    return cell.split("__", 1)[1]


def adder_cells():
    """Our full adders from the library's cell list, then the kit's."""
    ours = [name for name, spec in CELLS.items()
            if spec.kind == "logic" and tuple(spec.inputs) == INPUTS
            and sorted(output.name for output in spec.outputs) == sorted(OUTPUTS)]
    return ours + [KIT_CELL]


def load_adders(extracted, cells=None):
    adders = []
    for cell in cells or adder_cells():
        netlist = Path(extracted) / f"{cell}.spice"
        try:
            ports = tuple(subckt_ports(netlist, cell))
        except NetlistError as error:
            raise ComparisonError(str(error)) from None
        missing = set(INPUTS + OUTPUTS) - set(ports)
        if missing:
            raise ComparisonError(f"{cell}: {netlist} lacks port {' '.join(sorted(missing))}")
        spec = CELLS.get(cell)
        adders.append(Adder(short_name(cell), cell, netlist, ports, spec.floating if spec else None))
    return adders


# input sequence

def vectors():
    """57 vectors 'ABC' from 000 back to 000."""
    return walk()


def changes(before, after):
    """Inputs that move and outputs whose value moves, each with its edge."""
    inputs = [(pin, "rise" if new == "1" else "fall")
              for pin, old, new in zip(INPUTS, before, after) if old != new]
    old, new = expected(before), expected(after)
    # expected() gives (SUM, COUT)
    outputs = [(name, "rise" if new[index] else "fall")
               for index, name in enumerate(OUTPUTS) if old[index] != new[index]]
    return inputs, outputs


def pwl(pin, states, period, vdd):
    """Inverted data for one input, so that the driver gives the data itself."""
    index = INPUTS.index(pin)
    level = lambda state: 0.0 if state[index] == "1" else vdd
    points = [(0.0, level(states[0]))]
    for k in range(1, len(states)):
        old, new = level(states[k - 1]), level(states[k])
        if old != new:
            points += [(k * period, old), (k * period + EDGE, new)]
    words = [f"{t:.12g} {v:g}" for t, v in points]
    lines = ["+ " + " ".join(words[i:i + 4]) for i in range(0, len(words), 4)]
    return "\n".join(lines)


# deck

def node(pin, short):
    return f"{pin.lower()}_{short}"


def supply_source(short):
    return f"vdd_{short}"


def instance(name, ports, nets, cell):
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def folder_name(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def names(kind, k, short, what=""):
    """Measure names, unique in the session."""
    return f"{kind}_{k}_{short}" + (f"_{what.lower()}" if what else "")


def measure_lines(adders, states, vdd, period):
    mid = vdd / 2
    lines = []
    for k in range(1, len(states)):
        start, end = k * period, (k + 1) * period
        mark = (k + SETTLE_MARK) * period
        moved_inputs, moved_outputs = changes(states[k - 1], states[k])
        window = f"from={start:.12g} to={end:.12g}"
        for adder in adders:
            s = adder.short
            for pin, edge in moved_inputs:
                lines.append(f".meas tran {names('ti', k, s, pin)} when v({node(pin, s)})={mid:g} {edge}=1 {window}")
            for output, edge in moved_outputs:
                lines.append(f".meas tran {names('to', k, s, output)} when v({node(output, s)})={mid:g} "
                             f"{edge}=last {window}")
            for index, output in enumerate(OUTPUTS):
                band = (1 - SWING) * vdd if expected(states[k])[index] else SWING * vdd
                lines.append(f".meas tran {names('lv', k, s, output)} find v({node(output, s)}) at={mark:.12g}")
                lines.append(f".meas tran {names('st', k, s, output)} when v({node(output, s)})={band:g} "
                             f"cross=last {window}")
            lines.append(f".meas tran {names('is', k, s)} avg i({supply_source(s)}) from={mark:.12g} to={end:.12g}")
    stop = len(states) * period
    for adder in adders:
        s = adder.short
        lines.append(f".meas tran {names('ia', 0, s)} avg i({supply_source(s)}) from={period:.12g} to={stop:.12g}")
    return lines


def saved(adders):
    """Vectors written to the raw file, as ngspice names them there."""
    vectors_of = {}
    for adder in adders:
        s = adder.short
        vectors_of[s] = {"inputs": {pin: f"v({node(pin, s)})" for pin in INPUTS},
                         "outputs": {output: f"v({node(output, s)})" for output in OUTPUTS},
                         "supply": f"i({supply_source(s)})"}
        if adder.floating:
            vectors_of[s]["floating"] = f"v(x{s}.{adder.floating.net.lower()})"
    return vectors_of


def deck(adders, vdd, period, driver_ports, steps=STEPS):
    """The whole session for one supply.

    A floating net starts at the level the library gives for 000, else at its
    power-up level, which the session measures first.
    """
    states = vectors()
    x_levels = {adder.short: adder.floating.level(dict.fromkeys(INPUTS, 0), vdd)
                for adder in adders if adder.floating and adder.floating.level is not None}
    lines = [f"* Wufas full adders beside {KIT_CELL} at {vdd:g} V, written by {COMMAND}",
             f".lib {MODELS} tt",
             ".temp 25",
             OPTIONS]
    for path in sorted({adder.netlist.resolve() for adder in adders} | {driver_ports[1].resolve()}):
        lines.append(f".include {path}")
    lines.append("")

    lines.append("* inverted data, one vector per period")
    for pin in INPUTS:
        lines += [f"v{pin.lower()}n {pin.lower()}n 0 pwl(", pwl(pin, states, period, vdd), "+ )"]
    lines += ["", "* loads on a supply of their own", f"vload vpwr_load 0 {vdd:g}", ""]

    ports = driver_ports[0]
    for adder in adders:
        s = adder.short
        power = f"vpwr_{s}"
        lines.append(f"* {adder.cell}: drivers and cell on {supply_source(s)}")
        lines.append(f"{supply_source(s)} {power} 0 {vdd:g}")
        for pin in INPUTS:
            nets = {"A": f"{pin.lower()}n", "Y": node(pin, s), "VGND": "0", "VPWR": power}
            lines.append(instance(f"xd{pin.lower()}_{s}", ports, nets, DRIVER))
        nets = {pin: node(pin, s) for pin in INPUTS + OUTPUTS}
        nets.update(VPWR=power, VPB=power, VGND="0", VNB="0")
        unknown = set(adder.ports) - set(nets)
        if unknown:
            raise ComparisonError(f"{adder.cell}: no net for port {' '.join(sorted(unknown))}")
        lines.append(instance(f"x{s}", adder.ports, nets, adder.cell))
        for output in OUTPUTS:
            nets = {"A": node(output, s), "Y": f"{output.lower()}load_{s}", "VGND": "0", "VPWR": "vpwr_load"}
            lines.append(instance(f"xl{output.lower()}_{s}", ports, nets, DRIVER))
        lines.append("")

    floating = [adder for adder in adders if adder.floating]
    raw = saved(adders)
    if floating:
        lines.append("* A net with no DC path starts at its power-up level at 000, never at an operating point.")
        lines.append(".param " + " ".join(f"xic_{a.short}={x_levels.get(a.short, 0):g}" for a in floating))
        lines.append(".ic " + " ".join(f"{raw[a.short]['floating']}={{xic_{a.short}}}" for a in floating))
        lines.append("")

    # .meas in the deck rather than meas in .control: a control-block measure
    # keeps seven digits of a crossing time (100 ps at 500 us), and only the
    # deck's own measures take NGSPICE_MEAS_PRECISION
    lines.append("* one window per transition")
    lines += measure_lines(adders, states, vdd, period)
    lines.append("")

    lines += [".control", "set num_threads=1"]
    powerup = [adder for adder in floating if adder.short not in x_levels]
    if powerup:
        # The first analysis of a session falls back to ngspice's own ramp and
        # leaves the net at its power-up level for the inputs at time 0 (000).
        # Later analyses would start it at 0 V, so the transient takes it from .ic.
        lines.append("op")
        for adder in powerup:
            s = adder.short
            lines += [f"let xup_{s} = {raw[s]['floating']}", f'echo "powerup {s} $&xup_{s}"',
                      f"alterparam xic_{s} = $&xup_{s}"]
        lines.append("reset")
    vectors_saved = []
    for names_of in raw.values():
        vectors_saved += [*names_of["inputs"].values(), *names_of["outputs"].values(), names_of["supply"]]
        if "floating" in names_of:
            vectors_saved.append(names_of["floating"])
    lines.append("save " + " ".join(vectors_saved))
    lines.append(f"tran {period / steps:.6g} {len(states) * period:.12g}")
    lines.append("write comparison.raw")
    for adder in floating:
        s = adder.short
        lines += [f"let xstart_{s} = {raw[s]['floating']}[0]", f'echo "start {s} $&xstart_{s}"']
    lines += ['echo "DONE"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def plan(adders, vdd, period):
    raw = saved(adders)
    return {"supply": vdd, "period_s": period, "edge_s": EDGE, "vectors": vectors(),
            "cells": {adder.short: {"cell": adder.cell, "inputs": raw[adder.short]["inputs"],
                                    "outputs": raw[adder.short]["outputs"], "supply": raw[adder.short]["supply"]}
                      for adder in adders}}


# log and raw file

_VALUE = re.compile(rf"^([a-z]+_\d+_[a-z0-9_]+)\s*=\s*({NUMBER})(?:\s|$)", re.MULTILINE)
_FAILED = re.compile(r"^\s*\.meas tran (\S+) .* failed!\s*$", re.MULTILINE)
_LEVEL = re.compile(rf"^(powerup|start) (\S+) ({NUMBER})$", re.MULTILINE)


def read_log(text, adders, states):
    """Measured values by name; None for a measure that found no crossing.

    Every measure of the deck must appear exactly once, as a value or as a failure.
    """
    if not text or "DONE" not in text.split():
        raise ComparisonError("log is empty or the session did not finish")
    for line in text.splitlines():
        if line.startswith(("Error on line", "Error: no such", "Error: unknown")) or "timestep too small" in line.lower():
            raise ComparisonError(f"ngspice: {line.strip()}")
    wanted = [line.split()[2] for line in measure_lines(adders, states, 1.0, 1.0)]
    found = {}
    for match in _VALUE.finditer(text):
        found.setdefault(match[1], []).append(float(match[2]))
    for match in _FAILED.finditer(text):
        found.setdefault(match[1], []).append(None)
    values = {}
    for name in wanted:
        seen = found.get(name, [])
        if len(seen) != 1:
            raise ComparisonError(f"measure {name} appears {len(seen)} times in the log, and once is needed")
        values[name] = seen[0]
    levels = {}
    for match in _LEVEL.finditer(text):
        levels.setdefault(match[2], {})[match[1]] = float(match[3])
    return values, levels


def raw_variables(path):
    """Variable names of an ngspice raw file, read by the cross-check's own reader."""
    from .waveforms import WaveformError, read_raw
    try:
        return read_raw(path).names
    except WaveformError as error:
        raise ComparisonError(str(error)) from None


def check_plan(plan_, variables):
    missing = []
    for figures in plan_["cells"].values():
        for name in [*figures["inputs"].values(), *figures["outputs"].values(), figures["supply"]]:
            if name not in variables:
                missing.append(name)
    if "time" not in variables:
        missing.append("time")
    if missing:
        raise ComparisonError(f"raw file lacks {' '.join(missing)}")


# figures

def largest(items, what):
    """The item with the largest first member, the earliest one on a tie."""
    if not items:
        raise ComparisonError(f"no {what} was measured")
    best = items[0]
    for item in items[1:]:
        if item[0] > best[0]:
            best = item
    return best


def settled(level, high, vdd):
    """True where an output lies within SWING of the rail it should sit on."""
    return level >= (1 - SWING) * vdd if high else level <= SWING * vdd


def cell_figures(values, adder, states, vdd, period):
    s = adder.short
    delays, no_crossing, unsettled, statics = [], [], [], []
    settle = 0.0
    for k in range(1, len(states)):
        label = f"{states[k - 1]}>{states[k]}"
        moved_inputs, moved_outputs = changes(states[k - 1], states[k])
        starts = []
        for pin, edge in moved_inputs:
            value = values[names("ti", k, s, pin)]
            if value is None:
                raise ComparisonError(f"{adder.cell}: input {pin} never crossed half the supply in {label}")
            starts.append(value)
        for output, edge in moved_outputs:
            value = values[names("to", k, s, output)]
            if value is None:
                no_crossing.append(f"{label} {output} {edge}")
            else:
                delays.append((value - min(starts), label, output, edge))
        for index, output in enumerate(OUTPUTS):
            high = bool(expected(states[k])[index])
            level = values[names("lv", k, s, output)]
            if level is None:
                raise ComparisonError(f"{adder.cell}: no level of {output} in window {k}")
            if not settled(level, high, vdd):
                unsettled.append(f"{label} {output} {level:.4g} V")
                settle = max(settle, period)
                continue
            crossing = values[names("st", k, s, output)]
            if crossing is not None:
                settle = max(settle, crossing - k * period)
        current = values[names("is", k, s)]
        if current is None:
            raise ComparisonError(f"{adder.cell}: no static current in window {k}")
        statics.append((-current, states[k]))

    # energy from the same time average as the power: ngspice's integ strays
    # from it where the steps are long
    average = values[names("ia", 0, s)]
    if average is None:
        raise ComparisonError(f"{adder.cell}: no supply current over the sequence")
    power = -vdd * average
    if no_crossing:
        delay, worst = None, None
    else:
        delay, label, output, edge = largest(delays, "delay")
        worst = {"transition": label, "output": output, "edge": edge}
    static, state = largest(statics, "static current")
    return {"cell": adder.cell, "delay_s": delay, "worst": worst, "power_w": power,
            "pdp_j": None if delay is None else delay * power,
            "energy_per_transition_j": power * period,
            "static_current_a": static, "static_state": state, "no_crossing": no_crossing,
            "unsettled": unsettled, "settle_s": settle,
            "area_um2": lef_area(adder.lef, adder.cell), "pfet": pfet_flavour(adder.netlist)}


def lef_area(path, macro):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path} is missing")
    text = path.read_text(errors="replace")
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.MULTILINE | re.DOTALL)
    size = match and re.search(rf"^\s*SIZE ({NUMBER}) BY ({NUMBER}) ;", match[1], re.MULTILINE)
    if not size:
        raise ComparisonError(f"{path} has no SIZE for {macro}")
    return round(float(size[1]) * float(size[2]), 6)


def pfet_flavour(netlist):
    found = sorted(set(re.findall(r"\bsky130_fd_pr__(pfet_01v8\w*)", Path(netlist).read_text(errors="replace"))))
    if not found:
        raise ComparisonError(f"{netlist} holds no pfet")
    return "+".join(found)


def check_levels(levels, adders):
    for adder in adders:
        if not adder.floating:
            continue
        record = levels.get(adder.short, {})
        if "start" not in record:
            raise ComparisonError(f"{adder.cell}: no start level of {adder.floating.net} in the log")
        if "powerup" in record and abs(record["start"] - record["powerup"]) > START_TOLERANCE:
            raise ComparisonError(f"{adder.cell}: {adder.floating.net} starts at {record['start']:.4f} V, "
                                  f"power-up level {record['powerup']:.4f} V")


def results(text, adders, vdd, period):
    states = vectors()
    values, levels = read_log(text, adders, states)
    check_levels(levels, adders)
    cells = {adder.short: cell_figures(values, adder, states, vdd, period) for adder in adders}
    for adder in adders:
        if adder.floating:
            cells[adder.short]["floating"] = {"net": adder.floating.net, **levels[adder.short]}
    return {"supply": vdd, "period_s": period, "edge_s": EDGE, "cells": cells}


def unsettled(result):
    return [f"{short} {item}" for short, figures in result["cells"].items() for item in figures["unsettled"]]


# Ultra high speed Full Adders, Section 3, Table I: 0.18 um, HSpice, room
# temperature; delay (ps), power (uW) and PDP (1e-16 J) at 1.8, 1.2 and 0.8 V
PAPER = {
    "Design (2), 15T": {1.8: (82.480, 11.595, 9.5639), 1.2: (90.905, 4.5532, 4.1391), 0.8: (98.496, 1.8724, 1.8442)},
    "Design (1), 13T": {1.8: (201.02, 9.7732, 19.646), 1.2: (230.48, 3.9416, 9.0846), 0.8: (285.41, 1.6236, 4.6339)},
    "CMOS, 28T": {1.8: (225.36, 5.9432, 13.394), 1.2: (257.61, 2.7564, 7.1009), 0.8: (320.99, 1.3119, 4.2111)},
    "26T": {1.8: (143.42, 7.1063, 10.192), 1.2: (161.4, 3.2793, 5.2929), 0.8: (194.78, 1.5579, 3.0344)},
}


def number(value):
    """Four digits, without an exponent."""
    text = f"{value:.4g}"
    return f"{float(text):.0f}" if "e+" in text else text


def duration(seconds):
    return f"{seconds * 1e6:g} us" if seconds >= 1e-6 else f"{seconds * 1e9:g} ns"


def table(result):
    """One supply's figures and the paper's as a reStructuredText list table."""
    vdd = result["supply"]
    lines = [f".. list-table:: {vdd:g} V, period {duration(result['period_s'])}",
             "   :header-rows: 1", ""]
    head = ["cell", "pfet", "delay (ns)", "worst edge", "power (uW)", "PDP (fJ)", "energy per transition (fJ)",
            "static current (nA)", "area (um2)"]
    rows = []
    for figures in result["cells"].values():
        if figures["no_crossing"]:
            delay, worst, pdp = "no crossing", ", ".join(figures["no_crossing"]), "none"
        else:
            delay = number(figures["delay_s"] * 1e9)
            worst = f"{figures['worst']['transition']} {figures['worst']['output']} {figures['worst']['edge']}"
            pdp = number(figures["pdp_j"] * 1e15)
        rows.append([f"``{figures['cell']}``", figures["pfet"], delay, worst, number(figures["power_w"] * 1e6), pdp,
                     number(figures["energy_per_transition_j"] * 1e15),
                     f"{number(figures['static_current_a'] * 1e9)} at {figures['static_state']}",
                     f"{figures['area_um2']:.2f}"])
    for name, figures in PAPER.items():
        if vdd in figures:
            delay, power, pdp = figures[vdd]
            rows.append([f"{name} (paper, 0.18 um)", "", number(delay / 1000), "", number(power),
                         number(pdp / 10), "", "", ""])
    for row in [head] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


# running

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        return None
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + ("-dirty" if dirty else "")


def run_supply(vdd, adders, driver, out, period=None, steps=STEPS):
    period = period or PERIODS[vdd]
    folder = Path(out) / folder_name(vdd)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("results.json", "comparison.raw", "run.log"):
        (folder / name).unlink(missing_ok=True)
    started = time.monotonic()
    revision = commit()
    (folder / "deck.sp").write_text(deck(adders, vdd, period, driver, steps=steps))
    (folder / "plan.json").write_text(json.dumps(plan(adders, vdd, period), indent=1) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", NGSPICE_MEAS_PRECISION=str(PRECISION))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise ComparisonError(f"{vdd:g} V: ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    check_plan(json.loads((folder / "plan.json").read_text()), raw_variables(folder / "comparison.raw"))
    result = results(text, adders, vdd, period)
    result.update(command=COMMAND, commit=revision, steps=steps, seconds=round(time.monotonic() - started, 1))
    (folder / "results.json").write_text(json.dumps(result, indent=1) + "\n")
    (folder / "table.rst").write_text(table(result))
    return folder, result


def cross_check(folder):
    """The waveform reader's own delay and power against ours."""
    from . import waveforms
    return waveforms.check(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--supplies", type=float, nargs="+", default=list(SUPPLIES))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=Path("build/comparison"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--period", type=float, default=None,
                        help="period in seconds at every supply, to size PERIODS; the settle check still applies")
    parser.add_argument("--steps", type=int, default=STEPS,
                        help="largest time step as a fraction of the period, for accuracy checks")
    parser.add_argument("--no-cross-check", action="store_true",
                        help="skip the waveform reader's check (while developing only)")
    args = parser.parse_args(argv)

    unknown = [vdd for vdd in args.supplies if vdd not in PERIODS]
    if unknown and args.period is None:
        parser.error(f"no period for supply {' '.join(map(str, unknown))}")
    if args.jobs < 1 or args.steps < 1:
        parser.error("--jobs and --steps must be at least 1")
    if not os.environ.get("PDK_ROOT"):
        print("comparison: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        adders = load_adders(args.extracted)
        driver_netlist = args.extracted / f"{DRIVER}.spice"
        driver = (tuple(subckt_ports(driver_netlist, DRIVER)), driver_netlist)
    except (ComparisonError, NetlistError) as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 1

    failed = False

    def one(vdd):
        return run_supply(vdd, adders, driver, args.out, args.period, args.steps)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [(vdd, pool.submit(one, vdd)) for vdd in args.supplies]
        for vdd, future in futures:
            try:
                folder, result = future.result()
            except ComparisonError as error:
                print(f"comparison {vdd:g} V: FAILED: {error}", flush=True)
                failed = True
                continue
            period = result["period_s"]
            print(f"comparison {vdd:g} V: {len(result['cells'])} cells, period {duration(period)}, "
                  f"{result['seconds']:.0f} s", flush=True)
            late = unsettled(result)
            if late:
                print(f"comparison {vdd:g} V: FAILED: not settled at {SETTLE_MARK:.0%} of the window: "
                      + "; ".join(late), flush=True)
                failed = True
            if args.no_cross_check:
                print(f"comparison {vdd:g} V: waveform cross-check skipped (--no-cross-check)", flush=True)
                continue
            try:
                rows = cross_check(folder)
            except Exception as error:   # a missing reader fails the study too
                print(f"comparison {vdd:g} V: FAILED: waveform cross-check: {type(error).__name__}: {error}",
                      flush=True)
                failed = True
                continue
            largest = max(abs(row["difference"]) for row in rows)
            print(f"comparison {vdd:g} V: waveform cross-check, {len(rows)} figures within 1% "
                  f"(largest difference {largest:.3%})", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
