import argparse
import math
import sys
from pathlib import Path

import gdstk

from .cells import Cell, CellError
from .config import ConfigError, read_config, style_of
from .rules import RuleError, load



def read_cell(folder, name):
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise CellError(f"{path} not built")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        raise CellError(f"{path} has no cell {name}")
    return cells[name]


def boundary_width(cell, R):
    layer, datatype = R.layer("prBoundary")
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == (layer, datatype)]
    if len(boxes) != 1:
        raise CellError(f"{cell.name}: expected one prBoundary, found {len(boxes)}")
    (x0, _), (x1, _) = boxes[0]
    return x1 - x0


def row(name, members, folder, R, endcap):
    """One isolated row: the end-cap, the members left to right, the end-cap flipped (FN)."""
    top = gdstk.Cell(name)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    used = {}
    x = 0.0
    for index, member in enumerate([endcap] + members + [endcap]):
        if member not in used:
            used[member] = read_cell(folder, member)
            library.add(used[member])
        width = boundary_width(used[member], R)
        if index == len(members) + 1:
            top.add(gdstk.Reference(used[member], (x + width, 0), rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(used[member], (x, 0)))
        x += width
    library.add(top)
    return library


def long_members(logic, tap, folder, R):
    """Logic cells in turn on both sides of one tap, each side at least LU.b plus the widest
    logic cell long, so that the N+ diffusion next to the tap lies beyond LU.b of the end-caps'
    ties and that next to an end-cap beyond LU.b of the tap's."""
    if not logic:
        raise CellError("a long row needs at least one logic cell")
    widths = {cell: boundary_width(read_cell(folder, cell), R) for cell in logic}
    side, length = [], 0.0
    while length < R("LU.b") + max(widths.values()):
        cell = logic[len(side) % len(logic)]
        side.append(cell)
        length += widths[cell]
    return side + [tap] + side


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.rows",
                                     description="isolated rows of each cell between end-caps, for the isolation check")
    parser.add_argument("config", help="signoff configuration of the isolated cells, which names tap and end-cap")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/rows")
    args = parser.parse_args(argv)
    try:
        R = load()
        config = read_config(args.config)
        tap, endcap = config["tap"], config["endcap"]
        if not tap or not endcap or any(style_of(cell) != "isolated" for cell in config["cells"]):
            raise CellError(f"{args.config}: rows need isolated cells, a tap and an end-cap")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        written = []
        logic = [cell for cell in config["cells"] if Cell(cell, "isolated", R).signals]
        for base in config["cells"]:
            if base == endcap:
                continue
            members = [base] if base == tap else [tap, base]
            name = f"row_{base}"
            row(name, members, args.gds, R, endcap).write_gds(str(out / f"{name}.gds"))
            written.append(name)
        row("row_long", long_members(logic, tap, args.gds, R), args.gds, R, endcap).write_gds(str(out / "row_long.gds"))
        written.append("row_long")
    except (CellError, ConfigError, RuleError) as error:
        print(f"rows: ERROR {error}", file=sys.stderr)
        return 2
    print(f"rows: {len(written)} rows in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
