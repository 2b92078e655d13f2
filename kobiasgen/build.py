import argparse
import sys
from pathlib import Path

from .cells import Cell, CellError, bases
from .rules import RuleError, load
from .template import STYLES, Template
from .views import cdl, lef, site_lef


def build(names, out, R):
    out = Path(out)
    for folder in ("gds", "cdl", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "lef" / "kobias_site.lef").write_text(site_lef(Template(R)))
    built = []
    for base in names:
        for style in STYLES:
            cell = Cell(base, style, R)
            layout = cell.draw()
            layout.write(out / "gds" / f"{cell.name}.gds")
            (out / "cdl" / f"{cell.name}.cdl").write_text(cdl(cell))
            (out / "lef" / f"{cell.name}.lef").write_text(lef(layout, cell.ports, cell.params.get("lef_class", "CORE")))
            built.append(cell.name)
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.build",
                                     description="draw cells and write their GDS, CDL and LEF")
    parser.add_argument("cells", nargs="*", help="parameter sets in cells/ (default: all)")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        R = load()
        names = args.cells or bases()
        unknown = sorted(set(names) - set(bases()))
        if unknown:
            raise CellError(f"no parameter set for {', '.join(unknown)}")
        built = build(names, args.out, R)
    except (CellError, RuleError, ValueError) as error:
        print(f"build: ERROR {error}", file=sys.stderr)
        return 2
    print(f"build: {len(built)} cells in {args.out}: {' '.join(built)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
