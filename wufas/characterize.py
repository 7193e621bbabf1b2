"""Characterise extracted cells in ngspice: python -m wufas.characterize.

One job is one cell at one corner: one ngspice process with one thread, in a
run folder of its own, that runs every arc from its .control block. Each
transient switches one input with the others held, and serves every output
that the input moves.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .library import CELLS, CORNERS, Grid
from .spice import NUMBER

COMMAND = "python -m wufas.characterize"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

T_START = 0.05       # ns before the input edge
SETTLE_TAU = 8       # time constants of the output stage after the edge
R_OUT = {"tt": 8.0, "ss": 16.0}   # kohm, generous effective output resistance
T_CELL = {"tt": 0.6, "ss": 1.2}   # ns, generous unloaded delay of a two-stage path
RAMP = 1.0           # ns, supply and inputs from 0 V at power-up
POWERUP_STOP = 20.0  # ns, long after the ramp, when the floating net has settled
LEAK_STOP = 5.0      # ns, static current of a cell with a floating net
LEAST_STEP = 0.002   # ns, the first pass's largest step is never below this
EDGE_STEPS = 20      # an output edge from 20% to 80% spans at least this many steps
# The first pass can make a fast edge up to twice as slow as it is, so a point
# run again takes its step from the first slew over 1.5 times EDGE_STEPS. That
# holds against the finer run's own slew for nearly every point, and the few
# others take one more run at a step from the finer slew.
FINER = 1.5
STEP_PASSES = 3      # runs at a finer step before a point is refused


class MeasureError(RuntimeError):
    """A figure that could not be measured; names the cell, arc and grid point."""


class NetlistError(RuntimeError):
    """A netlist that is missing or cannot be read."""


def subckt_ports(netlist, cell):
    """Port order of the cell's .subckt line in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise NetlistError(f"{cell}: netlist {path} is missing (run signoff extract first)")
    text = path.read_text(errors="replace")
    # continuation lines start with +
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match or ".ends" not in text.lower():
        raise NetlistError(f"{cell}: {path} holds no complete .subckt {cell}")
    ports = match.group(1).split()
    if any("=" in port for port in ports):
        raise NetlistError(f"{cell}: {path} has parameters on its .subckt line")
    return ports


def spice_init(pdk_root):
    """The kit's ngspice start-up file, which must set ngbehavior."""
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise NetlistError(f"the kit's ngspice start-up file {path} is missing")
    text = path.read_text(errors="replace")
    if not re.search(r"^\s*set\s+ngbehavior\s*=", text, re.MULTILINE):
        raise NetlistError(f"{path} sets no ngbehavior")
    return text


def ramp(rising, t0, tr, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return f"[ 0 {low} {t0:.6g}n {low} {t0 + tr:.6g}n {high} ]"


def level(value, vdd):
    return f"[ 0 {vdd * value} 1n {vdd * value} ]"


def first_step(slew):
    """Time step of a point's first run, in ns: a fiftieth of the input's ramp."""
    return max(slew / 0.6 / 50, LEAST_STEP)


def largest_step(run):
    """The largest step ngspice may take in a run, in ns."""
    if run.get("tmax"):
        return run["tmax"]
    return min(first_step(run["slew"]), run["tstop"] / 50)


def coarse_edges(run, measured):
    """Outputs whose edge from 20% to 80% held a step over a twentieth of its slew."""
    return [name for name, _ in run["moved"]
            if measured[f"g_{name}"] > measured[f"s_{name}"] / EDGE_STEPS * (1 + 1e-9)]


def finer(run, measured, whole=False):
    """The run again with a step fitted to its fastest output edge.

    The window ends once every output has passed its edge, because the step
    sets the cost; whole keeps the run's own window, for a point whose edge
    the shorter one cut.
    """
    slews = [measured[f"s_{name}"] * 1e9 for name, _ in run["moved"]]
    tmax = min(slews) / (EDGE_STEPS * FINER)
    window = run.get("window", run["tstop"])
    tstop = window
    if not whole:
        # past the input's midpoint and two slews past each output's
        ends = [(measured[f"t_{name}"] + 2 * measured[f"s_{name}"]) * 1e9 for name, _ in run["moved"]]
        edge_end = max(T_START + run["slew"], *ends) + 2 * largest_step(run)
        tstop = min(window, edge_end)
    return dict(run, tmax=tmax, tstop=tstop, window=window, whole=whole)


class Job:
    def __init__(self, cell, corner, netlist, folder, pdk_root):
        self.spec = CELLS[cell]
        self.cell = cell
        self.corner = corner
        self.process, self.vdd, self.temp = CORNERS[corner]
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.pdk_root = Path(pdk_root)
        self.grid = Grid.for_cell(self.spec)
        self.ports = subckt_ports(self.netlist, cell)
        expected = set(self.spec.inputs) | {o.name for o in self.spec.outputs} | {"VPWR", "VGND"}
        if set(self.ports) != expected:
            raise NetlistError(f"{cell}: ports {' '.join(self.ports)} differ from {' '.join(sorted(expected))}")
        self.runs = []
        self.levels = {}

    # power-up level of a floating net

    def x_level(self, state):
        floating = self.spec.floating
        if floating.level is not None:
            return floating.level(state, self.vdd)
        key = tuple(state[p] for p in self.spec.inputs)
        if key not in self.levels:
            raise MeasureError(f"{self.cell} at {self.corner}: no power-up level of {floating.net} "
                               f"for inputs {key}")
        return self.levels[key]

    def powerup_deck(self):
        """Every node from 0 V, supply and inputs ramped up together, once per input state."""
        spec, vdd = self.spec, self.vdd
        lines = [f"* {self.cell} at {self.corner}, power-up levels, written by {COMMAND}",
                 f".lib {self.pdk_root / MODELS} {self.process}",
                 f".include {self.netlist.resolve()}",
                 f".temp {self.temp}",
                 ".option reltol=1e-4",
                 f"vdd VPWR 0 pwl(0 0 {RAMP}n {vdd})", "vss VGND 0 0"]
        lines += [f"vin_{pin} {pin} 0 pwl(0 0 1n 0)" for pin in spec.inputs]
        lines += [f"xdut {' '.join(self.ports)} {self.cell}", ".control", "set num_threads=1"]
        for index, state in enumerate(spec.states()):
            for pin, value in state.items():
                lines.append(f"alter @vin_{pin}[pwl] = [ 0 0 {RAMP}n {vdd * value} ]")
            lines.append(f"tran 10p {POWERUP_STOP}n uic")
            lines.append(f"meas tran x_up find v(xdut.{spec.floating.net}) at={POWERUP_STOP * 0.999:.6g}n")
            lines.append(f'echo "P {index} $&x_up"')
        lines += ['echo "DONE"', "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def powerup(self):
        states = list(self.spec.states())
        text = self.ngspice(self.powerup_deck(), "powerup")
        found = {}
        for line in text.splitlines():
            parts = line.split()
            if parts[:1] != ["P"]:
                continue
            if len(parts) != 3 or not re.fullmatch(NUMBER, parts[2]):
                raise MeasureError(f"{self.cell} at {self.corner}: unreadable power-up line {line!r}")
            found[int(parts[1])] = float(parts[2])
        if sorted(found) != list(range(len(states))):
            raise MeasureError(f"{self.cell} at {self.corner}: power-up level measured for {len(found)} of "
                               f"{len(states)} input states")
        self.levels = {tuple(state[p] for p in self.spec.inputs): found[index]
                       for index, state in enumerate(states)}
        return self.levels

    # deck

    def window(self, slew, load, settle=False):
        """Transient length; a retry also waits out the cell's own settling time."""
        tr = slew / 0.6
        base = self.spec.delay_ns.get(self.process, T_CELL[self.process])
        length = T_START + 3 * tr + base + SETTLE_TAU * R_OUT[self.process] * load
        if settle:
            slow = T_START + 3 * tr + self.spec.settle_ns.get(self.process, 0.0) + SETTLE_TAU * R_OUT[self.process] * load
            length = max(4 * length, slow)
        return length

    def plan(self, settle=False, only=None):
        """Runs grouped by starting input state; each run is one transient."""
        runs = []
        for pin, side, moved in self.spec.arcs():
            for rising in (True, False):
                for si, slew in enumerate(self.grid.slews):
                    for li, load in enumerate(self.grid.loads):
                        key = (pin, tuple(sorted(side.items())), rising, si, li)
                        if only is not None and key not in only:
                            continue
                        start = {**side, pin: 0 if rising else 1}
                        runs.append({"key": key, "pin": pin, "side": side, "moved": moved, "rising": rising,
                                     "slew": slew, "load": load, "start": start,
                                     "tstop": self.window(slew, load, settle)})
        # an input that moves no output still gets its capacitance, at the second slew
        moving = {pin for pin, _, _ in self.spec.arcs()}
        for pin in self.spec.inputs:
            if pin in moving:
                continue
            side = {other: 0 for other in self.spec.inputs if other != pin}
            for rising in (True, False):
                key = (pin, tuple(sorted(side.items())), rising, 1, 0)
                if only is not None and key not in only:
                    continue
                slew, load = self.grid.point(1, 0)
                runs.append({"key": key, "pin": pin, "side": side, "moved": (), "rising": rising,
                             "slew": slew, "load": load, "start": {**side, pin: 0 if rising else 1},
                             "tstop": self.window(slew, load, settle)})
        runs.sort(key=lambda run: tuple(run["start"][p] for p in self.spec.inputs))
        return runs

    def deck(self, runs, fresh=False):
        """Every run in one session; fresh: one run whose floating net ngspice's own ramp sets."""
        spec, vdd = self.spec, self.vdd
        if fresh and len(runs) != 1:
            raise ValueError("a fresh session holds exactly one run")
        lines = [f"* {self.cell} at {self.corner}, written by {COMMAND}",
                 f".lib {self.pdk_root / MODELS} {self.process}",
                 f".include {self.netlist.resolve()}",
                 f".temp {self.temp}",
                 ".option reltol=1e-4",
                 f"vdd VPWR 0 {vdd}", "vss VGND 0 0"]
        for pin in spec.inputs:
            lines.append(f"vin_{pin} {pin} 0 pwl(0 0 1n 0)")
        for output in spec.outputs:
            lines.append(f"cl_{output.name} {output.name} 0 1f")
        lines.append(f"xdut {' '.join(self.ports)} {self.cell}")
        if spec.floating and not fresh:
            lines += [".param xic=0", f".ic v(xdut.{spec.floating.net})={{xic}}"]
        lines += [".control", "set num_threads=1"]

        # leakage of every input state
        for index, state in enumerate([] if fresh else spec.states()):
            # reset puts every altered source back, so it comes first
            if spec.floating:
                lines += [f"alterparam xic = {self.x_level(state):.4f}", "reset"]
            for pin, value in state.items():
                lines.append(f"alter @vin_{pin}[pwl] = {level(value, vdd)}")
            if spec.floating:
                # An operating point would fall back to ngspice's own ramp and
                # ignore .ic, so a short transient from the .ic state reads the current.
                lines += [f"tran 10p {LEAK_STOP}n", f"meas tran ileak find i(vdd) at={LEAK_STOP * 0.999:.6g}n"]
            else:
                lines += ["op", "let ileak = i(vdd)"]
            lines.append(f'echo "L {index} $&ileak"')

        current_start = None
        for index, run in enumerate(runs):
            start = tuple(run["start"][p] for p in spec.inputs)
            if spec.floating and not fresh and start != current_start:
                lines += [f"alterparam xic = {self.x_level(run['start']):.4f}", "reset"]
            current_start = start
            tr = run["slew"] / 0.6
            for pin in spec.inputs:
                if pin == run["pin"]:
                    lines.append(f"alter @vin_{pin}[pwl] = {ramp(run['rising'], T_START, tr, vdd)}")
                else:
                    lines.append(f"alter @vin_{pin}[pwl] = {level(run['side'][pin], vdd)}")
            # a run may load one output apart from the others (the cross-load study)
            loads = run.get("loads", {})
            for output in spec.outputs:
                lines.append(f"alter cl_{output.name} = {loads.get(output.name, run['load']):.6g}p")
            tstop = run["tstop"]
            if run.get("tmax"):
                lines.append(f"tran {run['tmax']:.4g}n {tstop:.6g}n 0 {run['tmax']:.4g}n")
            else:
                lines.append(f"tran {first_step(run['slew']):.4g}n {tstop:.6g}n")
            edge_in = "rise" if run["rising"] else "fall"
            names = []
            if run["moved"]:
                # time steps, as pairs of neighbouring time points
                lines += ["let points = length(time)", "let last = points - 1", "let before = points - 2",
                          "let later = time[1,$&last]", "let earlier = time[0,$&before]"]
            for name, sense in run["moved"]:
                out_rising = run["rising"] == (sense == "positive_unate")
                edge_out = "rise" if out_rising else "fall"
                low, mid, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
                first, second = (low, high) if out_rising else (high, low)
                lines.append(f"meas tran d_{name} trig v({run['pin']}) val={mid} {edge_in}=1 "
                             f"targ v({name}) val={mid} {edge_out}=1")
                lines.append(f"meas tran s_{name} trig v({name}) val={first} {edge_out}=1 "
                             f"targ v({name}) val={second} {edge_out}=1")
                # a hair before the end, which the last time point may miss by rounding
                lines.append(f"meas tran f_{name} find v({name}) at={tstop * 0.999:.6g}n")
                lines.append(f"meas tran t_{name} when v({name})={mid} {edge_out}=1")
                # largest step that touches the edge from 20% to 80%
                lines.append(f"meas tran a_{name} when v({name})={first} {edge_out}=1")
                lines.append(f"meas tran b_{name} when v({name})={second} {edge_out}=1")
                lines.append(f"let g_{name} = vecmax((later - earlier) * (later gt a_{name}) * (earlier lt b_{name}))")
                names += [f"d_{name}", f"s_{name}", f"f_{name}", f"t_{name}", f"g_{name}"]
            if spec.floating:
                net = spec.floating.net
                lines.append(f"meas tran x_start find v(xdut.{net}) at={T_START / 2:.6g}n")
                lines.append(f"meas tran x_end find v(xdut.{net}) at={tstop * 0.999:.6g}n")
                names += ["x_start", "x_end"]
            lines.append(f"meas tran q_vdd integ i(vdd) from=0 to={tstop:.6g}n")
            lines.append(f"meas tran q_in integ i(vin_{run['pin']}) from=0 to={tstop:.6g}n")
            names += ["q_vdd", "q_in"]
            lines.append(f'echo "R {index} ' + " ".join(f"{n}=$&{n}" for n in names) + '"')
        lines += ['echo "DONE"', "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # running

    def ngspice(self, text, tag, on_line=None):
        self.folder.mkdir(parents=True, exist_ok=True)
        # The kit's start-up settings (ngbehavior=hsa) choose the model bin of a
        # device on a bin border, as in signoff's own sessions; without them
        # fa13's majority nfet took the other bin at ss.
        (self.folder / ".spiceinit").write_text(spice_init(self.pdk_root))
        deck = self.folder / f"{tag}.sp"
        log = self.folder / f"{tag}.log"
        deck.write_text(text)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, env=env, text=True, errors="replace")
            for line in process.stdout:
                handle.write(line)
                if on_line:
                    on_line(line)
            returncode = process.wait()
        output = log.read_text(errors="replace")
        if returncode != 0 or "DONE" not in output:
            raise MeasureError(f"{self.cell} at {self.corner}: ngspice stopped early (exit {returncode}); "
                               f"see {log}")
        return output

    def simulate(self, runs, tag):
        return parse_log(self.ngspice(self.deck(runs), tag, Progress(self, runs, tag)))

    def fresh(self, run, tag):
        """One run in a session of its own, as a second source for a floating cell's tables."""
        _, values = parse_log(self.ngspice(self.deck([run], fresh=True), tag))
        problem = check(run, values.get(0), self.vdd)
        if problem:
            raise MeasureError(f"{self.cell} at {self.corner}: {describe(run)}: {problem}")
        return values[0]

    def run(self):
        started = time.monotonic()
        if self.spec.floating and self.spec.floating.level is None:
            self.powerup()
        runs = self.plan()
        leak, values = self.simulate(runs, "arcs")
        results = {}
        pending = []
        for index, run in enumerate(runs):
            measured = values.get(index)
            problem = check(run, measured, self.vdd)
            if problem:
                pending.append(run["key"])
            else:
                results[run["key"]] = measured
        count = len(runs)
        used = {run["key"]: run for run in runs}
        if pending:
            retry = self.plan(settle=True, only=set(pending))
            used.update((run["key"], run) for run in retry)
            _, again = self.simulate(retry, "arcs_retry")
            count += len(retry)
            for index, run in enumerate(retry):
                measured = again.get(index)
                problem = check(run, measured, self.vdd)
                if problem:
                    raise MeasureError(f"{self.cell} at {self.corner}: {describe(run)}: {problem}")
                results[run["key"]] = measured
        refined, extra = self.refine(list(used.values()), results)
        count += extra
        if len(leak) != 2 ** len(self.spec.inputs):
            raise MeasureError(f"{self.cell} at {self.corner}: leakage measured for {len(leak)} of "
                               f"{2 ** len(self.spec.inputs)} input states")
        return self.collect(runs, results, leak, count, time.monotonic() - started, refined)

    def refine(self, runs, results):
        """Runs every point whose step did not resolve an output edge again, finer each pass.

        The delays, slews and edge steps of the finest run replace the first
        run's; its final levels, charges and energy stay. Returns the number
        of points run again and of transients spent on them.
        """
        by_key = {run["key"]: run for run in runs}
        todo = {key: finer(run, results[key]) for key, run in sorted(by_key.items())
                if run["moved"] and coarse_edges(run, results[key])}
        refined, count = len(todo), 0
        for attempt in range(1, STEP_PASSES + 1):
            if not todo:
                break
            again = sorted(todo.values(), key=lambda run: tuple(run["start"][p] for p in self.spec.inputs))
            _, values = self.simulate(again, f"arcs_step{attempt}")
            count += len(again)
            todo = {}
            for index, run in enumerate(again):
                measured = values.get(index)
                if check(run, measured, self.vdd, edge_only=True):
                    # the shorter window cut an edge: the whole window, at the same step
                    if not run["whole"]:
                        todo[run["key"]] = dict(run, tstop=run["window"], whole=True)
                        continue
                    raise MeasureError(f"{self.cell} at {self.corner}: {describe(run)} at a step of "
                                       f"{run['tmax']:.3g} ns: {check(run, measured, self.vdd, edge_only=True)}")
                timing = {f"{prefix}_{name}": measured[f"{prefix}_{name}"]
                          for name, _ in run["moved"] for prefix in "dstg"}
                results[run["key"]] = {**results[run["key"]], **timing}
                if coarse_edges(run, measured):
                    todo[run["key"]] = finer(run, measured, run["whole"])
        if todo:
            run = next(iter(todo.values()))
            raise MeasureError(f"{self.cell} at {self.corner}: {describe(run)}: an output edge still spans "
                               f"fewer than {EDGE_STEPS} steps after {STEP_PASSES} finer runs")
        return refined, count

    def collect(self, runs, results, leak, count, seconds, refined=0):
        vdd = self.vdd
        states = list(self.spec.states())
        leakage = {}
        for index, state in enumerate(states):
            leakage[index] = abs(leak[index]) * vdd * 1e9   # nW
        tables = {}
        energy = {}
        charge = {}
        for run in runs:
            measured = results[run["key"]]
            start_index = states.index(run["start"])
            pin, side = run["pin"], run["side"]
            si, li = run["key"][3], run["key"][4]
            supplied = -measured["q_vdd"] * vdd * 1e12          # pJ from VPWR
            supplied -= leakage[start_index] * 1e-9 * run["tstop"] * 1e-9 * 1e12
            moved = run["moved"]
            for name, sense in moved:
                out_rising = run["rising"] == (sense == "positive_unate")
                edge = "rise" if out_rising else "fall"
                group = (name, pin, json.dumps(side, sort_keys=True))
                table = tables.setdefault(group, {"sense": sense, "side": side})
                table.setdefault(f"cell_{edge}", {})[(si, li)] = measured[f"d_{name}"] * 1e9
                table.setdefault(f"{edge}_transition", {})[(si, li)] = measured[f"s_{name}"] * 1e9
            # the load's own C V^2 is not the cell's internal energy
            internal = supplied
            for name, sense in moved:
                if run["rising"] == (sense == "positive_unate"):
                    internal -= run["load"] * vdd * vdd
            share = internal / len(moved) if moved else 0.0
            for name, sense in moved:
                out_rising = run["rising"] == (sense == "positive_unate")
                group = (name, pin, json.dumps(side, sort_keys=True))
                energy.setdefault(group, {}).setdefault("rise_power" if out_rising else "fall_power", {})[(si, li)] = share
            if si == 1 and li == 0:
                charge.setdefault(pin, {"rise": [], "fall": []})["rise" if run["rising"] else "fall"].append(
                    abs(measured["q_in"]) / vdd * 1e12)
        return {"cell": self.cell, "corner": self.corner, "vdd": vdd, "temp": self.temp,
                "slews": list(self.grid.slews), "loads": list(self.grid.loads),
                "leakage_nw": [leakage[i] for i in range(len(states))],
                "states": states,
                "capacitance_pf": {pin: {edge: sum(v) / len(v) for edge, v in c.items()} for pin, c in charge.items()},
                "tables": [{"output": o, "pin": p, "side": json.loads(s), "sense": t["sense"],
                            **{k: table_list(v, self.grid) for k, v in t.items() if k not in ("sense", "side")}}
                           for (o, p, s), t in sorted(tables.items())],
                "energy": [{"output": o, "pin": p, "side": json.loads(s),
                            **{k: table_list(v, self.grid) for k, v in e.items()}}
                           for (o, p, s), e in sorted(energy.items())],
                "powerup": {"".join(map(str, key)): level for key, level in self.levels.items()},
                "transients": count, "refined": refined, "seconds": round(seconds, 1)}


class Progress:
    """A line on stdout each time a job finishes the runs of one starting state."""

    def __init__(self, job, runs, tag, out=None):
        self.name = f"{job.corner} {job.cell}"
        self.tag = tag
        self.total = len(runs)
        self.out = out or sys.stdout
        self.ends = {}
        inputs = job.spec.inputs
        for index, run in enumerate(runs):
            following = runs[index + 1] if index + 1 < len(runs) else None
            start = "".join(str(run["start"][pin]) for pin in inputs)
            if following is None or following["start"] != run["start"]:
                self.ends[index] = start

    def __call__(self, line):
        parts = line.split(maxsplit=2)
        if parts[:1] != ["R"] or len(parts) < 2 or not parts[1].isdigit():
            return
        index = int(parts[1])
        if index in self.ends:
            print(f"{self.name}: {self.tag} {index + 1} of {self.total} transients, "
                  f"through the runs from {self.ends[index]}", file=self.out, flush=True)


def table_list(points, grid):
    rows = []
    for si in range(len(grid.slews)):
        row = []
        for li in range(len(grid.loads)):
            if (si, li) not in points:
                raise MeasureError(f"grid point slew {si} load {li} was not measured")
            row.append(points[(si, li)])
        rows.append(row)
    return rows


def describe(run):
    side = " ".join(f"{p}={v}" for p, v in run["side"].items())
    edge = "rise" if run["rising"] else "fall"
    return (f"arc {run['pin']} {edge} ({side or 'no side inputs'}) at slew {run['slew']} ns, "
            f"load {run['load']} pF")


def check(run, measured, vdd, edge_only=False):
    """What is wrong with a run's measurements, or None.

    edge_only judges a run cut short after the output edges, whose final
    levels, charges and energy are not read.
    """
    if measured is None:
        return "no measurements in the log"
    for name, sense in run["moved"]:
        for prefix, what in (("d", "delay"), ("s", "slew"), ("f", "final level"), ("t", "crossing time"),
                             ("g", "largest step in the edge")):
            if measured.get(f"{prefix}_{name}") is None:
                return f"{name}: no {what} (the output never crossed its threshold, or the measure failed)"
        out_rising = run["rising"] == (sense == "positive_unate")
        target = vdd if out_rising else 0.0
        if not edge_only and abs(measured[f"f_{name}"] - target) > 0.1 * vdd:
            return f"{name} had not settled within 10% of its rail at the end of the transient"
        # A delay may be negative: with a slow ramp fa13's SUM crosses half the
        # supply before the input does. It must still follow the input's start.
        if measured[f"t_{name}"] <= T_START * 1e-9:
            return f"{name} crossed half the supply before the input began to move"
        if measured[f"s_{name}"] <= 0:
            return f"{name} gave a slew that is not positive"
    if edge_only:
        return None
    for name in ("q_vdd", "q_in"):
        if measured.get(name) is None:
            return f"{name} was not measured"
    return None


def parse_log(text):
    """Leakage and run results from the echo lines of a job's log."""
    leak = {}
    runs = {}
    for line in text.splitlines():
        if line.startswith("L "):
            parts = line.split()
            if len(parts) != 3 or not re.fullmatch(NUMBER, parts[2]):
                raise MeasureError(f"unreadable leakage line: {line!r}")
            leak[int(parts[1])] = float(parts[2])
        elif line.startswith("R "):
            parts = line.split()
            values = {}
            for item in parts[2:]:
                name, _, value = item.partition("=")
                values[name] = float(value) if re.fullmatch(NUMBER, value) else None
            runs[int(parts[1])] = values
    return leak, runs


def run_job(cell, corner, build, pdk_root):
    folder = Path(build) / "char" / corner / cell
    netlist = Path(build) / "extracted" / f"{cell}.spice"
    job = Job(cell, corner, netlist, folder, pdk_root)
    result = job.run()
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def main(argv=None):
    from . import liberty

    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--cells", nargs="*", default=[n for n, s in CELLS.items() if s.kind == "logic"])
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--lef", type=Path, default=Path("lef/wufas.lef"))
    parser.add_argument("--out", type=Path, default=None, help="Liberty folder (default: BUILD/lib)")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    for name in args.corners:
        if name not in CORNERS:
            parser.error(f"unknown corner {name}")
    out = args.out or args.build / "lib"

    # longest first, so two cores finish together: more arcs, then the slow corner
    jobs = [(cell, corner) for corner in args.corners for cell in args.cells]
    jobs.sort(key=lambda job: (-len(CELLS[job[0]].arcs()), CORNERS[job[1]][1]))
    results = {}
    failed = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(run_job, cell, corner, args.build, pdk_root): (cell, corner) for cell, corner in jobs}
        for future in as_completed(futures):
            cell, corner = futures[future]
            try:
                result = future.result()
            except (MeasureError, NetlistError) as error:
                print(f"{corner} {cell}: FAILED: {error}", flush=True)
                failed.append((cell, corner))
                continue
            results[(cell, corner)] = result
            print(f"{corner} {cell}: {result['transients']} transients, {result['seconds']} s", flush=True)
    if failed:
        return 1
    areas = liberty.lef_areas(args.lef)
    for corner in args.corners:
        cells = [results[(cell, corner)] for cell in args.cells]
        path = out / f"wufas__{corner}.lib"
        liberty.write(path, corner, cells, areas, COMMAND)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
