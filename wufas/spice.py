"""What the project reads back from ngspice logs."""

import math
import re

# a number as ngspice prints it, such as 1.5, -3e-12 or 2.1E-09
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_NUMBER = re.compile(NUMBER)


def read_figures(text, names, error=ValueError, unit="number"):
    """{name: value} from 'name = number' lines, each name printed exactly once.

    A missing name, a repeated one or a value that is not one finite number
    raises `error`.
    """
    found = {}
    pattern = re.compile(r"^[ \t]*(" + "|".join(map(re.escape, names)) + r")[ \t]*=[ \t]*(\S*)",
                         re.IGNORECASE | re.MULTILINE)
    for match in pattern.finditer(text):
        found.setdefault(match[1].lower(), []).append(match[2])
    figures = {}
    for name in names:
        words = found.get(name.lower(), [])
        if not words:
            raise error(f"no line '{name} = {unit}' in the log")
        if len(words) > 1:
            raise error(f"{name} is printed {len(words)} times, and one value is needed")
        if not _NUMBER.fullmatch(words[0]) or not math.isfinite(float(words[0])):
            raise error(f"{name} is '{words[0]}', not a number")
        figures[name] = float(words[0])
    return figures
