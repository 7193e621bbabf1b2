"""Every instance of the block's source kept by synthesis and the flow: python3 -m wufas.kept."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

COMMAND = "python3 -m wufas.kept"
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1",
            "tri", "wand", "wor", "parameter", "localparam", "defparam", "specify", "endspecify"}

TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\)|\\\S+|[A-Za-z_][\w$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+"
                   r"|[()\[\]{};,.:#=]", re.S)


class NetlistError(Exception):
    """A netlist that is missing or that this reader cannot follow."""


def _tokens(text, source):
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{source}: line {line}: cannot read {text[position:position + 20]!r}")
        token, position = match.group(), match.end()
        if token.isspace() or token.startswith(("//", "/*", "(*")):
            continue
        # an escaped name ends at white space and means the same as its plain spelling
        found.append(token[1:] if token.startswith("\\") else token)
    return found


def _statements(tokens, source):
    statement = []
    for token in tokens:
        if token == ";":
            yield statement
            statement = []
        elif token == "endmodule":
            if statement:
                raise NetlistError(f"{source}: a statement runs into endmodule")
            yield [token]
        else:
            statement.append(token)
    if statement:
        raise NetlistError(f"{source}: the text ends inside a statement")


def _connections(words, source, name):
    """{pin: net} from the tokens inside an instance's parentheses, named connections only."""
    pins, position = {}, 0
    while position < len(words):
        if words[position] != "." or position + 2 >= len(words) or words[position + 2] != "(":
            raise NetlistError(f"{source}: instance {name} connects a pin by position or is garbled")
        pin, depth, start = words[position + 1], 0, position + 2
        for end in range(start, len(words)):
            depth += {"(": 1, ")": -1}.get(words[end], 0)
            if depth == 0:
                break
        else:
            raise NetlistError(f"{source}: instance {name} has an unclosed connection on {pin}")
        if pin in pins:
            raise NetlistError(f"{source}: instance {name} connects {pin} twice")
        pins[pin] = "".join(words[start + 1:end])
        position = end + 1
        if position < len(words):
            if words[position] != ",":
                raise NetlistError(f"{source}: instance {name} has {words[position]!r} between connections")
            position += 1
    return pins


def read(path):
    """{instance: (master, {pin: net})} of the one module in a structural Verilog netlist."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None

    instances, modules, inside = {}, 0, False
    for statement in _statements(_tokens(text, path), path):
        head = statement[0] if statement else ""
        if head == "module":
            if inside:
                raise NetlistError(f"{path}: a module opens inside another")
            modules += 1
            inside = True
            continue
        if head == "endmodule":
            inside = False
            continue
        if not inside:
            raise NetlistError(f"{path}: {' '.join(statement[:4])!r} stands outside a module")
        if head in KEYWORDS or not statement:
            continue
        if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
            raise NetlistError(f"{path}: {' '.join(statement[:6])!r} is not an instance")
        master, name = statement[0], statement[1]
        if name in instances:
            raise NetlistError(f"{path}: instance {name} appears twice")
        instances[name] = (master, _connections(statement[3:-1], path, name))
    if modules != 1 or inside:
        raise NetlistError(f"{path} holds {modules} modules, not one closed module")
    if not instances:
        raise NetlistError(f"{path} holds no instance")
    return instances


def compare(source, netlist, clock):
    """Why instances of the source differ in a later netlist, one line each; empty when none do.

    The clock tree is rebuilt by CTS, so pins on the clock net are left out.
    """
    faults = []
    used = {master for master, _ in source.values()}
    for name, (master, pins) in sorted(source.items()):
        if name not in netlist:
            faults.append(f"{name} ({master}) is missing")
            continue
        later, later_pins = netlist[name]
        if later != master:
            faults.append(f"{name} is {later}, not {master}")
            continue
        for pin, net in sorted(pins.items()):
            if net == clock:
                continue
            if later_pins.get(pin) != net:
                faults.append(f"{name}/{pin} is on {later_pins.get(pin, 'nothing')}, not {net}")
        for pin in sorted(set(later_pins) - set(pins)):
            faults.append(f"{name}/{pin} is connected, and is not in the source")
    for name, (master, _) in sorted(netlist.items()):
        if name not in source and master in used:
            faults.append(f"{name} ({master}) is not in the source")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Fail when synthesis or the flow renamed, "
                                     "resized, rewired, added or dropped an instance of the source netlist.")
    parser.add_argument("source", help="the block's structural Verilog")
    parser.add_argument("netlists", nargs="+", help="the synthesised and final netlists")
    parser.add_argument("--clock", required=True, help="the clock net, whose pins CTS rewires")
    args = parser.parse_args(argv)

    try:
        source = read(args.source)
        netlists = [(path, read(path)) for path in args.netlists]
    except NetlistError as error:
        print(f"FAIL: kept check could not run: {error}", file=sys.stderr)
        return 2
    if not any(args.clock in pins.values() for _, pins in source.values()):
        print(f"FAIL: kept check could not run: no pin of {args.source} is on {args.clock}", file=sys.stderr)
        return 2

    masters = Counter(master for master, _ in source.values())
    print(f"{args.source}: {len(source)} instances ({', '.join(f'{master} {count}' for master, count in sorted(masters.items()))})")
    failed = False
    for path, netlist in netlists:
        faults = compare(source, netlist, args.clock)
        others = Counter(master for name, (master, _) in netlist.items() if name not in source)
        added = ", ".join(f"{master} {count}" for master, count in sorted(others.items())) or "none"
        print(f"{path}: {len(faults)} changed; instances added: {added}")
        for fault in faults:
            print(f"  {fault}")
        failed = failed or bool(faults)
    if failed:
        print("FAIL: an instance of the source was changed", file=sys.stderr)
        return 1
    print("PASS: every instance of the source keeps its name, master and nets in every netlist")
    return 0


if __name__ == "__main__":
    sys.exit(main())
