import argparse
import math
import os
import re
import sys
from pathlib import Path

from .calibration import CalibrationError, delta_of
from .cells import CellError, read_parameters
from .characterise import CharError, problem_lines, run_ngspice
from .config import ConfigError, base_of, pdk_root, read_config, style_of, voltages

SLEW_NS = 0.04          # input transition, 20 to 80 %
SLEW_SHARE = 0.6
LOAD_PF = 0.004         # X into a flip-flop's D and a short wire
START_NS = 0.2
SETTLE_NS = 1.0         # after the later of the input's last edge and AD's
BAND = 0.1              # of vdd: removed keeps X this near its rail, passed takes it this near the other
HALVINGS = 11
STEP_NS = 0.002
POLARITIES = ("high", "low")     # a pulse away from a low input, and one away from a high input
BOUNDS = ("removed", "passed")


def ramp_ns():
    return SLEW_NS / SLEW_SHARE


def stop_ns(element_ns, width_ns):
    return START_NS + width_ns + ramp_ns() + element_ns + SETTLE_NS


def deck_lines(cell, ports, rails, vdd, guess_ns, internal="xdut"):
    """Element delay, then for each polarity the widest removed and the narrowest passed pulse.

    The pulse is A's width at vdd/2. guess_ns bounds the search: every width above 3 guess_ns must
    pass, and every width under one input ramp must be removed, or the run fails.
    """
    ramp = ramp_ns()
    high = top_ns(guess_ns)
    lines = stimulus_lines(cell, ports, rails, vdd, high, internal)
    stop = stop_ns(guess_ns, high)
    half = vdd / 2
    lines += [".control", "set num_threads=1",
              "reset", f"tran {STEP_NS}n {stop:.4g}n 0 {STEP_NS}n",
              f"meas tran element_rise trig v(A_m) val={half} rise=1 targ v({internal}.AD) val={half} rise=1",
              f"meas tran element_fall trig v(A_m) val={half} fall=1 targ v({internal}.AD) val={half} fall=1",
              'echo "ELEMENT $&element_rise $&element_fall"']
    for polarity in POLARITIES:
        base, peak = (0, vdd) if polarity == "high" else (vdd, 0)
        lines += [f"alterparam base={base}", f"alterparam peak={peak}"]
        for bound in BOUNDS:
            lines += _bisection(polarity, bound, vdd, ramp, high, stop)
    lines.append(".endc")
    return lines


def stimulus_lines(cell, ports, rails, vdd, width_ns, internal="xdut"):
    """A pulse on A from base to peak and back, width_ns wide at vdd/2, each edge one input ramp."""
    ramp = ramp_ns()
    lines = [f".param base=0 peak={vdd} width={width_ns}n",
             f"Vin A_m 0 pwl(0 {{base}} {START_NS}n {{base}} {START_NS + ramp}n {{peak}} "
             f"{{{START_NS}n+width}} {{peak}} {{{START_NS + ramp}n+width}} {{base}})"]
    lines += [f"V{port.lower()}_m {port}_m 0 {value}" for port, value in rails.items()]
    lines += [f"{internal} {' '.join(f'{port}_m' for port in ports)} {cell}", f"Cload X_m 0 {LOAD_PF}p"]
    return lines


def _bisection(polarity, bound, vdd, ramp, high, stop):
    """Halve [ramp, high] on one criterion: X held within BAND of its rail (removed) or taken
    within BAND of the other rail (passed)."""
    if polarity == "high":
        measure, good = "max", {"removed": f"swing < {BAND * vdd:.6g}", "passed": f"swing > {(1 - BAND) * vdd:.6g}"}
    else:
        measure, good = "min", {"removed": f"swing > {(1 - BAND) * vdd:.6g}", "passed": f"swing < {BAND * vdd:.6g}"}
    # removed: the bound is the widest width that meets it; passed: the narrowest
    inside, outside = ("low", "high") if bound == "removed" else ("high", "low")
    # Bounds live in shell variables: each tran opens a new plot, and vectors stay behind in the old one.
    return [f"set low = {ramp}e-9", f"set high = {high}e-9",
            f"repeat {HALVINGS}",
            "let middle = ($low + $high) / 2",
            'set text = "$&middle"',
            "alterparam width = $text",
            "reset",
            f"tran {STEP_NS}n {stop:.4g}n 0 {STEP_NS}n",
            f"meas tran swing {measure} v(X_m) from={START_NS}n to={stop:.4g}n",
            f"if {good[bound]}", f'set {inside} = "$text"', "else", f'set {outside} = "$text"', "end",
            "end",
            f'echo "BOUND {polarity} {bound} $low $high"']


def top_ns(guess_ns):
    """Upper end of every search."""
    return 3 * guess_ns + 0.2


def parse(text, guess_ns):
    """Element delays and bounds in ps; a search that ends at either end of its range fails."""
    for line in problem_lines(text):
        raise CharError(f"ngspice: {line.strip()}")
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("ELEMENT", "BOUND"):
            continue
        try:
            if fields[0] == "ELEMENT" and len(fields) == 3:
                found["element"] = tuple(float(value) * 1e12 for value in fields[1:])
            elif fields[0] == "BOUND" and len(fields) == 5 and fields[1] in POLARITIES and fields[2] in BOUNDS:
                found[fields[1], fields[2]] = tuple(float(value) * 1e12 for value in fields[3:])
            else:
                raise ValueError
        except ValueError:
            raise CharError(f"unparsed line {line!r}") from None
    wanted = ["element"] + [(polarity, bound) for polarity in POLARITIES for bound in BOUNDS]
    missing = [str(key) for key in wanted if key not in found]
    if missing:
        raise CharError(f"not printed: {', '.join(missing)}")
    if any(not math.isfinite(value) for key in wanted for value in found[key]):
        raise CharError("a bound or delay is not finite")
    return widths(found, guess_ns)


def widths(found, guess_ns):
    """Figures in ps: element delays, the widest removed and narrowest passed pulse of each polarity,
    and the removal width, midway between the widest removed and the narrowest passed of either
    polarity, so that the ±10 % window about δ holds both with equal margin."""
    ramp, top = ramp_ns() * 1e3, top_ns(guess_ns) * 1e3
    result = {"element_rise_ps": found["element"][0], "element_fall_ps": found["element"][1]}
    for polarity in POLARITIES:
        removed = found[polarity, "removed"][0]
        passed = found[polarity, "passed"][1]
        if removed <= ramp * 1.001:
            raise CharError(f"{polarity} pulses: not even a pulse of one input ramp ({ramp:.1f} ps) is removed")
        if passed >= top * 0.999:
            raise CharError(f"{polarity} pulses: no pulse up to {top:.0f} ps passes")
        if removed > passed:
            raise CharError(f"{polarity} pulses: widest removed {removed:.1f} ps lies above narrowest passed "
                            f"{passed:.1f} ps")
        result[f"{polarity}_removed_ps"], result[f"{polarity}_passed_ps"] = removed, passed
    result["element_ps"] = (result["element_rise_ps"] + result["element_fall_ps"]) / 2
    result["removal_ps"] = (min(result[f"{polarity}_removed_ps"] for polarity in POLARITIES)
                            + max(result[f"{polarity}_passed_ps"] for polarity in POLARITIES)) / 2
    return result


# GUARD-GATE NODE
HOLD_WINDOW_NS = 200
HOLD_START_NS = 1.0


def forced(netlist_text, cell):
    """The cell's subcircuit as CELL_forced, with the guard gate's AD gates on an extra port AD_FORCED,
    so that A and AD can disagree for as long as a run lasts."""
    lines = netlist_text.splitlines()
    header = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(header) != 1:
        raise CharError(f"the netlist holds {len(header)} subcircuits {cell}")
    start = header[0]
    end = next((index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise CharError(f"subcircuit {cell} has no .ends")
    body, moved = [], 0
    for line in lines[start + 1:end]:
        fields = line.split()
        # Magic writes the schematic's net names in lower case
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[2].lower() == "ad":
            fields[2] = "AD_FORCED"
            moved += 1
            line = " ".join(fields)
        body.append(line)
    if moved != 2:
        raise CharError(f"{cell}: {moved} transistor gates on AD, where the guard gate has 2")
    return "\n".join([f"{lines[start].replace(cell, cell + '_forced', 1)} AD_FORCED", *body, lines[end]])


def hold_stimulus_lines(cell, ports, rails, internal="xdut"):
    """A steps from a0 to a1 while AD_FORCED stays at ad, on the forced copy of the cell."""
    lines = [".param a0=0 a1=0 ad=0",
             f"Vin A_m 0 pwl(0 {{a0}} {HOLD_START_NS}n {{a0}} {HOLD_START_NS + ramp_ns()}n {{a1}})",
             "Vad AD_m 0 {ad}"]
    lines += [f"V{port.lower()}_m {port}_m 0 {value}" for port, value in rails.items()]
    return lines + [f"{internal} {' '.join(f'{port}_m' for port in ports)} AD_m {cell}_forced",
                    f"Cload X_m 0 {LOAD_PF}p"]


def hold_lines(cell, ports, rails, vdd, internal="xdut"):
    """G left floating by A against a held AD: from G at 1 (A rises, AD stays low) and from G at 0
    (A falls, AD stays high), the time until G leaves BAND of its rail, or the window if it never does."""
    lines = hold_stimulus_lines(cell, ports, rails, internal) + [".control", "set num_threads=1"]
    step = HOLD_WINDOW_NS / 2000
    for name, a0, a1, ad, level, edge in (("g1", 0, vdd, 0, (1 - BAND) * vdd, "fall"),
                                          ("g0", vdd, 0, vdd, BAND * vdd, "rise")):
        lines += [f"alterparam a0={a0}", f"alterparam a1={a1}", f"alterparam ad={ad}", "reset",
                  f"tran {step:.4g}n {HOLD_WINDOW_NS}n 0 {step:.4g}n",
                  f"meas tran {name}_start find v({internal}.G) at={HOLD_START_NS}n",
                  f"meas tran {name}_extreme {'min' if edge == 'fall' else 'max'} v({internal}.G) "
                  f"from={HOLD_START_NS}n to={HOLD_WINDOW_NS}n",
                  f"if {name}_extreme {'<' if edge == 'fall' else '>'} {level:.6g}",
                  f"meas tran {name}_left when v({internal}.G)={level:.6g} {edge}=1",
                  f'echo "HOLD {name} $&{name}_start $&{name}_left"',
                  "else", f'echo "HOLD {name} $&{name}_start none"', "end"]
    lines.append(".endc")
    return lines


def parse_hold(text, vdd):
    """Hold time of G at 1 and at 0 in ns, measured from A's edge; G must start inside its band."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["HOLD"]:
            continue
        if len(fields) != 4 or fields[1] not in ("g1", "g0"):
            raise CharError(f"unparsed line {line!r}")
        try:
            start = float(fields[2])
        except ValueError:
            raise CharError(f"unparsed line {line!r}") from None
        left = None if fields[3] == "none" else fields[3]
        found[fields[1]] = (start, left)
    if set(found) != {"g1", "g0"}:
        raise CharError("G's hold at 1 and at 0 not printed")
    result = {}
    for name, (start, left) in found.items():
        rail = vdd if name == "g1" else 0.0
        if abs(start - rail) > BAND * vdd:
            raise CharError(f"G starts at {start:.3f} V, outside its band, before it floats")
        try:
            result[f"{name}_hold_ns"] = HOLD_WINDOW_NS - HOLD_START_NS if left is None else \
                float(left) * 1e9 - HOLD_START_NS
        except ValueError:
            raise CharError(f"G's {name} crossing {left!r} is not a number") from None
    return result


# RUNS
def guess_of(delta_ps):
    """A to AD delay in ns that bounds the searches of a filter of δ delta_ps."""
    return delta_ps * 1e-3


def run_filter(models, cell, ports, rails, vdd, guess_ns, folder, kit_root):
    """Widths of the bisection deck; models are the deck's model and netlist lines."""
    deck = models + deck_lines(cell, ports, rails, vdd, guess_ns) + [".end", ""]
    status, log = run_ngspice(Path(folder) / "filter", "\n".join(deck), kit_root)
    if status:
        raise CharError(f"{cell}: filter run: ngspice exit {status}")
    return parse(log, guess_ns)


def run_hold(models, netlist_text, cell, ports, rails, vdd, folder, kit_root):
    """Hold times of G; models are the deck's model lines, and the forced copy of the cell follows them."""
    deck = models + [forced(netlist_text, cell)] + hold_lines(cell, ports, rails, vdd) + [".end", ""]
    status, log = run_ngspice(Path(folder) / "hold", "\n".join(deck), kit_root)
    if status:
        raise CharError(f"{cell}: hold run: ngspice exit {status}")
    for line in problem_lines(log):
        raise CharError(f"{cell}: hold run: ngspice: {line.strip()}")
    return parse_hold(log, vdd)


# SIGNOFF BENCH
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharError(f"{', '.join(missing)} not set: this command runs as a signoff bench")
    return [os.environ[name] for name in names]


def subckt_ports(text, cell):
    """Ports of the netlist's one subcircuit of that name."""
    match = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if len(match) != 1:
        raise CharError(f"the netlist holds {len(match)} subcircuits {cell}")
    return match[0].split()


def figures(filtering, hold, delta_ps):
    """Figures printed for signoff, in ps and ns."""
    widest = min(filtering[f"{polarity}_removed_ps"] for polarity in POLARITIES)
    narrowest = max(filtering[f"{polarity}_passed_ps"] for polarity in POLARITIES)
    result = {"widest_removed_ps": widest, "narrowest_passed_ps": narrowest,
              "removal_ps": filtering["removal_ps"], "element_ps": filtering["element_ps"],
              "dead_band_ps": narrowest - widest}
    result.update({key: value for key, value in filtering.items() if key.startswith(POLARITIES)})
    result.update(hold)
    result["hold_share"] = min(hold.values()) / (delta_ps * 1e-3)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.filterbench",
                                     description="a kb_ggf cell's pulse filtering and guard-gate hold, as a signoff bench")
    parser.add_argument("config")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, corner = environment()
        config = read_config(args.config)
        if corner not in config["corners"]:
            raise CharError(f"corner {corner} is not in {args.config}")
        vdd = config["corners"][corner]["vdd"]
        rails = voltages(config, corner, style_of(args.cell))
        params = read_parameters(base_of(args.cell))
        delta = delta_of(base_of(args.cell), params)
        text = Path(netlist).read_text()
        ports = subckt_ports(text, args.cell)
        kit_root = pdk_root()
        models = [f"* {args.cell} at {corner}: written by python3 -m kobiasgen.filterbench", f".include {header}"]
        filtering = run_filter(models + [f".include {netlist}"], args.cell, ports, rails, vdd, guess_of(delta),
                               folder, kit_root)
        hold = run_hold(models, text, args.cell, ports, rails, vdd, folder, kit_root)
    except (CharError, ConfigError, CalibrationError, CellError, OSError) as error:
        print(f"filterbench: ERROR {error}", file=sys.stderr)
        return 1
    for name, value in figures(filtering, hold, delta).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
