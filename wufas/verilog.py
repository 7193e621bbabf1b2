"""Verilog models with specify delays from the typical Liberty: python -m wufas.verilog."""

import argparse
import sys
from pathlib import Path

from . import liberty
from .library import CELLS

COMMAND = "python -m wufas.verilog"

# grid point whose delays go into specify: the second slew and the second load
REFERENCE = (1, 1)


def slowest(arcs, pin, output, kind, point=REFERENCE):
    """Largest delay of one kind over the side states of pin to output."""
    values = [tables[kind][point[0]][point[1]] for related, out, _, tables in arcs
              if related == pin and out == output]
    if not values:
        raise ValueError(f"no {kind} arc from {pin} to {output}")
    return max(values)


def module(name, arcs):
    spec = CELLS[name]
    outputs = [o.name for o in spec.outputs]
    supplies = [] if spec.kind == "block" else ["VGND", "VPWR"]
    ports = list(spec.inputs) + outputs + list(spec.pins) + supplies
    lines = [f"// Written by {COMMAND}; do not edit.", "`timescale 1ns / 1ps", "",
             f"module {name} ({', '.join(ports)});"]
    lines += [f"  input {pin};" for pin in spec.inputs]
    lines += [f"  output {pin};" for pin in outputs]
    lines += [f"  inout {pin};" for pin in list(spec.pins) + supplies]
    lines.append("")
    for output in spec.outputs:
        lines.append(f"  assign {output.name} = {output.function};")
    # a macro's delays are its bench's, not Liberty's
    if spec.outputs and spec.kind == "logic":
        lines += ["", "  specify"]
        for output in spec.outputs:
            for pin in spec.inputs:
                if not any(r == pin and o == output.name for r, o, _, _ in arcs):
                    continue
                rise = slowest(arcs, pin, output.name, "cell_rise")
                fall = slowest(arcs, pin, output.name, "cell_fall")
                lines.append(f"    ({pin} => {output.name}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("lib", type=Path, help="the typical Liberty file")
    parser.add_argument("out", type=Path, help="folder for NAME.v")
    args = parser.parse_args(argv)
    cells = liberty.read_delays(args.lib)
    args.out.mkdir(parents=True, exist_ok=True)
    for name, spec in CELLS.items():
        if spec.kind == "logic" and name not in cells:
            sys.exit(f"{args.lib} has no cell {name}")
        (args.out / f"{name}.v").write_text(module(name, cells.get(name, [])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
