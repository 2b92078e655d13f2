import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .cells import PARAMETERS, read_parameters
from .config import (ConfigError, base_of, liberty_corners, pdk_root, read_config, read_ports, style_of,
                     voltages)
from .logic import FunctionError, assignments, condition, names, read_function, side_states, timing_sense

# input transition (20 to 80 %), ns, and load per unit of drive, pF
SLEWS = [0.01, 0.04, 0.12, 0.35, 1.0]
LOADS = [0.001, 0.004, 0.012, 0.035, 0.1]
SETTLE_NS = 0.1              # after the input edge, before the window closes
STACK_SETTLE_NS = 0.3        # the same for a cell of several inputs, whose two stages take longer at ss
SETTLE_NS_PER_PF = 40.0      # per pF of load per unit of drive
START_NS = 0.1
REFERENCE_STEP_NS = 0.001    # the reference run: fixed steps and the earlier, longer settle
REFERENCE_SETTLE_NS = 0.5
STEP_SHARE = 0.1             # of the faster of input ramp and expected output transition
OUTPUT_NS = 0.005            # expected output transition: unloaded, share of the input
OUTPUT_SLEW_SHARE = 0.08     # transition, and per pF per unit of drive; all below the
OUTPUT_NS_PER_PF = 2.5       # fastest inverter edge at tt
STACK_OUTPUT_NS = 0.02       # a cell of several inputs: its first stage sharpens the input, so the
                             # output edge takes no share of the input transition
THRESHOLD = 0.5
SETTLED = 0.01               # of vdd: largest distance of the output from its rail where a window closes
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ["ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi", "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi"]


class CharError(Exception):
    pass


# A failed gmin stepping, or a singular matrix in the direct solution of an operating point, is
# only a warning when a gmin stepping of the same operating point completes within the next few
# lines; ngspice then reports no error of its own.
PROBLEM = re.compile(r"\berror\b|failed|no such vector|singular|timestep too small", re.I)
RECOVERED = re.compile(r"Warning: (Dynamic|True) gmin stepping failed|Warning: singular matrix")
RECOVERY_LINES = 4


def problem_lines(text):
    """Lines of an ngspice log that void a run."""
    lines = text.splitlines()
    return [line for index, line in enumerate(lines) if PROBLEM.search(line)
            and not (RECOVERED.search(line)
                     and any("stepping completed" in later for later in lines[index + 1:index + 1 + RECOVERY_LINES]))]


# CELLS

@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    sides: list              # levels of the other inputs under which pin alone decides the output


@dataclass(frozen=True)
class Logic:
    output: str
    function: str            # the output's Liberty function
    inputs: list
    arcs: list
    params: dict

    @property
    def stacked(self):
        return len(self.inputs) > 1

    @property
    def delay(self):
        return own_delay(self.params)


def read_logic(cell, text, params):
    """The arcs of a combinational function; a function that is not unate in every input is refused."""
    try:
        output, function, tree = read_function(text)
        inputs = names(tree)
        arcs = [Arc(pin, timing_sense(tree, pin, inputs), side_states(tree, pin, inputs)) for pin in inputs]
    except FunctionError as error:
        raise CharError(f"{cell}: {error}") from None
    for arc in arcs:
        if arc.sense == "non_unate":
            raise CharError(f"{cell}: function {text!r} is not unate in {arc.pin}, and non-unate combinational "
                            "functions are not supported yet")
    return Logic(output, function, inputs, arcs, params)


def logic_of(cell, folder=PARAMETERS):
    """Output, function and arcs of a combinational cell, or None for a cell with no logic."""
    params = read_parameters(base_of(cell), folder)
    if "function" not in params:
        return None
    return read_logic(cell, params["function"], params)


def with_ports(cell, logic, ports):
    """The logic with its inputs in the schematic's order, which must hold every pin of the function."""
    inputs = [port for port, direction in ports if direction == "I"]
    outputs = [port for port, direction in ports if direction == "O"]
    missing = [pin for pin in logic.inputs if pin not in inputs]
    unused = [pin for pin in inputs if pin not in logic.inputs]
    if missing:
        raise CharError(f"{cell}: the schematic has no input pin {', '.join(missing)} of function {logic.function!r}")
    if unused:
        raise CharError(f"{cell}: input pin {', '.join(unused)} does not appear in function {logic.function!r}")
    if outputs != [logic.output]:
        raise CharError(f"{cell}: the schematic's outputs {' '.join(outputs) or 'none'} are not the function's "
                        f"{logic.output}")
    arcs = {arc.pin: arc for arc in logic.arcs}
    return Logic(logic.output, logic.function, inputs, [arcs[pin] for pin in inputs], logic.params)


def lef_area(cell, lef_folder="lef"):
    path = Path(lef_folder) / f"{cell}.lef"
    if not path.is_file():
        raise CharError(f"{path} not found")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# DECK

def grid(params):
    drive = params.get("fingers", 1)
    return SLEWS, [load * drive for load in LOADS], drive


def all_points(slews, loads):
    return [(i, j) for i in range(len(slews)) for j in range(len(loads))]


def own_delay(params):
    """delay_ns of a cell whose output follows its input only after a long inner path (a delay
    element), which every window waits on top of its settle."""
    value = params.get("delay_ns", 0.0)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise CharError(f"delay_ns {value!r} is not a time in ns")
    return float(value)


def edges(slew, load, drive, reference=False, stacked=False, delay=0.0):
    """Input edge times in ns: rise starts, fall starts, end of run.

    The reference run of a cell of several inputs keeps its settle: the nodes inside its stacks go on
    charging, so its energy grows with the window, 1 to 2 % for each doubling.
    """
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    settle = STACK_SETTLE_NS if stacked else REFERENCE_SETTLE_NS if reference else SETTLE_NS
    settle += SETTLE_NS_PER_PF * load / drive + delay
    rise = START_NS
    fall = rise + ramp + settle
    return rise, fall, fall + ramp + settle, ramp


def largest_step(slew, load, drive, stacked=False, inner=False):
    """Largest time step in ns, a share of the faster of the input ramp and the expected output edge.

    A cell of several inputs, or one with an inner path of its own (delay_ns), drives its output
    through stages that sharpen the input, so the output edge takes no share of the input
    transition.
    """
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    unloaded = STACK_OUTPUT_NS if stacked or inner else OUTPUT_NS + OUTPUT_SLEW_SHARE * slew
    expected = unloaded + OUTPUT_NS_PER_PF * load / drive
    return STEP_SHARE * min(ramp, expected)


def deck_header(cell, corner, netlist, kit_root):
    return [
        f"* {cell} at {corner['name']}: written by python3 -m kobiasgen.characterise",
        f".lib {kit_root}/{MODELS} mos_{corner['process']}",
        f".include {netlist}",
        f".temp {corner['temp']}",
        ".options reltol=1e-4",
    ]


def deck(cell, corner, netlist, logic, ports, kit_root, voltages, points=None, reference=False):
    vdd = corner["vdd"]
    span = SLEW_HIGH - SLEW_LOW
    slews, loads, drive = grid(logic.params)
    output = logic.output
    levels = "".join(f" lo_{pin}=0 hi_{pin}=0" for pin in logic.inputs)
    lines = deck_header(cell, corner, netlist, kit_root) + [f".param tslew=10p cload=1f trise=100p tfall=1n{levels}"]

    # DUT
    # Each input follows its own levels: 0 to vdd and back on the pin under test, a constant on the
    # others. A series source of 0 V on each lets op hold the input high for the leakage states.
    for pin in logic.inputs:
        lines += [
            f"Vin_{pin} {pin}_in 0 pwl(0 {{lo_{pin}}} {{trise}} {{lo_{pin}}} {{trise+tslew/{span:g}}} {{hi_{pin}}} "
            f"{{tfall}} {{hi_{pin}}} {{tfall+tslew/{span:g}}} {{lo_{pin}}})",
            f"Vbias_{pin} {pin}_m {pin}_in 0",
        ]
    for port, value in voltages.items():
        lines.append(f"V{port.lower()}_m {port}_m 0 {value}")
    lines.append(f"Xm {' '.join(f'{port}_m' for port in ports)} {cell}")
    lines.append(f"Cload {output}_m 0 {{cload}}")

    # CHARGE METERS
    # Supply energy and input charge are integrated by the simulator on capacitors of 1 pF, so
    # they follow its own integration at every step. meas integ on the currents drifts with the
    # step size (0.4 fJ on a 150 fJ edge at 1 ps), which a 1 % internal energy cannot afford.
    # Each tran starts the meters at 0 V: meas keeps only 7 digits, and the leakage that the
    # operating point drives into the 1 T resistors would put them near 1e4 V.
    lines += [f"Fe_{port.lower()}_m 0 energy_meter v{port.lower()}_m {-value}"
              for port, value in voltages.items() if value]
    lines += ["Ce_m energy_meter 0 1p", "Re_m energy_meter 0 1T"]
    for pin in logic.inputs:
        lines += [f"Fq_{pin} 0 charge_{pin} vin_{pin} 1", f"Cq_{pin} charge_{pin} 0 1p", f"Rq_{pin} charge_{pin} 0 1T"]
    lines.append(".ic v(energy_meter)=0" + "".join(f" v(charge_{pin})=0" for pin in logic.inputs))

    # ARCS
    lines += [".control", "set num_threads=1"]
    for arc in logic.arcs:
        lines += [f"alterparam lo_{arc.pin}=0", f"alterparam hi_{arc.pin}={vdd}"]
        if len(arc.sides) > 1:
            lines += selection(arc, logic, slews, loads, drive, vdd, reference)
        else:
            lines += held(arc.sides[0], vdd)
        for i, j in points or all_points(slews, loads):
            lines += point_lines(arc, logic, i, j, slews[i], loads[j], drive, vdd, reference)

    # LEAKAGE
    # Every input combination, each input held by its series source; a high input counts the gate
    # leakage that it draws from its driver.
    supply_power = " + ".join(f"{value}*i(v{port.lower()}_m)" for port, value in voltages.items() if value)
    if logic.stacked:
        lines += [f"alterparam lo_{pin}=0" for pin in logic.inputs] + ["reset"]
    previous = {pin: 0 for pin in logic.inputs}
    for number, levels in enumerate(assignments(logic.inputs)):
        lines += [f"alter vbias_{pin} dc={vdd if levels[pin] else 0}" for pin in logic.inputs
                  if levels[pin] != previous[pin]]
        inputs = "".join(f" + {vdd}*i(vin_{pin})" for pin in logic.inputs if levels[pin])
        lines += ["op", f"let leak_l{number} = -({supply_power}{inputs})", f'echo "LEAK l{number} $&leak_l{number}"']
        previous = levels
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def held(side, vdd):
    return [f"alterparam {kind}_{pin}={vdd if level else 0}" for pin, level in side.items() for kind in ("lo", "hi")]


def point_run(slew, load, drive, reference, stacked, stop=None, delay=0.0):
    rise, fall, end, _ = edges(slew, load, drive, reference, stacked, delay)
    step = REFERENCE_STEP_NS if reference else largest_step(slew, load, drive, stacked, delay > 0)
    return [f"alterparam tslew={slew}n", f"alterparam cload={load}p",
            f"alterparam trise={rise}n", f"alterparam tfall={fall}n",
            "reset",
            f"tran {step:.6g}n {(stop or end) + step:.6g}n 0 {step:.6g}n"]


def meter_lines(arc, logic, times, windows):
    """Each meter read at the given times, and its change over each window between them."""
    meters = [("energy", "energy_meter"), ("charge", f"charge_{arc.pin}")]
    meters += [(f"side_{pin.lower()}", f"charge_{pin}") for pin in logic.inputs if pin != arc.pin]
    lines = []
    for name, node in meters:
        lines += [f"meas tran {name}_at_{k} find v({node}) at={time}n" for k, time in enumerate(times)]
        lines += [f"let {name}_{window} = 1p * ({name}_at_{k + 1} - {name}_at_{k})" for k, window in enumerate(windows)]
    return lines


def echoes(arc, i, j, names):
    return [f'echo "POINT {arc.pin} {i} {j} {name} $&{name.lower()}"' for name in names]


def point_lines(arc, logic, i, j, slew, load, drive, vdd, reference):
    """Runs, measures and echoes of one table point of an arc.

    A cell of one input takes both input edges in one run. A cell of several inputs takes each edge
    in a run of its own from the operating point, because the nodes inside its series stacks go on
    charging for nanoseconds after an edge, so that an edge soon after another comes out faster than
    one from rest.
    """
    delay = logic.delay
    rise, fall, end, _ = edges(slew, load, drive, reference, logic.stacked, delay)
    half, low, high = THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    a, y = f"v({arc.pin}_m)", f"v({logic.output}_m)"
    transitions = {"fall": f"out_fall_tran trig {y} val={high} fall=1 targ {y} val={low} fall=1",
                   "rise": f"out_rise_tran trig {y} val={low} rise=1 targ {y} val={high} rise=1"}
    if not logic.stacked:
        return point_run(slew, load, drive, reference, logic.stacked, delay=delay) + [
            f"meas tran in_rise trig {a} val={half} rise=1 targ {y} val={half} cross=1",
            f"meas tran in_fall trig {a} val={half} fall=1 targ {y} val={half} cross=2",
            f"meas tran {transitions['fall']}",
            f"meas tran {transitions['rise']}",
            f"meas tran first_out find {y} at={rise}n",
            f"meas tran end_out_1 find {y} at={fall}n",
            f"meas tran end_out_2 find {y} at={end}n",
        ] + meter_lines(arc, logic, (rise, fall, end), (1, 2)) + echoes(arc, i, j, measures(arc, logic))

    # output edge after the input rises, then after it falls, each from rest
    positive = arc.sense == "positive_unate"
    lines = []
    for window, edge, start, level in ((1, "rise", 0, vdd), (2, "fall", vdd, 0)):
        output = "rise" if (edge == "rise") == positive else "fall"
        lines += [f"alterparam lo_{arc.pin}={start}", f"alterparam hi_{arc.pin}={level}"]
        lines += point_run(slew, load, drive, reference, logic.stacked, stop=fall, delay=delay)
        lines += [f"meas tran in_{edge} trig {a} val={half} {edge}=1 targ {y} val={half} cross=1",
                  f"meas tran {transitions[output]}", f"meas tran end_out_{window} find {y} at={fall}n"]
        names = [f"in_{edge}", f"out_{output}_tran"]
        if window == 1:
            lines.append(f"meas tran first_out find {y} at={rise}n")
            names.append("first_out")
        names += [name for name in measures(arc, logic) if name.endswith(f"_{window}")]
        lines += meter_lines(arc, logic, (rise, fall), (window,)) + echoes(arc, i, j, names)
    return lines


def selection(arc, logic, slews, loads, drive, vdd, reference):
    """Lines that run the middle point at each side state, each edge from rest, and hold the inputs at
    the slowest.

    The deck compares the delays as echoed, six digits, so that the record's own choice from the
    echoed values (slowest) cannot differ from the deck's where two states come out equal.
    """
    i, j = (len(slews) - 1) // 2, (len(loads) - 1) // 2
    delay = logic.delay
    _, fall, _, _ = edges(slews[i], loads[j], drive, reference, logic.stacked, delay)
    half = THRESHOLD * vdd
    a, y = f"v({arc.pin}_m)", f"v({logic.output}_m)"
    lines = ["set slowest = 0", "set longest = 0"]
    for number, side in enumerate(arc.sides):
        lines += held(side, vdd)
        for edge, start, level in (("rise", 0, vdd), ("fall", vdd, 0)):
            lines += [f"alterparam lo_{arc.pin}={start}", f"alterparam hi_{arc.pin}={level}"]
            lines += point_run(slews[i], loads[j], drive, reference, logic.stacked, stop=fall, delay=delay)
            lines += [f"meas tran side_{edge} trig {a} val={half} {edge}=1 targ {y} val={half} cross=1",
                      f'set after_{edge} = "$&side_{edge}"']
        lines += [f'echo "SIDE {arc.pin} {number} $after_rise $after_fall"',
                  "set worse = $after_rise",
                  "if $after_fall > $worse", "set worse = $after_fall", "end",
                  "if $worse > $longest", "set longest = $worse", f"set slowest = {number}", "end"]
    for number, side in enumerate(arc.sides):
        lines += [f"if $slowest = {number}", *held(side, vdd), "end"]
    lines.append(f'echo "CHOSEN {arc.pin} $slowest"')
    return lines


# RESULTS
MEASURES = ("in_rise", "in_fall", "out_fall_tran", "out_rise_tran", "energy_1", "energy_2",
            "charge_1", "charge_2", "first_out", "end_out_1", "end_out_2")


def measures(arc, logic):
    """Names printed at each point of an arc: MEASURES and the charge of each held input in both windows."""
    return MEASURES + tuple(f"side_{pin}_{k}" for pin in logic.inputs if pin != arc.pin for k in (1, 2))


def slowest(delays):
    """Index of the side state whose worse edge is slowest, the first of equals, from (after rise, after fall)."""
    chosen = 0
    for number, pair in enumerate(delays):
        if max(pair) > max(delays[chosen]):
            chosen = number
    return chosen


def parse(text, points, logic):
    """Measured values by (pin, i, j, name), leakage by input state, and the side state of each arc as
    (index, middle delays); any error or gap fails."""
    for line in problem_lines(text):
        raise CharError(f"ngspice: {line.strip()}")
    values, leakage, delays, chosen = {}, {}, {}, {}
    fields_of = {"POINT": 6, "LEAK": 3, "SIDE": 5, "CHOSEN": 3}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in fields_of:
            continue
        if len(fields) != fields_of[fields[0]]:
            raise CharError(f"unparsed line {line!r}")
        try:
            if fields[0] == "POINT":
                values[(fields[1], int(fields[2]), int(fields[3]), fields[4])] = float(fields[5])
            elif fields[0] == "LEAK":
                leakage[fields[1]] = float(fields[2])
            elif fields[0] == "SIDE":
                delays.setdefault(fields[1], {})[int(fields[2])] = (float(fields[3]), float(fields[4]))
            else:
                chosen[fields[1]] = int(fields[2])
        except ValueError:
            raise CharError(f"garbled value in {line!r}") from None
    missing = [(arc.pin, i, j, name) for arc in logic.arcs for i, j in points for name in measures(arc, logic)
               if (arc.pin, i, j, name) not in values]
    if missing:
        raise CharError(f"{len(missing)} measurements missing, first {missing[0]}")
    if set(leakage) != {f"l{number}" for number in range(2 ** len(logic.inputs))}:
        raise CharError(f"leakage of the {2 ** len(logic.inputs)} input states not printed")
    numbers = list(values.values()) + list(leakage.values()) + [value for pin in delays.values()
                                                                for pair in pin.values() for value in pair]
    if any(not math.isfinite(value) for value in numbers):
        raise CharError("a measurement is not finite")

    # side states
    sides = {}
    for arc in logic.arcs:
        if len(arc.sides) == 1:
            sides[arc.pin] = (0, [])
            continue
        found = delays.get(arc.pin, {})
        if sorted(found) != list(range(len(arc.sides))) or arc.pin not in chosen:
            raise CharError(f"pin {arc.pin}: the middle point at its {len(arc.sides)} side states and the choice "
                            "not printed")
        middle = [found[number] for number in range(len(arc.sides))]
        if chosen[arc.pin] != slowest(middle):
            deck_choice, ours = (condition(arc.sides[number], logic.inputs) if number < len(arc.sides) else "none"
                                 for number in (chosen[arc.pin], slowest(middle)))
            raise CharError(f"pin {arc.pin}: the deck held {deck_choice}, but {ours} is the slowest side state")
        sides[arc.pin] = (chosen[arc.pin], middle)
    return values, leakage, sides


def state_name(levels, inputs):
    """Name of an input state in the deck's leakage lines, its levels read as a binary number."""
    return "l" + str(int("".join(str(levels[pin]) for pin in inputs), 2))


def point_entries(values, leakage, logic, arc, side, i, j, slew, load, drive, vdd, reference=False):
    """Table entries of one point in ns and pJ, and the input capacitance of each edge in pF.

    Internal energy of an edge is the mean of the energy drawn from the supplies and the energy
    delivered to ground, less half the load's C vdd^2 and less leakage. An input held at vdd counts as
    a supply and one held at 0 as ground. By charge conservation that is the supplies' energy, plus
    that drawn through the inputs held at vdd, plus half of vdd times the charge into the switching
    input, less C vdd^2 where the output rises.
    """
    get = lambda name: values[(arc.pin, i, j, name)]
    rise, fall, end, _ = edges(slew, load, drive, reference, logic.stacked, logic.delay)
    low_start = get("first_out") < THRESHOLD * vdd
    # output edge after the input rises, then after it falls
    if (arc.sense == "negative_unate") != (not low_start):
        raise CharError(f"pin {arc.pin} point {i},{j}: output starts {'low' if low_start else 'high'}, "
                        f"against a {arc.sense} arc")
    for window, rail in ((1, vdd if low_start else 0.0), (2, 0.0 if low_start else vdd)):
        if abs(get(f"end_out_{window}") - rail) > SETTLED * vdd:
            raise CharError(f"pin {arc.pin} point {i},{j}: the output is at {get(f'end_out_{window}'):.4g} V where "
                            f"window {window} closes, more than {SETTLED:.0%} of vdd from its rail")
    high = leakage[state_name({**side, arc.pin: 1}, logic.inputs)]
    low = leakage[state_name({**side, arc.pin: 0}, logic.inputs)]

    def drawn(window):
        return sum(vdd * get(f"side_{pin}_{window}") for pin, level in side.items() if level)

    first = get("energy_1") - drawn(1) - high * (fall - rise) * 1e-9 - 0.5 * vdd * get("charge_1")
    second = get("energy_2") - drawn(2) - low * (end - fall) * 1e-9 - 0.5 * vdd * get("charge_2")
    load_energy = load * 1e-12 * vdd * vdd
    entries = {"fall_transition": get("out_fall_tran"), "rise_transition": get("out_rise_tran")}
    if arc.sense == "negative_unate":
        entries.update(cell_fall=get("in_rise"), cell_rise=get("in_fall"),
                       fall_power=first, rise_power=second - load_energy)
    else:
        entries.update(cell_rise=get("in_rise"), cell_fall=get("in_fall"),
                       rise_power=first - load_energy, fall_power=second)
    for name in DELAYS:
        entries[name] *= 1e9
        if entries[name] <= 0:
            raise CharError(f"pin {arc.pin} point {i},{j}: {name} is not positive")
    for name in ("rise_power", "fall_power"):
        entries[name] *= 1e12
    entries["rise_capacitance"] = -get("charge_1") / vdd * 1e12
    entries["fall_capacitance"] = get("charge_2") / vdd * 1e12
    if entries["rise_capacitance"] <= 0 or entries["fall_capacitance"] <= 0:
        raise CharError(f"pin {arc.pin}: input charge has the wrong sign: the input source is not what drives the pin")
    return entries


DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLES = DELAYS + ("rise_power", "fall_power")


def tables(values, leakage, logic, arc, side, slews, loads, drive, vdd):
    """Liberty tables of one arc in ns, pF and pJ, and the median input capacitance of each edge."""
    result = {name: [[0.0] * len(loads) for _ in slews] for name in TABLES}
    rise_caps, fall_caps = [], []
    for i, j in all_points(slews, loads):
        entries = point_entries(values, leakage, logic, arc, side, i, j, slews[i], loads[j], drive, vdd)
        for name in TABLES:
            result[name][i][j] = entries[name]
        rise_caps.append(entries["rise_capacitance"])
        fall_caps.append(entries["fall_capacitance"])
    return result, sorted(rise_caps)[len(rise_caps) // 2], sorted(fall_caps)[len(fall_caps) // 2]


def leakage_states(inputs, leakage):
    """Leakage in pW, each state named by the input levels that were applied."""
    return [{"when": condition(levels, inputs), "value": leakage[state_name(levels, inputs)] * 1e12}
            for levels in assignments(inputs)]


def output_edges(arc, pair):
    """cell_rise and cell_fall in ns from the delays after the input's rise and fall in s."""
    after_rise, after_fall = (delay * 1e9 for delay in pair)
    if arc.sense == "negative_unate":
        return {"cell_rise": after_fall, "cell_fall": after_rise}
    return {"cell_rise": after_rise, "cell_fall": after_fall}


# RUN

def cores():
    """Cores this process may run on, which taskset or a container can make fewer than the machine's."""
    return len(os.sched_getaffinity(0))


def run_ngspice(folder, text, kit_root):
    """Run one deck in batch mode with one thread in its own folder; exit status and log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{kit_root}/{path}'\n" for path in OSDI))
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    return done.returncode, log


def simulate(cell, corner, rails, netlist, folder, kit_root, schematic, points=None, reference=False):
    """Run the cell's deck in its own folder; the cell's logic, measured values, leakage and side states."""
    ports = read_ports(schematic, cell)
    logic = with_ports(cell, logic_of(cell), ports)
    slews, loads, _ = grid(logic.params)
    status, log = run_ngspice(folder, deck(cell, corner, Path(netlist).resolve(), logic, [port for port, _ in ports],
                                           kit_root, rails, points, reference), kit_root)
    if status != 0:
        raise CharError(f"{cell} {corner['name']}: ngspice exit {status}, see {folder}/ngspice.log")
    try:
        values, leakage, sides = parse(log, points or all_points(slews, loads), logic)
    except CharError as error:
        raise CharError(f"{cell} {corner['name']}: {error} (see {folder}/ngspice.log)") from None
    return logic, values, leakage, sides


def combinational(cell, corner, rails, netlist, folder, kit_root, schematic):
    """Record fields of a combinational cell: pins, one arc from each input at its slowest side state, leakage."""
    logic, values, leakage, sides = simulate(cell, corner, rails, netlist, folder, kit_root, schematic)
    slews, loads, drive = grid(logic.params)
    pins, arcs = {}, []
    for arc in logic.arcs:
        chosen, middle = sides[arc.pin]
        side = arc.sides[chosen]
        try:
            result, rise_cap, fall_cap = tables(values, leakage, logic, arc, side, slews, loads, drive, corner["vdd"])
        except CharError as error:
            raise CharError(f"{cell} {corner['name']}: {error} (see {folder}/ngspice.log)") from None
        pins[arc.pin] = {"direction": "input", "capacitance": (rise_cap + fall_cap) / 2,
                         "rise_capacitance": rise_cap, "fall_capacitance": fall_cap}
        entry = dict(pin=logic.output, related_pin=arc.pin, timing_sense=arc.sense, timing_type="combinational")
        if side:
            entry["when"] = condition(side, logic.inputs)
        entry.update(index_1=slews, index_2=loads, **result)
        if middle:
            entry["side_states"] = [{"when": condition(state, logic.inputs), **output_edges(arc, pair)}
                                    for state, pair in zip(arc.sides, middle)]
        arcs.append(entry)
    pins[logic.output] = {"direction": "output", "function": logic.function}
    return {"pins": pins, "arcs": arcs, "leakage": leakage_states(logic.inputs, leakage)}


def run_job(job):
    config, cell, corner, rails, netlist, out, kit_root = job
    folder = Path(out) / corner["name"] / cell
    logic = logic_of(cell)
    record = {"cell": cell, "config": config["name"], "corner": corner["name"], "style": style_of(cell),
              "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"], "fbb": corner["fbb"],
              "supplies": rails, "area": lef_area(cell),
              "pins": {}, "arcs": [], "leakage": []}
    params = read_parameters(base_of(cell))
    if "ff" in params:
        from .sequential import Bench, characterise_ff
        ports = [port for port, _ in read_ports(config["schematic"], cell)]
        ff = params["ff"]
        from .retention import bench_of
        bench = Bench(cell, corner, Path(netlist).resolve(), ports, (ff["next_state"], ff["clocked_on"], ff["output"]),
                      rails, kit_root, folder, retention=bench_of(config["path"]))
        try:
            record.update(characterise_ff(bench, params))
        except CharError as error:
            raise CharError(f"{cell} {corner['name']}: {error}") from None
        record["seconds"] = round(bench.seconds, 1)
    elif logic is not None:
        started = time.monotonic()
        record.update(combinational(cell, corner, rails, netlist, folder, kit_root, config["schematic"]))
        record["seconds"] = round(time.monotonic() - started, 1)
    else:
        folder.mkdir(parents=True, exist_ok=True)
    target = Path(out) / corner["name"] / f"{cell}.json"
    target.write_text(json.dumps(record, indent=1) + "\n")
    return cell, corner["name"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.characterise",
                                     description="characterise the extracted cells of a signoff configuration")
    parser.add_argument("config")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out")
    parser.add_argument("--jobs", type=int, default=cores())
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        root = pdk_root()
        config = read_config(args.config)
        corners = liberty_corners(config)
        for name in config["corners"]:
            if name not in corners:
                print(f"characterise: corner {name} skipped, it has no lib in {args.config}")
        chosen = args.cells or config["cells"]
        unknown = sorted(set(chosen) - set(config["cells"]))
        if unknown:
            raise CharError(f"not in {args.config}: {', '.join(unknown)}")
        out = Path(args.out or f"build/char/{config['name']}")
        jobs = []
        for cell in chosen:
            netlist = Path(args.extracted) / f"{cell}.spice"
            sequential = "ff" in read_parameters(base_of(cell))
            if (sequential or logic_of(cell) is not None) and not netlist.is_file():
                raise CharError(f"{netlist} not found: run signoff extract {args.config} first")
            for corner_name in corners:
                rails = voltages(config, corner_name, style_of(cell))
                corner = dict(config["corners"][corner_name], name=corner_name)
                jobs.append((config, cell, corner, rails, netlist, out, root))
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            done = list(pool.map(run_job, jobs))
    except (CharError, ConfigError, ValueError) as error:
        print(f"characterise: ERROR {error}", file=sys.stderr)
        return 2
    print(f"characterise: {len(done)} runs of {len(chosen)} cells at {len(corners)} corners in {out}")
    return 0


if __name__ == "__main__":
    # Run main from the package module, so that errors raised by kobiasgen.sequential are the
    # same CharError class that main catches.
    from kobiasgen.characterise import main as package_main
    sys.exit(package_main())
