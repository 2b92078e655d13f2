import math
from dataclasses import dataclass

import gdstk

from .rules import RuleTable

METALS = ("Metal1", "Metal2", "Metal3")


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


class Grid:
    def __init__(self, step):
        self.step = step

    def near(self, value):
        return round(value / self.step) * self.step

    def up(self, value):
        return math.ceil(value / self.step - 1e-6) * self.step

    def down(self, value):
        return math.floor(value / self.step + 1e-6) * self.step

    def pitches_up(self, span, pitch):
        """Fewest pitches that reach span, with a tenth of a grid step of slack."""
        return math.ceil((span - self.step / 10) / pitch)

    def fits(self, span, pitch):
        """How many pitches fit in span, with a tenth of a grid step of slack."""
        return math.floor((span + self.step / 10) / pitch)


class CellLayout:
    """One cell's drawing: gdstk shapes plus the net of every metal shape for the LEF."""

    def __init__(self, name, R: RuleTable):
        self.name = name
        self.R = R
        self.grid = Grid(R("grid"))
        self.cell = gdstk.Cell(name)
        self.metal = []          # (layer, Rect, net)
        self.boundary = None
        self.pins = {}           # net -> use

    def rect(self, layer, x0, y0, x1, y1, net=None):
        snap = self.grid.near
        box = Rect(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {box}")
        layer_number, datatype = self.R.layer(layer)
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer_number, datatype=datatype))
        if layer in METALS:
            self.metal.append((layer, box, net))
        return box

    def text(self, layer, text, x, y):
        layer_number, texttype = self.R.layer(layer)
        self.cell.add(gdstk.Label(text, (self.grid.near(x), self.grid.near(y)), layer=layer_number,
                                  texttype=texttype))

    def pin(self, net, layer, box, use="SIGNAL", direction="INOUT"):
        """Pin purpose over a drawn shape, and the port's text."""
        self.rect(f"{layer}_pin", box.x0, box.y0, box.x1, box.y1)
        self.text(f"{layer}_text", net, box.cx, box.cy)
        self.pins.setdefault(net, (use, direction))

    def set_boundary(self, width, height):
        self.boundary = self.rect("prBoundary", 0, 0, width, height)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(str(path))
