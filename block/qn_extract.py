import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(Path(__file__).resolve().parent), str(ROOT)]
import qn_coupling  # noqa: E402
from netlist import NetlistError, lef_files  # noqa: E402
from qn_coupling import CouplingError  # noqa: E402

from kobiasgen.config import ConfigError, read_merged  # noqa: E402
from kobiasgen.rules import read_text  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
FACTOR = 2.0
MAGIC_TIMEOUT = 600  # s, against about 5 s for the central block
FLAT = "qn_flat"
VIA_PREFIX = "VIA_"  # via cells of the stream, which belong to the routes
MAGIC_LAYERS = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4",
                "Metal5": "metal5", "TopMetal1": "metal6", "TopMetal2": "metal7"}
LABEL_TEXT = re.compile(r"[A-Za-z0-9_.\[\]/:-]+")
# Magic names an unlabelled node after its plane and one corner, such as m1_7179_16855#, w_ and dw_ for the wells
AUTO_NAME = re.compile(r"(\w+?)_(-?\d+)_(-?\d+)#")
WELL_PLANES = ("w", "dw", "pw")
EXT_SKIPPED = ("timestamp", "version", "tech", "style", "resistclasses", "parameters", "device", "fet",
               "attr", "port", "distance", "resist", "abstract")
EXT_HIERARCHY = ("use", "merge", "killnode")
# Magic's coupling adjustment leaves a few differences of about 1e-18 aF below zero, read as zero.
ROUNDING = 1e-9  # fF
SHOWN = 0.0005   # fF, smallest neighbour listed


class ExtractError(Exception):
    pass


# COMPARISON

def agree(first, second, factor=FACTOR):
    """True when both are zero, or both are above zero and within the factor of each other."""
    for value in (first, second):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ExtractError(f"{value!r} is not a capacitance")
    if first == 0 and second == 0:
        return True
    if first == 0 or second == 0:
        return False
    return max(first, second) <= factor * min(first, second)


# DEF

@dataclass
class Placement:
    name: str
    master: str
    x: int
    y: int
    orient: str


@dataclass
class Design:
    top: str
    dbu: int                                       # database units per micron
    components: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)       # net: [(layer, x, y)] of its labels
    special: dict = field(default_factory=dict)


def def_section(text, name, path):
    body = re.search(rf"^\s*{name}\s+\d+\s*;(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not body:
        raise ExtractError(f"{path}: no {name} section")
    return body[1]


def statements(body):
    return [" ".join(part.split()) for part in body.split(";") if part.strip()]


def label_points(statement):
    """[(layer, x, y)] in the middle of each wire of a routed net and at each via that ends no wire."""
    points = []
    segments = re.split(r"\s(?:\+\s*ROUTED|\+\s*FIXED|\+\s*COVER|\+\s*NOSHIELD|NEW)\s", f" {statement} ")[1:]
    for segment in segments:
        words = segment.split()
        if words[0] not in MAGIC_LAYERS:
            raise ValueError(f"layer {words[0]}")
        if "RECT" in words or "VIRTUAL" in words:
            continue
        corners, last = [], None
        for group in re.findall(r"\(([^)]*)\)", segment):
            values = group.split()
            if len(values) not in (2, 3) or (last is None and "*" in values[:2]):
                raise ValueError(f"point ({group.strip()})")
            last = tuple(int(last[index]) if value == "*" else int(value) for index, value in enumerate(values[:2]))
            corners.append(last)
        wires = [(start, end) for start, end in zip(corners, corners[1:]) if start != end]
        points += [(words[0], (start[0] + end[0]) / 2, (start[1] + end[1]) / 2) for start, end in wires]
        if corners and not wires:
            points.append((words[0], *corners[0]))
    return points


def read_def(path):
    text = read_text(path, ExtractError, "DEF")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not design or not units:
        raise ExtractError(f"{path}: no {'DESIGN' if not design else 'UNITS DISTANCE MICRONS'}")
    result = Design(design[1], int(units[1]))

    for statement in statements(def_section(text, "COMPONENTS", path)):
        placed = re.fullmatch(r"- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)(?: .*)?", statement)
        if not placed:
            raise ExtractError(f"{path}: cannot read component {statement[:60]!r}")
        result.components.append(Placement(placed[1], placed[2], int(placed[3]), int(placed[4]), placed[5]))

    for name, found in (("NETS", result.nets), ("SPECIALNETS", result.special)):
        for statement in statements(def_section(text, name, path)):
            net = re.match(r"- (\S+)", statement)
            if not net:
                raise ExtractError(f"{path}: cannot read {name} entry {statement[:60]!r}")
            try:
                found[net[1]] = label_points(statement)
            except ValueError as problem:
                raise ExtractError(f"{path}: net {net[1]}: cannot read its route ({problem})") from None
    return result


def lef_sizes(paths):
    """{macro: (width, height)} in microns."""
    sizes = {}
    for path in paths:
        text = read_text(path, ExtractError, "LEF")
        for macro, body in re.findall(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
            if not size:
                raise ExtractError(f"{path}: macro {macro} has no SIZE")
            sizes[macro] = (float(size[1]), float(size[2]))
    return sizes


# LAYOUTS

def routes_only(gds, top, path):
    """The block's stream without its cells, which is all of it that OpenRCX sees."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise ExtractError(f"GDS: {gds}: {problem}") from None
    if not layout.has_cell(top):
        raise ExtractError(f"GDS: {gds} has no cell {top}")
    cell = layout.cell(top)
    for instance in list(cell.each_inst()):
        if not instance.cell.name.startswith(VIA_PREFIX):
            instance.delete()
    cell.flatten(-1, True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    path.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(path), options)
    return path


# MAGIC

def magic_script(gds, top, labels=None, dbu=1000):
    """Tcl for Magic: the layout flattened, labelled when labels are given, and extracted with coupling."""
    lines = ["gds readonly true", f"gds read {{{Path(gds).resolve()}}}", f"load {top}"]
    if labels is None:
        lines += [f"flatten {FLAT}", f"load {FLAT}"]
    else:
        # The stream labels only the ports, so each wire of a routed net is named here. A net whose
        # wires meet only in a cell pin is then one node still once the cells are taken away.
        lines += [f"flatten -nolabels {FLAT}", f"load {FLAT}"]
        for name, points in labels.items():
            for layer, x, y in points:
                lines += [f"box {x / dbu:.4f} {y / dbu:.4f} {x / dbu:.4f} {y / dbu:.4f}",
                          f"label {{{name}}} c {MAGIC_LAYERS[layer]}"]
    lines += ["extract do coupling", "extract do adjust", "extract all", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def labels_for(design, net, supplies):
    labels = {name: points for name, points in [*design.special.items(), *design.nets.items()]
              if points and LABEL_TEXT.fullmatch(name)}
    if net not in labels:
        raise ExtractError(f"net {net} has no route in the DEF that can carry a label")
    missing = sorted(name for name in design.special if name in supplies and name not in labels)
    if missing:
        raise ExtractError(f"supply nets without a route to label: {' '.join(missing)}")
    return labels


def run_magic(script, work):
    """(.ext path, seconds) of one Magic run in its own folder."""
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError("magic is not on the path")
    if not MAGICRC.is_file():
        raise ExtractError(f"Magic start-up file {MAGICRC} not found")
    work.mkdir(parents=True, exist_ok=True)
    ext = work / f"{FLAT}.ext"
    ext.unlink(missing_ok=True)
    (work / "qn_extract.tcl").write_text(script)
    log = work / "magic.log"
    start = time.monotonic()
    try:
        with log.open("w") as output:
            done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "qn_extract.tcl"],
                                  cwd=work, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic ran past {MAGIC_TIMEOUT} s, see {log}") from None
    seconds = time.monotonic() - start
    if done.returncode != 0:
        raise ExtractError(f"Magic exited with {done.returncode}, see {log}")
    if not ext.is_file():
        raise ExtractError(f"Magic wrote no {ext.name}, see {log}")
    return ext, seconds


# EXT

@dataclass
class Extraction:
    scale: float = None                              # fF per capacitance unit of the file
    ground: dict = field(default_factory=dict)       # node: fF to the substrate
    position: dict = field(default_factory=dict)     # node: (x, y) in microns
    coupling: list = field(default_factory=list)     # (node, node or None for the substrate, fF)
    aliases: dict = field(default_factory=dict)      # name: node
    substrate: str = None

    def node(self, name):
        while name in self.aliases:
            name = self.aliases[name]
        return name

    def names(self, node):
        return {node} | {name for name in self.aliases if self.node(name) == node}


def quoted(word):
    if len(word) < 2 or word[0] != '"' or word[-1] != '"':
        raise ValueError(f"{word} is not a quoted name")
    return word[1:-1]


def capacitance_of(word, scale):
    if scale is None:
        raise ValueError("a capacitance before the scale")
    value = float(word) * scale
    if not math.isfinite(value) or value < -ROUNDING:
        raise ValueError("not a capacitance")
    return max(value, 0.0)


def read_ext(path):
    """Nodes and capacitances of a flat Magic .ext file, every line read or refused."""
    text = read_text(path, ExtractError, "Magic extraction")
    result = Extraction()
    length = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] in EXT_SKIPPED:
            continue
        keyword = words[0]
        try:
            if keyword in EXT_HIERARCHY:
                raise ValueError(f"{keyword} in what should be a flat cell")
            elif keyword == "scale":
                if len(words) != 4 or result.scale is not None:
                    raise ValueError
                capacitance, length = float(words[2]), float(words[3])
                if not (0 < capacitance < math.inf and 0 < length < math.inf):
                    raise ValueError
                result.scale = capacitance / 1000
            elif keyword in ("node", "substrate"):
                # Pieces that carry one label are one node, as ext2spice joins them.
                name = quoted(words[1])
                if len(words) < 7:
                    raise ValueError
                result.ground[name] = result.ground.get(name, 0.0) + capacitance_of(words[3], result.scale)
                result.position.setdefault(name, (int(words[4]) * length / 100, int(words[5]) * length / 100))
                if keyword == "substrate":
                    if result.substrate is not None:
                        raise ValueError("a second substrate")
                    result.substrate = name
            elif keyword == "subcap" and len(words) == 3:
                result.coupling.append((quoted(words[1]), None, capacitance_of(words[2], result.scale)))
            elif keyword == "cap" and len(words) == 4:
                result.coupling.append((quoted(words[1]), quoted(words[2]), capacitance_of(words[3], result.scale)))
            elif keyword == "equiv" and len(words) == 3:
                first, second = result.node(quoted(words[1])), result.node(quoted(words[2]))
                if first != second:
                    result.aliases[second] = first
            elif keyword in ("cap", "subcap", "equiv"):
                raise ValueError(f"{len(words)} fields")
            else:
                raise ValueError(f"{keyword} is not read")
        except (IndexError, ValueError, TypeError) as problem:
            reason = f" ({problem})" if str(problem) and not isinstance(problem, IndexError) else ""
            raise ExtractError(f"{path}:{number}: cannot read {line.strip()[:80]!r}{reason}") from None
    if result.scale is None or not result.ground:
        raise ExtractError(f"{path}: no {'scale' if result.scale is None else 'node'}")
    return result


# ONE NET

@dataclass
class Side:
    neighbours: dict   # neighbour: fF
    coupling: float    # fF to other signal nets
    grounded: float    # fF to ground, supplies and wells, and the sinks' pins

    @property
    def ratio(self):
        total = self.coupling + self.grounded
        return self.coupling / total if total > 0 else 0.0


def magic_side(extraction, net, nets, supplies, pins):
    """Cc and C_net of the net's node, with the given sink pin capacitance added to C_net."""
    node = extraction.node(net)
    if node not in extraction.ground:
        raise ExtractError(f"Magic found no node for net {net}: its label did not land on metal")
    shorted = sorted((extraction.names(node) & ({*nets, *supplies})) - {net})
    if shorted:
        raise ExtractError(f"net {net} is one node with {' '.join(shorted)} in the Magic extraction")
    supply_nodes = {extraction.node(name) for name in supplies if extraction.node(name) in extraction.ground}
    grounded, neighbours = extraction.ground[node] + pins, {}
    for first, second, value in extraction.coupling:
        ends = [extraction.node(first), None if second is None else extraction.node(second)]
        if node not in ends:
            continue
        other = ends[1] if ends[0] == node else ends[0]
        if other == node:
            continue
        auto = AUTO_NAME.fullmatch(other or "")
        if other is None or other == extraction.substrate or other in supply_nodes \
                or (auto and auto[1] in WELL_PLANES):
            grounded += value
        else:
            neighbours[other] = neighbours.get(other, 0.0) + value
    return Side(neighbours, sum(neighbours.values()), grounded)


def spef_side(parasitics, row):
    neighbours = {}
    for first, second, value in parasitics.nets[row.net].coupling:
        nets = [parasitics.net_of(first), parasitics.net_of(second)]
        other = nets[1] if nets[0] == row.net else nets[0]
        if other not in parasitics.supplies:
            neighbours[other] = neighbours.get(other, 0.0) + value
    return Side(neighbours, row.coupling, row.grounded)


def describe(node, extraction, design, sizes):
    """A Magic node by its DEF net, else by the instance that holds its corner."""
    named = sorted(extraction.names(node) & set(design.nets))
    if named:
        return named[0]
    if node not in extraction.position:
        return node
    x, y = extraction.position[node]
    for placed in design.components:
        width, height = sizes.get(placed.master, (0, 0))
        if placed.orient in ("E", "W", "FE", "FW"):
            width, height = height, width
        left, bottom = placed.x / design.dbu, placed.y / design.dbu
        if left <= x < left + width and bottom <= y < bottom + height:
            return f"{node} in {placed.name}"
    return node


def own_coupling(config, pins, supplies, work):
    """{(cell, pin): fF} of each pin's coupling to the other nodes of its own cell, extracted alone."""
    pattern = config.get("library", {}).get("layout")
    if not pattern:
        raise ExtractError("the configuration names no cell layouts")
    found = {}
    for cell, pin in sorted(set(pins)):
        gds = Path(pattern.format(cell=cell))
        if not gds.is_file():
            raise ExtractError(f"cell layout {gds} not found")
        ext, _ = run_magic(magic_script(gds, cell), work / f"{cell}.{pin}")
        found[cell, pin] = magic_side(read_ext(ext), pin, set(), supplies, 0.0).coupling
    return found


# REPORT

COLUMNS = ("OpenRCX", "Magic, routes", "Magic, cells too")
WIDTH = 17


def report(net, top, row, sides, names, seconds, own, limit):
    keys = sorted({key for side in sides for key in side.neighbours},
                  key=lambda key: (-max(side.neighbours.get(key, 0.0) for side in sides), names.get(key, key)))
    shown = [key for key in keys if max(side.neighbours.get(key, 0.0) for side in sides) >= SHOWN]
    lines = [f"  {'neighbour':<34}" + "".join(f"{column:>{WIDTH}}" for column in COLUMNS)]
    for key in shown:
        lines.append(f"  {names.get(key, key):<34}" + "".join(
            f"{side.neighbours[key]:{WIDTH}.3f}" if key in side.neighbours else f"{'-':>{WIDTH}}" for side in sides))
    if len(keys) > len(shown):
        lines.append(f"  {len(keys) - len(shown)} more, each below {SHOWN} fF")
    for label, value, digits in (("Cc", "coupling", 3), ("C_net", "grounded", 3), ("ratio", "ratio", 4)):
        lines.append(f"  {label:<34}" + "".join(f"{getattr(side, value):{WIDTH}.{digits}f}" for side in sides))
    print(f"qn_extract: net {net} of {top}, load {' '.join(row.loads)}, sold ratio {limit:g}")
    print("\n".join(lines))
    inside = " and ".join(f"{cell} {pin} {value:.3f} fF" for (cell, pin), value in own.items())
    print(f"qn_extract: part of Magic's Cc with the cells is each cell's own coupling onto its pin, "
          f"extracted from the cell alone: {inside}")
    print(f"qn_extract: Magic took {seconds[0]:.1f} s on the routes and {seconds[1]:.1f} s with the cells")


def run(config_path, block, net, work):
    block, work = Path(block), Path(work)
    defs = sorted(block.glob("*.def"))
    if len(defs) != 1:
        raise ExtractError(f"{block}: {'no' if not defs else 'more than one'} DEF")
    stem = defs[0].with_suffix("")
    netlist_path, spef_path, gds = (stem.with_suffix(suffix) for suffix in (".v", ".spef", ".gds"))
    if not gds.is_file():
        raise ExtractError(f"GDS: {gds} not found")

    # OpenRCX, as the QN check reads it
    limit, output = qn_coupling.read_limit()
    try:
        config = read_merged(config_path)
    except ConfigError as problem:
        raise ExtractError(str(problem)) from None
    netlist = qn_coupling.read_netlist(netlist_path)
    drivers = qn_coupling.qn_nets(netlist, output)
    if net not in drivers:
        raise ExtractError(f"{net} is not a QN net of {netlist_path}: {' '.join(sorted(drivers))}")
    parasitics = qn_coupling.read_spef(spef_path)
    liberty = qn_coupling.Liberty(config)
    row = qn_coupling.measure(parasitics, netlist, liberty, net, drivers[net], spef_path)
    loads, _ = qn_coupling.sinks(netlist, liberty, net, drivers[net])
    pins = sum(capacitance for _, _, capacitance in loads)
    sides = [spef_side(parasitics, row)]

    # Magic on the routes alone, then on the whole stream
    design = read_def(defs[0])
    supplies = {*qn_coupling.SUPPLIES, *design.special}
    labels = labels_for(design, net, supplies)
    sizes = lef_sizes(lef_files(config))
    names, seconds = {}, []
    for folder, layout in (("routes", routes_only(gds, design.top, work / "routes" / "routes.gds")), ("cells", gds)):
        ext, took = run_magic(magic_script(layout, design.top, labels, design.dbu), work / folder)
        extraction = read_ext(ext)
        missing = sorted(name for name in supplies & set(labels) if extraction.node(name) not in extraction.ground)
        if missing:
            raise ExtractError(f"{ext}: the labels of {' '.join(missing)} did not land on metal")
        side = magic_side(extraction, net, design.nets, supplies, pins)
        names.update((node, describe(node, extraction, design, sizes)) for node in side.neighbours)
        sides.append(side)
        seconds.append(took)

    # each cell's own share, which its characterisation already holds
    ends = [drivers[net], *[(instance, pin) for instance, pin, _ in loads]]
    own = own_coupling(config, [(netlist.instances[instance][0], pin) for instance, pin in ends], supplies,
                       work / "masters")

    report(net, design.top, row, sides, names, seconds, own, limit)
    return sides


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/qn_extract.py",
                                     description="coupling of one QN net of a routed block: OpenRCX's SPEF "
                                                 "against Magic's extraction of the same routes")
    parser.add_argument("config", help="signoff configuration of the block")
    parser.add_argument("block", help="folder of the routed block with its DEF, GDS, SPEF and Verilog")
    parser.add_argument("net", help="a net that a kb_tspc_1 QN drives, such as q0a")
    parser.add_argument("--work", default="build/qn_extract", help="folder for Magic's scripts, logs and .ext files")
    args = parser.parse_args(argv)
    try:
        spef, routes, _ = run(args.config, args.block, args.net, args.work)
        same = agree(spef.coupling, routes.coupling)
    except (ExtractError, CouplingError, NetlistError, OSError) as error:
        print(f"qn_extract: ERROR {error}", file=sys.stderr)
        return 2
    except Exception:
        # Exit 1 means that the extractions disagree, so a crash must not fall through to it.
        traceback.print_exc()
        print("qn_extract: ERROR the comparison crashed", file=sys.stderr)
        return 2
    print(f"qn_extract: {'agree' if same else 'DISAGREE'}: Cc {spef.coupling:.3f} fF from OpenRCX and "
          f"{routes.coupling:.3f} fF from Magic on the same routes, {'within' if same else 'not within'} "
          f"a factor of {FACTOR:g}")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
