"""Rectangles, paths, labels and instances on integer nanometres."""

from dataclasses import dataclass, field

from . import rules as rules_module


def nm(value_um):
    """Exact conversion of a decimal string in um to nm; floats are refused."""
    if not isinstance(value_um, str):
        raise TypeError("give um as a string, such as '0.415', so nothing is rounded")
    whole, _, fraction = value_um.strip().partition(".")
    if len(fraction) > 3 or not (whole.lstrip("-") + fraction).isdigit():
        raise rules_module.RuleError("x.1b", f"{value_um} um is not a whole number of nm")
    sign = -1 if whole.startswith("-") else 1
    return sign * (abs(int(whole or "0")) * 1000 + int(fraction.ljust(3, "0") or "0"))


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy, mirror_x=False, cell_width=0):
        x0, x1 = self.x0, self.x1
        if mirror_x:
            x0, x1 = cell_width - x1, cell_width - x0
        return Rect(self.layer, x0 + dx, self.y0 + dy, x1 + dx, self.y1 + dy, self.net)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass(frozen=True)
class Instance:
    cell: "Cell"
    x: int
    y: int
    mirror: bool = False  # y reflected before the move, as GDS x_reflection

    def flat_rects(self):
        """The child's shapes, flattened, in the parent's coordinates."""
        shapes = []
        for shape in self.cell.flat_rects():
            if self.mirror:
                shape = Rect(shape.layer, shape.x0, -shape.y1, shape.x1, -shape.y0, shape.net)
            shapes.append(shape.moved(self.x, self.y))
        return shapes


@dataclass
class Cell:
    name: str
    width: int = 0
    height: int = 0
    rules: rules_module.Rules = field(default_factory=rules_module.default)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def rect(self, layer, x0, y0, x1, y1, net=""):
        self.rules.layer(layer)
        self.rules.on_grid(x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        shape = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(shape)
        return shape

    def box(self, layer, cx, cy, width, height, net=""):
        """Rectangle by centre and size; half sizes must land on the grid."""
        if width % 2 or height % 2:
            raise rules_module.RuleError("x.1b", f"{layer} box {width} x {height} nm has an odd size about its centre")
        return self.rect(layer, cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2, net)

    def path(self, layer, points, width, net=""):
        """Manhattan path as rectangles, square ends extended by half the width."""
        if width % 2:
            raise rules_module.RuleError("x.1b", f"{layer} path width {width} nm is odd")
        half = width // 2
        shapes = []
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: {layer} path segment is not Manhattan")
            shapes.append(self.rect(layer, min(xa, xb) - half, min(ya, yb) - half,
                                    max(xa, xb) + half, max(ya, yb) + half, net))
        return shapes

    def label(self, layer, text, x, y):
        self.rules.layer(layer)
        self.rules.on_grid(x, y)
        self.labels.append(Label(layer, text, x, y))

    def place(self, cell, x, y, mirror=False):
        self.rules.on_grid(x, y)
        self.instances.append(Instance(cell, x, y, mirror))

    def pin(self, name, shape, direction="INPUT", use="SIGNAL"):
        """Mark a drawn rectangle as (part of) a pin."""
        entry = self.pins.setdefault(name, {"shapes": [], "direction": direction, "use": use})
        entry["shapes"].append(shape)

    def flat_rects(self):
        shapes = list(self.rects)
        for instance in self.instances:
            shapes += instance.flat_rects()
        return shapes

    def on(self, layer):
        return [shape for shape in self.flat_rects() if shape.layer == layer]


class Flipped:
    """Draws into a cell with y mirrored about `height`.

    The upper row of a double-height slice is drawn in its own row
    coordinates, VGND at 0, through this view.
    """

    def __init__(self, cell, height):
        self.cell = cell
        self.height = height
        self.rules = cell.rules
        self.name = cell.name

    def rect(self, layer, x0, y0, x1, y1, net=""):
        return self.cell.rect(layer, x0, self.height - y1, x1, self.height - y0, net)

    def box(self, layer, cx, cy, width, height, net=""):
        return self.cell.box(layer, cx, self.height - cy, width, height, net)

    def label(self, layer, text, x, y):
        self.cell.label(layer, text, x, self.height - y)

    def pin(self, name, shape, direction="INPUT", use="SIGNAL"):
        self.cell.pin(name, shape, direction, use)
