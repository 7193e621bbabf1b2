"""What the characteriser and the Liberty and Verilog writers know of each cell."""

from dataclasses import dataclass, field
from itertools import product


@dataclass(frozen=True)
class Output:
    name: str
    function: str      # Liberty syntax: ! & | ^ and parentheses
    logic: object      # the same function in Python, on a dict of input levels


@dataclass(frozen=True)
class Floating:
    """An inner net with no DC path, started by .ic at its power-up level."""
    net: str
    level: object = None  # (input state dict, supply) -> volts; None: from a power-up ramp


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple
    outputs: tuple
    max_load_pf: float = 0.0
    floating: Floating | None = None
    kind: str = "logic"  # "tap": supplies only; "block": no logic, no Liberty; "macro": logic, no Liberty
    pins: tuple = ()     # a block's ports, all inout
    dont_use: bool = False
    delay_ns: dict = field(default_factory=dict)   # process -> unloaded delay, where slower than usual
    settle_ns: dict = field(default_factory=dict)  # process -> time to come within 10% of a rail

    def states(self):
        """Every input state, as dicts, A first and most significant."""
        for levels in product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    def arcs(self):
        """(input, side state, outputs that the input moves) for every side state.

        Each output comes with its sense under that side state.
        """
        result = []
        for pin in self.inputs:
            others = [p for p in self.inputs if p != pin]
            for levels in product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                moved = []
                for output in self.outputs:
                    low = int(bool(output.logic({**side, pin: 0})))
                    high = int(bool(output.logic({**side, pin: 1})))
                    if low != high:
                        moved.append((output.name, "positive_unate" if high else "negative_unate"))
                if moved:
                    result.append((pin, side, tuple(moved)))
        return result


def when(side):
    """Liberty `when` of a side state, such as B&!CIN."""
    return "&".join(pin if level else f"!{pin}" for pin, level in side.items())


FA_SUM = Output("SUM", "(A^B^CIN)", lambda v: v["A"] ^ v["B"] ^ v["CIN"])
FA_COUT = Output("COUT", "((A&B)|(A&CIN)|(B&CIN))",
                 lambda v: (v["A"] & v["B"]) | (v["A"] & v["CIN"]) | (v["B"] & v["CIN"]))
HA_SUM = Output("SUM", "(A^B)", lambda v: v["A"] ^ v["B"])
HA_COUT = Output("COUT", "(A&B)", lambda v: v["A"] & v["B"])
INV_Y = Output("Y", "(!A)", lambda v: 1 - v["A"])
CHAIN_COUT = Output("COUT", "CIN", lambda v: v["CIN"])

CELLS = {
    "wufas__fa26_1": CellSpec("wufas__fa26_1", ("A", "B", "CIN"), (FA_SUM, FA_COUT), max_load_pf=0.06),
    "wufas__fa28_1": CellSpec("wufas__fa28_1", ("A", "B", "CIN"), (FA_SUM, FA_COUT), max_load_pf=0.06),
    # SUM_N falls through the pass pfet only to about a threshold, and SUM then
    # takes some 10 ns to come within 10% of VPWR at tt
    "wufas__fa13_1": CellSpec("wufas__fa13_1", ("A", "B", "CIN"), (FA_SUM, FA_COUT), max_load_pf=0.06,
                              floating=Floating("X"), delay_ns={"tt": 4.0, "ss": 8.0},
                              settle_ns={"tt": 12.0, "ss": 24.0}),
    "wufas__ha_1": CellSpec("wufas__ha_1", ("A", "B"), (HA_SUM, HA_COUT), max_load_pf=0.06),
    "wufas__inv_1": CellSpec("wufas__inv_1", ("A",), (INV_Y,), max_load_pf=0.12),
    "wufas__inv_2": CellSpec("wufas__inv_2", ("A",), (INV_Y,), max_load_pf=0.24),
    "wufas__tap": CellSpec("wufas__tap", (), (), kind="tap"),
    # the carry line is an input that only loads its net, as on a diode cell
    "wufas__end": CellSpec("wufas__end", ("CARRY",), (), dont_use=True),
    "wufas__mcap": CellSpec("wufas__mcap", (), (), kind="block", pins=("IN", "X")),
    "wufas__chain16_fa28": CellSpec("wufas__chain16_fa28", ("CIN",), (CHAIN_COUT,), kind="macro"),
    "wufas__chain16_fa13": CellSpec("wufas__chain16_fa13", ("CIN",), (CHAIN_COUT,), kind="macro"),
    "wufas__chain16_fa26": CellSpec("wufas__chain16_fa26", ("CIN",), (CHAIN_COUT,), kind="macro"),
}

# characterised corners: name -> (process, supply, temperature)
CORNERS = {
    "tt_025C_1v80": ("tt", 1.8, 25.0),
    "ss_100C_1v60": ("ss", 1.6, 100.0),
}


@dataclass
class Grid:
    """Input slew (ns, 20% to 80%) and output load (pF) indices."""
    slews: tuple = (0.01, 0.035, 0.1225, 0.4288, 1.5)
    loads: tuple = field(default_factory=tuple)

    @staticmethod
    def for_cell(spec, points=5, least_pf=0.0005):
        if not spec.outputs:
            return Grid(loads=(least_pf,))
        ratio = (spec.max_load_pf / least_pf) ** (1 / (points - 1))
        loads = tuple(round(least_pf * ratio ** k, 6) for k in range(points))
        return Grid(loads=loads[:-1] + (spec.max_load_pf,))

    def point(self, slew_index, load_index):
        """The grid point, refusing any index outside the grid."""
        for name, index, axis in (("slew", slew_index, self.slews), ("load", load_index, self.loads)):
            if not isinstance(index, int) or not 0 <= index < len(axis):
                raise IndexError(f"{name} index {index} is outside the grid of {len(axis)} points")
        return self.slews[slew_index], self.loads[load_index]
