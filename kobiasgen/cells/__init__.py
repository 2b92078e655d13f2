from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from ..layout import CellLayout
from ..rules import load, read_toml
from ..template import STYLES, Template
from . import biastap, endcap, filler, guardgate, inverter, majority, tspc

DRAWERS = {"inverter": inverter, "biastap": biastap, "filler": filler, "endcap": endcap, "tspc": tspc,
           "majority": majority, "guardgate": guardgate}
PARAMETERS = Path(__file__).resolve().parents[2] / "cells"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: Decimal
    l: Decimal


class CellError(Exception):
    pass


def cell_name(base, style):
    return base if style == "isolated" else f"{base}_plain"


def read_parameters(base, folder=PARAMETERS):
    params = read_toml(Path(folder) / f"{base}.toml", CellError, f"{base}: parameter set")
    if params.get("drawer") not in DRAWERS:
        raise CellError(f"{base}: drawer {params.get('drawer')!r} is not one of {', '.join(DRAWERS)}")
    DRAWERS[params["drawer"]].check(base, params)
    return params


def bases(folder=PARAMETERS):
    return sorted(path.stem for path in Path(folder).glob("*.toml"))


class Cell:
    def __init__(self, base, style, R=None, folder=PARAMETERS):
        if style not in STYLES:
            raise CellError(f"{base}: style {style!r} is not one of {', '.join(STYLES)}")
        self.base = base
        self.style = style
        self.name = cell_name(base, style)
        self.params = read_parameters(base, folder)
        self.drawer = DRAWERS[self.params["drawer"]]
        self.R = R or load()
        self.template = Template(self.R)

    @property
    def signals(self):
        return self.drawer.signals(self.params)

    @property
    def outputs(self):
        return self.drawer.outputs(self.params) if hasattr(self.drawer, "outputs") else []

    @property
    def ports(self):
        return self.signals + self.template.ports(self.style)

    def devices(self):
        return [Device(*fields) for fields in self.drawer.devices(self.params, self.style)]

    def draw(self):
        layout = CellLayout(self.name, self.R)
        self.drawer.draw(layout, self.template, self.params, self.style)
        problems = self.template.side_problems(layout)
        if problems:
            raise CellError(f"{self.name}: " + "; ".join(problems))
        return layout
