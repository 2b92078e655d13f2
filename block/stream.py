import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import NetlistError, lef_files, read_config  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"
MACRO_FROM_LAYOUT = 2
LABEL_DATATYPE = 25


class StreamError(Exception):
    pass


# READING

def section(text, name):
    body = re.search(rf"^{name} \d+ ;(.*?)^END {name}", text, re.M | re.S)
    if not body:
        raise StreamError(f"the DEF has no {name}")
    return body[1]


def cell_layouts(config, names):
    pattern = config.get("library", {}).get("layout", "build/gds/{cell}.gds")
    paths = {name: Path(pattern.format(cell=name)).resolve() for name in names}
    missing = [str(path) for path in paths.values() if not path.exists()]
    if missing:
        raise StreamError(f"cell layouts not built: {' '.join(missing)}")
    return paths


# STREAM

def stream(def_path, lefs, layouts, top):
    """The block as KLayout reads the DEF, with each instance placing the drawn cell of its master."""
    options = db.LoadLayoutOptions()
    options.warn_level = 1
    reader = options.lefdef_config
    reader.paths_relative_to_cwd = True
    reader.map_file = str(LAYER_MAP)
    reader.lef_files = [str(Path(path).resolve()) for path in lefs]
    reader.read_lef_with_def = False
    reader.macro_resolution_mode = MACRO_FROM_LAYOUT
    reader.macro_layout_files = [str(path) for path in layouts.values()]
    layout = db.Layout()
    layout.read(str(def_path), options)
    if not layout.has_cell(top):
        raise StreamError(f"{def_path} gave no cell {top}")
    empty = [name for name in layouts if not layout.has_cell(name) or layout.cell(name).bbox().empty()]
    if empty:
        raise StreamError(f"no drawn layout was taken for {' '.join(empty)}")
    return layout


def labelled_nets(layout, top):
    found = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == LABEL_DATATYPE:
            found |= {shape.text_string for shape in layout.cell(top).shapes(index).each(db.Shapes.STexts)}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/stream.py",
                                     description="write a routed block's GDS from its DEF and the drawn cells")
    parser.add_argument("config", help="signoff configuration that the block was built from")
    parser.add_argument("def_file", help="routed DEF, such as build/block/central/central_block.def")
    parser.add_argument("--out", help="GDS to write (default: the DEF's name with .gds)")
    args = parser.parse_args(argv)
    def_path = Path(args.def_file)
    out = Path(args.out) if args.out else def_path.with_suffix(".gds")
    try:
        text = def_path.read_text()
        top = re.search(r"^DESIGN\s+(\S+)\s*;", text, re.M)
        if not top:
            raise StreamError(f"{def_path} names no DESIGN")
        top = top[1]
        config = read_config(args.config)
        masters = sorted(set(re.findall(r"^\s*-\s+\S+\s+(\S+)", section(text, "COMPONENTS"), re.M)))
        layout = stream(def_path, [TECH_LEF, *lef_files(config)], cell_layouts(config, masters), top)

        # The LVS of signoff finds ports by their labels, power nets included.
        ports = set(re.findall(r"^\s*-\s+(\S+)\s+\+\s+NET", section(text, "PINS"), re.M))
        unlabelled = sorted(ports - labelled_nets(layout, top))
        if unlabelled:
            raise StreamError(f"ports with no label on metal: {' '.join(unlabelled)}")
    except (OSError, NetlistError, StreamError, RuntimeError) as error:
        print(f"stream: ERROR {error}", file=sys.stderr)
        return 2

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.cell(top).write(str(out), options)
    print(f"stream: {top}, {len(masters)} cells, {len(ports)} labelled ports: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
