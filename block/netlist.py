import argparse
import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kobiasgen.cells import CellError, read_parameters  # noqa: E402
from kobiasgen.config import ConfigError, base_of, read_merged, read_ports  # noqa: E402
from kobiasgen.rules import load  # noqa: E402

SUPPLIES = ("VDD", "VSS", "VNW", "VPW")
# outputs drawn to take their cell's whole fan-out; the rest drive one load
HIGH_FANOUT_SHARE = 1 / 16


class NetlistError(Exception):
    pass


# READING

def read_config(path):
    try:
        return read_merged(path)
    except ConfigError as problem:
        raise NetlistError(str(problem)) from None


# CELLS

def logic_cells(config):
    """{cell: (inputs, outputs)} for every cell of the configuration that has signal ports, in its order."""
    library = config.get("library", {})
    supplies = {*SUPPLIES, *library.get("joined", [])}
    pattern = library.get("schematic", "cdl/{cell}.cdl")
    found = {}
    for cell in library.get("cells", []):
        try:
            ports = read_ports(pattern, cell)
        except ConfigError as problem:
            raise NetlistError(str(problem)) from None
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


def lef_macro(config, cell):
    """Text of the cell's MACRO in the configuration's LEF files, or None."""
    library = config.get("library", {})
    patterns = library.get("lef", [])
    patterns = [patterns] if isinstance(patterns, str) else patterns
    for pattern in (pattern for pattern in patterns if "{cell}" in pattern):
        path = Path(pattern.format(cell=cell))
        if path.exists():
            macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\b(.*?)^\s*END\s+{re.escape(cell)}\b", path.read_text(), re.M | re.S)
            if macro:
                return macro[1]
    return None


def lef_classes(config):
    """{cell: (LEF class, width in um)} for every cell of the configuration."""
    found = {}
    for cell in config.get("library", {}).get("cells", []):
        macro = lef_macro(config, cell)
        if macro is not None:
            kind = re.search(r"^\s*CLASS\s+([^;]+);", macro, re.M)
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY", macro, re.M)
            found[cell] = (" ".join(kind[1].split()) if kind else "CORE", float(size[1]) if size else 0.0)
    return found


def pin_centres(config, cell):
    """{pin: (x, y) in um of the middle of its shapes} of a cell, from its LEF."""
    macro = lef_macro(config, cell)
    if macro is None:
        raise NetlistError(f"{cell}: no LEF macro")
    centres = {}
    for pin, body in re.findall(r"^\s*PIN\s+(\w+)(.*?)^\s*END\s+\1\b", macro, re.M | re.S):
        rects = [[float(value) for value in rect] for rect in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", body)]
        if rects:
            xs = [x for rect in rects for x in rect[0::2]]
            ys = [y for rect in rects for y in rect[1::2]]
            centres[pin] = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    return centres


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

def settings(config, top, verilog_path, chain=(), qn_nets=(), filter_nets=()):
    """Tcl that block/flow.tcl sources: the block's files, the masters of its physical cells, the
    register's instances in data order, each group of them to be placed without a break, the
    nets that its flip-flops' QN drive and the nets from its filters to the flip-flops."""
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
    if chain:
        groups = [group if isinstance(group, str) else f"{{{' '.join(group)}}}" for group in chain]
        lines.append(f"set register_chain {{{' '.join(groups)}}}")
    if qn_nets:
        lines.append(f"set register_qn_nets {{{' '.join(qn_nets)}}}")
    if filter_nets:
        lines.append(f"set register_filter_nets {{{' '.join(filter_nets)}}}")

    # template lengths from the rule table
    R = load()
    for name in ("row_height", "site_width", "track_pitch", "rail_width", "bias_track_width"):
        lines.append(f"set {name} {R[name]}")
    for name in ("vpw_track", "vnw_track"):
        lines.append(f"set {name}_y {R[name] * R['track_pitch']}")
    return "\n".join(lines) + "\n"


# VERILOG

def parse_cells(texts, cells, registers=()):
    """{cell: (count, fan-out)} from CELL=COUNT:FANOUT, CELL the configuration's name or its base.
    Register cells take no random connections."""
    by_base = {base_of(cell): cell for cell in cells}
    found = {}
    for text in texts:
        match = re.fullmatch(r"(\w+)=(\d+):(\d+)", text)
        if not match:
            raise NetlistError(f"--cell {text!r} is not CELL=COUNT:FANOUT")
        name = match[1] if match[1] in cells else by_base.get(match[1])
        if name is None:
            raise NetlistError(f"--cell {match[1]}: not a logic cell of the configuration ({' '.join(cells)})")
        count, fanout = int(match[2]), int(match[3])
        if count < 1 or fanout < 1:
            raise NetlistError(f"--cell {text}: count and fan-out must be at least 1")
        found[name] = (count, fanout)
    missing = [cell for cell, (inputs, _) in cells.items() if inputs and cell not in found and cell not in registers]
    if missing:
        raise NetlistError(f"no --cell for {' '.join(missing)}, so the block would not use every logic cell")
    return found


def parse_register(text, cells):
    """(cell, stages, buffer, (data, clock, output), output cell or None) from
    CELL=STAGES:BUFFER[:OUTPUT]; the pins are the flip-flop's, from its parameter set."""
    match = re.fullmatch(r"(\w+)=(\d+):(\w+)(?::(\w+))?", text)
    if not match:
        raise NetlistError(f"--register {text!r} is not CELL=STAGES:BUFFER[:OUTPUT]")
    by_base = {base_of(cell): cell for cell in cells}
    names = [name for name in (match[1], match[3], match[4]) if name]
    found = [name if name in cells else by_base.get(name) for name in names]
    if None in found:
        raise NetlistError(f"--register {text}: {' and '.join(names)} must be logic cells of the configuration")
    cell, buffer, output_cell = found + [None] * (3 - len(found))
    pins = flip_flop_pins(cell, f"--register {text}")
    stages = int(match[2])
    if stages < 2:
        raise NetlistError(f"--register {text}: a shift register needs two stages at least")
    return cell, stages, buffer, pins, output_cell


def flip_flop_pins(cell, option):
    """(data, clock, output) pins of a flip-flop, from its parameter set."""
    try:
        ff = read_parameters(base_of(cell)).get("ff")
    except CellError as problem:
        raise NetlistError(str(problem)) from None
    if not ff:
        raise NetlistError(f"{option}: {cell} is no flip-flop")
    return ff["next_state"], ff["clocked_on"], ff["output"]


def chain_names(register):
    """Instances of the register in data order: its stages, then its output cell if any."""
    return [f"rs{stage}" for stage in range(register[1])] + (["ro"] if register[4] else [])


def register_qn_nets(register):
    """Nets from a stage's output to an instance of the register."""
    stages = register[1]
    return [f"r{stage}" for stage in range(stages - 1)] + ([f"r{stages - 1}"] if register[4] else [])


def register_verilog(register, cells):
    """Ports, instance lines and wires of a shift register clocked through the buffer, each output
    driving only the next stage's data input or, after the last stage, the output cell's input."""
    cell, stages, buffer, (data, clock, output), output_cell = register
    buffer_in, buffer_out = cells[buffer][0][0], cells[buffer][1][0]
    lines = [f"  {buffer} rb (.{buffer_in}(clk), .{buffer_out}(clk_tree));"]
    wires = ["clk_tree"]
    for stage, name in enumerate(chain_names(register)[:stages]):
        source = "rin" if stage == 0 else f"r{stage - 1}"
        target = "rout" if stage == stages - 1 and not output_cell else f"r{stage}"
        if target != "rout":
            wires.append(target)
        lines.append(f"  {cell} {name} (.{data}({source}), .{clock}(clk_tree), .{output}({target}));")
    if output_cell:
        (cell_in, *_), (cell_out, *_) = cells[output_cell]
        lines.append(f"  {output_cell} ro (.{cell_in}(r{stages - 1}), .{cell_out}(rout));")
    return ["clk", "rin"], ["rout"], wires, lines


# VOTED REGISTER

# flip-flops of a bit in placement order around the voter: a, b, voter, c
SLOTS = "abc"


def parse_voted(text, cells):
    """(cell, bits, buffer, (data, clock, output), voter, voter inputs of flip-flops a, b and c,
    filter or None) from CELL=BITS:BUFFER:VOTER[:FILTER]; the voter's inputs go to a, b and c in
    the order of its ports."""
    match = re.fullmatch(r"(\w+)=(\d+):(\w+):(\w+)(?::(\w+))?", text)
    if not match:
        raise NetlistError(f"--voted {text!r} is not CELL=BITS:BUFFER:VOTER[:FILTER]")
    by_base = {base_of(cell): cell for cell in cells}
    names = [name for name in (match[1], match[3], match[4], match[5]) if name]
    found = [name if name in cells else by_base.get(name) for name in names]
    if None in found:
        raise NetlistError(f"--voted {text}: {', '.join(names)} must be logic cells of the configuration")
    cell, buffer, voter, filter_cell = found + [None] * (4 - len(found))
    pins = flip_flop_pins(cell, f"--voted {text}")
    bits = int(match[2])
    if bits < 1:
        raise NetlistError(f"--voted {text}: a voted register needs one bit at least")
    if [len(ports) for ports in cells[buffer]] != [1, 1]:
        raise NetlistError(f"--voted {text}: {buffer} has not one input and one output")
    inputs, outputs = cells[voter]
    if len(inputs) != 3 or len(outputs) != 1:
        raise NetlistError(f"--voted {text}: {voter} has not three inputs and one output, as a voter has")
    if filter_cell and [len(ports) for ports in cells[filter_cell]] != [1, 1]:
        raise NetlistError(f"--voted {text}: {filter_cell} has not one input and one output, as a filter has")
    return cell, bits, buffer, pins, voter, tuple(inputs), filter_cell


def face_voter(voted, centres):
    """The voted register with each flip-flop on the voter input that suits its place, from the
    middles of the voter's pins in um. b, which abuts the voter on its left, takes the leftmost
    input. a lies beyond b, so its QN runs over b's pins and above b's QN, and takes the higher of
    the other two. c, on the voter's right, takes the last."""
    inputs = voted[5]
    missing = [pin for pin in inputs if pin not in centres]
    if missing:
        raise NetlistError(f"{voted[4]}: the LEF gives no shape for {' '.join(missing)}")
    left = min(inputs, key=lambda pin: centres[pin])
    high, low = sorted((pin for pin in inputs if pin != left), key=lambda pin: -centres[pin][1])
    return voted[:5] + ((high, left, low),) + voted[6:]


def voted_groups(voted):
    """Instances of each bit in placement order. The filter goes first, so that its output abuts
    a's data input and reaches b's one cell on."""
    return [([f"rf{bit}"] if voted[6] else []) + [f"rs{bit}a", f"rs{bit}b", f"rv{bit}", f"rs{bit}c"]
            for bit in range(voted[1])]


def voted_qn_nets(voted):
    return [f"q{bit}{slot}" for bit in range(voted[1]) for slot in SLOTS]


def voted_filter_nets(voted):
    """Nets from each bit's filter to its flip-flops' data inputs."""
    return [f"f{bit}" for bit in range(voted[1])] if voted[6] else []


def voted_verilog(voted, cells):
    """Ports, instance lines and wires of a register of voted bits clocked through the buffer. Each
    bit's flip-flops take the previous bit's vote, or port rin, through the bit's filter if there
    is one, and each QN drives one voter input."""
    cell, bits, buffer, (data, clock, output), voter, inputs, filter_cell = voted
    buffer_in, buffer_out = cells[buffer][0][0], cells[buffer][1][0]
    slot_of = dict(zip(inputs, SLOTS))
    lines = [f"  {buffer} rb (.{buffer_in}(clk), .{buffer_out}(clk_tree));"]
    wires = ["clk_tree"]
    for bit in range(bits):
        source = "rin" if bit == 0 else f"v{bit - 1}"
        vote = "rout" if bit == bits - 1 else f"v{bit}"
        if filter_cell:
            (filter_in,), (filter_out,) = cells[filter_cell]
            lines.append(f"  {filter_cell} rf{bit} (.{filter_in}({source}), .{filter_out}(f{bit}));")
            wires.append(f"f{bit}")
            source = f"f{bit}"
        flops = [f"  {cell} rs{bit}{slot} (.{data}({source}), .{clock}(clk_tree), .{output}(q{bit}{slot}));"
                 for slot in SLOTS]
        pins = [f".{pin}(q{bit}{slot_of[pin]})" for pin in cells[voter][0]] + [f".{cells[voter][1][0]}({vote})"]
        lines += flops[:2] + [f"  {voter} rv{bit} ({', '.join(pins)});"] + flops[2:]
        wires += [f"q{bit}{slot}" for slot in SLOTS] + ([] if vote == "rout" else [vote])
    return ["clk", "rin"], ["rout"], wires, lines


# RANDOM LOGIC

def random_block(cells, counts, inputs, seed):
    """[(cell, [driver of each input])] in order, a driver being a port number (int) or an
    earlier instance (its index as a str). Each instance's output gets a load target: its
    cell's fan-out for the first instance of the cell and for one in sixteen drawn, else one.
    Each input takes a driver drawn among the earlier outputs still short of their target,
    weighted by the loads still wanted, or a port once none is; the first inputs take each
    port in turn."""
    rng = random.Random(seed)
    kinds = [cell for cell, (count, _) in counts.items() for _ in range(count)]
    rng.shuffle(kinds)
    targets, loads, plan, seen = [], [], [], set()
    used_ports = 0
    for index, cell in enumerate(kinds):
        drivers = []
        for _ in cells[cell][0]:
            open_drivers = [other for other in range(index) if loads[other] < targets[other]]
            if used_ports < inputs or not open_drivers:
                drivers.append(used_ports % inputs)
                used_ports += 1
            else:
                other = rng.choices(open_drivers, [targets[other] - loads[other] for other in open_drivers])[0]
                loads[other] += 1
                drivers.append(str(other))
        fanout = counts[cell][1]
        first = cell not in seen
        seen.add(cell)
        targets.append(fanout if first or rng.random() < HIGH_FANOUT_SHARE else 1)
        loads.append(0)
        plan.append((cell, drivers))
    return plan


def fanouts(plan):
    """Loads of each instance's output."""
    loads = [0] * len(plan)
    for _, drivers in plan:
        for driver in drivers:
            if isinstance(driver, str):
                loads[int(driver)] += 1
    return loads


# MODULE

def verilog(top, cells, plan, inputs, register=None, voted=None):
    """Instance k drives wire nK, or port outK when nothing loads it. A cell with no input, such as
    a tie cell, drives a port of its own. The register, plain or voted, has ports of its own."""
    sources = [cell for cell, (cell_inputs, _) in cells.items() if not cell_inputs]
    loads = fanouts(plan)
    ports_in = [f"in{number}" for number in range(inputs)]
    driven = [f"n{index}" if loads[index] else f"out{index}" for index in range(len(plan))]
    ports_out = [net for net in driven if net.startswith("out")] + [f"{cell}_out" for cell in sources]
    register_in, register_out, register_wires, register_lines = \
        register_verilog(register, cells) if register else voted_verilog(voted, cells) if voted else ([], [], [], [])
    lines = [f"module {top} ({', '.join(ports_in + register_in + ports_out + register_out)});"]
    lines += [f"  input {port};" for port in ports_in + register_in]
    lines += [f"  output {port};" for port in ports_out + register_out]
    lines += [f"  wire {net};" for net in [net for net in driven if net.startswith("n")] + register_wires]
    lines += register_lines
    for index, (cell, drivers) in enumerate(plan):
        cell_inputs, cell_outputs = cells[cell]
        nets = [driven[int(driver)] if isinstance(driver, str) else ports_in[driver] for driver in drivers]
        pins = [f".{port}({net})" for port, net in zip(cell_inputs, nets)] + [f".{cell_outputs[0]}({driven[index]})"]
        lines.append(f"  {cell} u{index} ({', '.join(pins)});")
    for number, cell in enumerate(sources):
        lines.append(f"  {cell} t{number} (.{cells[cell][1][0]}({cell}_out));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/netlist.py",
                                     description="write the structural Verilog of a block of a configuration's logic cells")
    parser.add_argument("config", help="signoff configuration, such as signoff/central.toml")
    parser.add_argument("--top", required=True, help="module name of the block")
    parser.add_argument("--out", required=True, help="folder for TOP.v and settings.tcl")
    parser.add_argument("--cell", action="append", default=[], metavar="CELL=COUNT:FANOUT",
                        help="instances of a logic cell and the most loads on its output; every logic cell needs one")
    registers = parser.add_mutually_exclusive_group()
    registers.add_argument("--register", help="a shift register: CELL=STAGES:BUFFER[:OUTPUT], clocked through "
                                              "the buffer and driving its port through the output cell")
    registers.add_argument("--voted", help="a register of voted bits: CELL=BITS:BUFFER:VOTER[:FILTER], each bit "
                                           "three flip-flops whose QN drive one voter, all clocked through one "
                                           "buffer and each bit taking the previous bit's vote, through a filter "
                                           "of its own if one is named")
    parser.add_argument("--inputs", type=int, default=8, help="input ports")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    out = Path(args.out)
    netlist = out / f"{args.top}.v"
    try:
        if args.inputs < 1:
            raise NetlistError("--inputs must be at least 1")
        config = read_config(args.config)
        cells = logic_cells(config)
        register = parse_register(args.register, cells) if args.register else None
        voted = parse_voted(args.voted, cells) if args.voted else None
        if register:
            chain, qn_nets, filter_nets = chain_names(register), register_qn_nets(register), ()
            kept = [register[0]]
        elif voted:
            voted = face_voter(voted, pin_centres(config, voted[4]))
            chain, qn_nets, filter_nets = voted_groups(voted), voted_qn_nets(voted), voted_filter_nets(voted)
            kept = [cell for cell in (voted[0], voted[4], voted[6]) if cell]
        else:
            chain, qn_nets, filter_nets, kept = (), (), (), []
        counts = parse_cells(args.cell, cells, kept)
        plan = random_block(cells, counts, args.inputs, args.seed)
        tcl = settings(config, args.top, netlist, chain, qn_nets, filter_nets)
    except NetlistError as error:
        print(f"netlist: ERROR {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    netlist.write_text(verilog(args.top, cells, plan, args.inputs, register, voted))
    (out / "settings.tcl").write_text(tcl)
    loads = fanouts(plan)
    most = {cell: max(load for (kind, _), load in zip(plan, loads) if kind == cell) for cell in counts}
    if register:
        print(f"netlist: shift register of {register[1]} {register[0]} clocked through {register[2]}"
              + (f", output through {register[4]}" if register[4] else ""))
    if voted:
        print(f"netlist: {voted[1]} voted bits of three {voted[0]} and a {voted[4]} clocked through {voted[2]}"
              + (f", each behind a {voted[6]}" if voted[6] else "")
              + f"; flip-flops a, b and c on {', '.join(voted[5])}")
    print(f"netlist: {len(plan)} instances, seed {args.seed}, {loads.count(0)} outputs to ports; "
          f"largest fan-out {', '.join(f'{cell} {most[cell]}' for cell in counts)}: {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
