import argparse
import math
import sys
from pathlib import Path

from .characterise import CharError, problem_lines, run_ngspice
from .config import ConfigError, base_of, pdk_root, read_config, style_of, voltages
from .ffcheck import FlipFlopCheckError, liberty_figures, ramp
from . import filterbench
from .filterbench import environment
from .sequential import pwl

FLIP_FLOP = "kb_tspc_1"
VOTER = "kb_maj3_1"
LOW_PHASE_NS = 10.0          # half period of a 50 MHz clock
SETTLE_NS = 0.5              # after the edge that ends the pulse under test
# Steps follow the truncation error with trtol tightened from 7 to 1, and at most 20 ps. Against
# fixed 1 ps steps this moved the width at which the voter first holds by under 1 ps at central
# ss_zb, in a fifteenth of the time.
STEP_NS = 0.001
MAX_STEP_NS = 0.02
FAST_SLEW_NS = 0.01          # clock edges outside the pulse under test
STORE_NS = 0.3               # the first clock rise, which stores the opposite value
DATA_DELAY_NS = 0.1          # D moves this long after that rise
PHASE_NS = 1.0               # clock phases beside the pulse under test
PHASES = ("high", "low")
FLIPS = ("fall", "rise")     # QN and the voter's output, from the stored value to the captured one
CASES = [f"{phase}_{flip}" for phase in PHASES for flip in FLIPS]


class VotedBitError(CharError):
    pass


# STIMULUS
def stimulus(phase, width, slew, captured, vdd):
    """PWL sources of the clock and D of one case, and the window (start, end) in ns over which
    the voter's output is judged.

    The first clock rise stores the opposite of `captured`, and D moves to `captured` while the
    clock is still high. The pulse under test follows with both its edges at slew: a high pulse
    of `width` after a wide low phase, or a low pulse of `width` before a wide high phase. The
    window opens SETTLE_NS after the edge that ends the pulse and closes LOW_PHASE_NS after the
    last clock fall.
    """
    fast, edge = ramp(FAST_SLEW_NS), ramp(slew)
    if width <= edge:
        raise VotedBitError(f"a {phase} pulse of {width * 1000:.1f} ps is no wider than its edges")
    low, high, ramps = (PHASE_NS, width, (fast, edge, edge)) if phase == "high" else \
        (width, PHASE_NS, (edge, edge, fast))
    fall = STORE_NS + PHASE_NS
    rise = fall + low
    end = rise + high
    points = [(0, 0)]
    for time, length, level in ((STORE_NS, fast, vdd), (fall, ramps[0], 0), (rise, ramps[1], vdd),
                                (end, ramps[2], 0)):
        points += [(time - length / 2, vdd - level), (time + length / 2, level)]
    swap = STORE_NS + DATA_DELAY_NS
    data = [(0, (1 - captured) * vdd), (swap, (1 - captured) * vdd), (swap + fast, captured * vdd)]
    ended = end if phase == "high" else rise
    return pwl(points), pwl(data), (ended + SETTLE_NS, end + LOW_PHASE_NS), end + ramps[2] / 2


# DECK
def deck_lines(header, netlist, cells, ports, rails, vdd, slew, widths):
    """Four voted bits, one a case: three flip-flops on one D and one clock into the voter, whose
    output drives D of a fourth flip-flop on the same clock. Each case prints the voter output's
    extreme over its window."""
    flip_flop, voter = cells
    lines = [f"* voted bit {flip_flop} into {voter}: written by python3 -m kobiasgen.votedbench",
             f".include {header}", f".include {netlist}", ".options reltol=1e-4 trtol=1"]
    lines += [f"V{port.lower()} {port.lower()} 0 {value:.6g}" for port, value in rails.items()]
    measures, stop = [], 0.0
    for name in CASES:
        phase, flip = name.split("_")
        # D at 1 stores QN at 0, so QN falls
        captured = 1 if flip == "fall" else 0
        clock, data, (start, end), fallen = stimulus(phase, widths[phase], slew, captured, vdd)
        lines += [f"Vclk_{name} clk_{name} 0 {clock}", f"Vd_{name} d_{name} 0 {data}"]
        for index in range(3):
            nodes = {"D": f"d_{name}", "CLK": f"clk_{name}", "QN": f"{'abc'[index]}_{name}"}
            lines.append(f"Xff{index}_{name} {_connect(ports[flip_flop], nodes, rails)} {flip_flop}")
        nodes = {"A": f"a_{name}", "B": f"b_{name}", "C": f"c_{name}", "X": f"x_{name}"}
        lines.append(f"Xvote_{name} {_connect(ports[voter], nodes, rails)} {voter}")
        nodes = {"D": f"x_{name}", "CLK": f"clk_{name}", "QN": f"next_{name}"}
        lines.append(f"Xnext_{name} {_connect(ports[flip_flop], nodes, rails)} {flip_flop}")
        extreme = "max" if captured else "min"
        measures += [f"meas tran f_{name} {extreme} v(x_{name}) from={start:.7g}n to={end:.7g}n",
                     f"meas tran l_{name} find v(x_{name}) at={fallen:.7g}n",
                     f"meas tran e_{name} find v(x_{name}) at={end:.7g}n"]
        stop = max(stop, end)
    lines += [".control", "set num_threads=1", f"tran {STEP_NS}n {stop + 0.01:.7g}n 0 {MAX_STEP_NS}n", *measures]
    lines += [f'echo "VOTED {name} $&f_{name} $&l_{name} $&e_{name}"' for name in CASES]
    lines += [".endc", ".end", ""]
    return lines


def _connect(ports, nodes, rails):
    """A subcircuit's ports in order: signals from nodes, supplies by their own names."""
    named = []
    for port in ports:
        if port.upper() in nodes:
            named.append(nodes[port.upper()])
        elif port.upper() in rails:
            named.append(port.lower())
        else:
            raise VotedBitError(f"port {port} is neither a signal of the voted bit nor a supply")
    return " ".join(named)


# FIGURES
def parse(log, vdd):
    """Share of vdd by which the voter's output stays clear of the wrong rail over each case's
    window, and the same at the clock's fall and at the window's end."""
    for line in problem_lines(log):
        raise VotedBitError(f"ngspice: {line.strip()}")
    extremes = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["VOTED"]:
            continue
        if len(fields) != 5 or fields[1] not in CASES or fields[1] in extremes:
            raise VotedBitError(f"unparsed line {line!r}")
        try:
            extremes[fields[1]] = [float(field) for field in fields[2:]]
        except ValueError:
            raise VotedBitError(f"garbled value in {line!r}") from None
        if not all(math.isfinite(value) for value in extremes[fields[1]]):
            raise VotedBitError(f"{fields[1]} is not finite")
    missing = [name for name in CASES if name not in extremes]
    if missing:
        raise VotedBitError(f"not printed: {', '.join(missing)}")
    # a falling case must end low, so its wrong rail is vdd
    shares = {name: [(vdd - value) / vdd if name.endswith("fall") else value / vdd for value in values]
              for name, values in extremes.items()}
    return ({name: values[0] for name, values in shares.items()},
            {name: (values[1], values[2]) for name, values in shares.items()})


def worst(shares):
    """(name, share) of the least share; the first name wins a tie."""
    if not shares:
        raise VotedBitError("no case to judge")
    name = min(shares, key=lambda key: shares[key])
    return name, shares[name]


def figures(found, widths):
    shares, levels = found
    result = {f"{name}_share": value for name, value in shares.items()}
    result.update({f"{name}_at_fall_share": fall for name, (fall, _) in levels.items()})
    result.update({f"{name}_at_end_share": end for name, (_, end) in levels.items()})
    for phase in PHASES:
        result[f"{phase}_share"] = worst({name: value for name, value in shares.items()
                                          if name.startswith(phase)})[1]
        result[f"{phase}_width_ps"] = widths[phase] * 1000
    result["least_share"] = worst(shares)[1]
    return result


# RUNS
def cells_of(config):
    """The flip-flop and the voter in the configuration's style."""
    found = []
    for base in (FLIP_FLOP, VOTER):
        names = [cell for cell in config["cells"] if base_of(cell) == base]
        if len(names) != 1:
            raise VotedBitError(f"{config['path']} holds {len(names)} cells {base}")
        found.append(names[0])
    return found


def subckt_ports(text, cell):
    try:
        return filterbench.subckt_ports(text, cell)
    except CharError as error:
        raise VotedBitError(f"{error}: the bench needs cell = [\"{FLIP_FLOP}\", \"{VOTER}\"] in the "
                            f"configuration's style") from None


def widths_of(config, corner, flip_flop, scale=1.0):
    """The Liberty's least high and low pulse of the corner (ns), times scale, and the clock
    transition they are given at."""
    libs = config["corners"][corner].get("lib")
    if not libs:
        raise VotedBitError(f"corner {corner} has no Liberty file, so no pulse width")
    try:
        found = liberty_figures(libs[0], flip_flop)
    except FlipFlopCheckError as error:
        raise VotedBitError(str(error)) from None
    return {phase: found[phase] * scale for phase in PHASES}, found["slew"]


def measure(config, corner, header, netlist, folder, kit_root, scale=1.0):
    """Figures of one corner. scale multiplies both Liberty widths, for tests only."""
    if corner not in config["corners"]:
        raise VotedBitError(f"corner {corner} is not in {config['path']}")
    cells = cells_of(config)
    text = Path(netlist).read_text()
    ports = {cell: subckt_ports(text, cell) for cell in cells}
    widths, slew = widths_of(config, corner, cells[0], scale)
    vdd = config["corners"][corner]["vdd"]
    rails = voltages(config, corner, style_of(cells[0]))
    lines = deck_lines(header, netlist, cells, ports, rails, vdd, slew, widths)
    status, log = run_ngspice(Path(folder) / "voted", "\n".join(lines), kit_root)
    if status:
        raise VotedBitError(f"ngspice exit {status}, see {folder}/voted/ngspice.log")
    try:
        return figures(parse(log, vdd), widths)
    except VotedBitError as error:
        raise VotedBitError(f"{error} (see {folder}/voted/ngspice.log)") from None


# SIGNOFF BENCH
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.votedbench",
                                     description="a voted bit at the Liberty's least clock pulses, as a signoff bench")
    parser.add_argument("config")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, corner = environment()
        values = measure(read_config(args.config), corner, Path(header).resolve(), Path(netlist).resolve(),
                         folder, pdk_root())
    except (CharError, ConfigError, OSError) as error:
        print(f"votedbench: ERROR {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
