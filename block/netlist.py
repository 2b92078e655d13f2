import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kobiasgen.config import ConfigError, read_merged  # noqa: E402
from kobiasgen.rules import load  # noqa: E402

SUPPLIES = ("VDD", "VSS", "VNW", "VPW")


class NetlistError(Exception):
    pass


# READING

def read_config(path):
    try:
        return read_merged(path)
    except ConfigError as problem:
        raise NetlistError(str(problem)) from None


def read_ports(path, cell):
    """[(port, direction)] of the cell's subcircuit, direction I, O or B as PININFO gives it."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{cell}: schematic {path} not found") from None
    header = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b(.*)$", text, re.M | re.I)
    if not header:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    ports = header[1].split()
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M | re.I)
    directions = dict(entry.split(":", 1) for entry in info[1].split()) if info else {}
    return [(port, directions.get(port, "B").upper()) for port in ports]


# CELLS

def logic_cells(config):
    """{cell: (inputs, outputs)} for every cell of the configuration that has signal ports, in its order."""
    library = config.get("library", {})
    supplies = {*SUPPLIES, *library.get("joined", [])}
    pattern = library.get("schematic", "cdl/{cell}.cdl")
    found = {}
    for cell in library.get("cells", []):
        ports = read_ports(pattern.format(cell=cell), cell)
        signals = [(port, direction) for port, direction in ports if port not in supplies]
        if not signals:
            continue
        inputs = [port for port, direction in signals if direction == "I"]
        outputs = [port for port, direction in signals if direction == "O"]
        if not outputs:
            raise NetlistError(f"{cell}: signal ports {' '.join(port for port, _ in signals)} hold no output")
        found[cell] = (inputs, outputs)
    if not found:
        raise NetlistError("the configuration lists no cell with signal ports")
    return found


def lef_classes(config):
    """{cell: (LEF class, width in um)} for every cell of the configuration."""
    library = config.get("library", {})
    patterns = library.get("lef", [])
    patterns = [patterns] if isinstance(patterns, str) else patterns
    found = {}
    for cell in library.get("cells", []):
        for pattern in (pattern for pattern in patterns if "{cell}" in pattern):
            path = Path(pattern.format(cell=cell))
            if not path.exists():
                continue
            macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\b(.*?)^\s*END\s+{re.escape(cell)}\b", path.read_text(), re.M | re.S)
            if macro:
                kind = re.search(r"^\s*CLASS\s+([^;]+);", macro[1], re.M)
                size = re.search(r"^\s*SIZE\s+(\S+)\s+BY", macro[1], re.M)
                found[cell] = (" ".join(kind[1].split()) if kind else "CORE", float(size[1]) if size else 0.0)
    return found


def lef_files(config):
    library = config.get("library", {})
    patterns = library.get("lef", [])
    patterns = [patterns] if isinstance(patterns, str) else patterns
    files = []
    # Shared files such as the site's come first, since a macro can name only a site already read.
    for pattern in sorted(patterns, key=lambda pattern: "{cell}" in pattern):
        names = [pattern.format(cell=cell) for cell in library.get("cells", [])] if "{cell}" in pattern else [pattern]
        files += [name for name in names if name not in files]
    missing = [name for name in files if not Path(name).exists()]
    if missing:
        raise NetlistError(f"LEF not found: {' '.join(missing)}")
    return files


# SETTINGS

def settings(config, top, verilog_path):
    """Tcl that block/flow.tcl sources: the block's files and the masters of its physical cells."""
    library = config.get("library", {})
    classes = lef_classes(config)
    fills = sorted((cell for cell, (kind, _) in classes.items() if kind == "CORE SPACER"), key=lambda cell: -classes[cell][1])
    tap = library.get("tap") or next((cell for cell, (kind, _) in classes.items() if kind == "CORE WELLTAP"), "")
    if not tap or not fills:
        raise NetlistError("the configuration needs a tap cell (library.tap) and at least one fill cell (LEF CLASS CORE SPACER)")
    supplies = [net for net in SUPPLIES if net in library.get("joined", ["VDD", "VSS"])]
    lines = [
        f"set block_top {top}",
        f"set block_verilog {verilog_path}",
        f"set block_lefs {{{' '.join(lef_files(config))}}}",
        f"set tap_master {tap}",
        f"set fill_masters {{{' '.join(fills)}}}",
        f"set supply_nets {{{' '.join(supplies)}}}",
    ]
    if library.get("endcap"):
        lines.append(f"set endcap_master {library['endcap']}")

    # template lengths from the rule table
    R = load()
    for name in ("row_height", "site_width", "track_pitch", "rail_width", "bias_track_width"):
        lines.append(f"set {name} {R[name]}")
    for name in ("vpw_track", "vnw_track"):
        lines.append(f"set {name}_y {R[name] * R['track_pitch']}")
    return "\n".join(lines) + "\n"


# VERILOG

def chains(cells, count, stages):
    """[[cell of each stage] for each chain], cycling through the cells that have inputs so that each is used."""
    names = [cell for cell, (inputs, _) in cells.items() if inputs]
    if not names:
        return []
    if count * stages < len(names):
        raise NetlistError(f"{count} chains of {stages} stages cannot hold all {len(names)} logic cells")
    return [[names[(chain * stages + stage) % len(names)] for stage in range(stages)] for chain in range(count)]


def verilog(top, cells, plan):
    """Each chain runs from port inK to port outK, every input of a stage on the net before it.
    A cell with no input, such as a tie cell, drives a port of its own."""
    sources = [cell for cell, (inputs, _) in cells.items() if not inputs]
    inputs = [f"in{chain}" for chain in range(len(plan))]
    outputs = [f"out{chain}" for chain in range(len(plan))] + [f"{cell}_out" for cell in sources]
    lines = [f"module {top} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {port};" for port in inputs] + [f"  output {port};" for port in outputs]
    wires, instances = [], []
    for chain, stages in enumerate(plan):
        net = inputs[chain]
        for stage, cell in enumerate(stages):
            cell_inputs, cell_outputs = cells[cell]
            last = stage == len(stages) - 1
            driven = outputs[chain] if last else f"n{chain}_{stage}"
            if not last:
                wires.append(driven)
            pins = [f".{port}({net})" for port in cell_inputs] + [f".{cell_outputs[0]}({driven})"]
            instances.append(f"  {cell} u{chain}_{stage} ({', '.join(pins)});")
            net = driven
    for number, cell in enumerate(sources):
        instances.append(f"  {cell} t{number} (.{cells[cell][1][0]}({cell}_out));")
    lines += [f"  wire {wire};" for wire in wires] + instances + ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/netlist.py",
                                     description="write the structural Verilog of a block of a configuration's logic cells")
    parser.add_argument("config", help="signoff configuration, such as signoff/central.toml")
    parser.add_argument("--top", required=True, help="module name of the block")
    parser.add_argument("--out", required=True, help="folder for TOP.v and settings.tcl")
    parser.add_argument("--chains", type=int, default=4)
    parser.add_argument("--stages", type=int, default=9)
    args = parser.parse_args(argv)
    out = Path(args.out)
    netlist = out / f"{args.top}.v"
    try:
        config = read_config(args.config)
        cells = logic_cells(config)
        plan = chains(cells, args.chains, args.stages)
        tcl = settings(config, args.top, netlist)
    except NetlistError as error:
        print(f"netlist: ERROR {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    netlist.write_text(verilog(args.top, cells, plan))
    (out / "settings.tcl").write_text(tcl)
    count = sum(map(len, plan)) + sum(not inputs for inputs, _ in cells.values())
    print(f"netlist: {count} instances of {' '.join(cells)} in {len(plan)} chains: {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
