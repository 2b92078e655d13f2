import argparse
import sys
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .cells import CellError, read_parameters
from .characterise import LOADS, MODELS, SLEW_HIGH, SLEW_LOW, THRESHOLD, CharError, cores, problem_lines, run_ngspice
from .config import ConfigError, extracted_cell, liberty_corners, pdk_root, read_config, read_ports, \
    style_of, voltages
from .libparse import LibertyParseError, indexed_table, indexed_vector, parse
from .rules import read_text
from . import retention
from .sequential import CLOCK_SWEEP, longest_phase, pwl, sold_load

# The characteriser's definitions of a capture, held here apart from kobiasgen/sequential.py, so
# that a change to either side shows up as a disagreement.
PUSH_OUT = 0.01              # clock-to-QN delay at most this share over the reference's
PUSH_FLOOR_NS = 0.001        # and at least this much
SETTLED = 0.1                # QN within this share of vdd from its rail
KEEP = 0.2                   # with slow clock edges, through the low phase
INSTANT_NS = 0.3             # QN is read this long after the fall's 50 % point and half the case's slowest ramp

SWEEP_END_NS = CLOCK_SWEEP[-1]
STEP_NS = 0.001
PHASE_NS = 1.0               # clock phases outside the pulse under test
BOUNDARY_STEPS = 10          # halvings of the width search, to 1 ps
BOUNDARY_TOLERANCE_NS = 0.002
ENTRY_SPAN = 0.25            # the characteriser writes 10 % beyond its own boundary
CONSTRAINT_POINT = (0.12, 0.12)      # D and clock transition of the setup and hold entries held, ns
CONSTRAINT_RANGE = (-0.5, 1.0)       # every constraint must fail at the first and work at the second, ns
CONSTRAINT_STEPS = 10                # halvings, to 1.5 ps
# A floating node drifts through the phase before the test edge, so at slow clock edges the delay
# and a 1 % push-out depend on that phase's length: a constraint case keeps the characteriser's
# phases, the ramps and the reference's reach of RELAXED_NS beyond D's ramp, and this much more.
CONSTRAINT_PHASE_NS = 0.3
# the characteriser's least margin of 2 ps, its 2 ps bisection and 1 ps of the two decks' numerics
CONSTRAINT_TOLERANCE_NS = 0.005
RELAXED_NS = 0.5             # D edge beyond its ramp away from the test edge, for the reference
KINDS = (("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"), ("hold_rising", "fall"))
# Sold conditions of a setup or hold: D's previous edge comes HISTORY_NS after a rising clock edge,
# as on a path from another flip-flop, in the high phase before the test edge's low phase (a
# hold) or the one before that (a setup, whose D must hold its old value at the edge between).
HISTORY_NS = 1.5
HISTORY_HIGH_NS = 2.5        # the two high phases before the test edge's low phase
# Fixed step of a deck of sold cases, whose high phase is long and flat. Against 1 ps steps on a
# deck of central tt_zb it moved delays by up to 0.13 ps and QN's levels by up to 0.02 V.
SOLD_STEP_NS = 0.005

# widths (low, high) at 50 %; slews (fall before, rise, fall after); the value captured at the test
# edge; QN's load in pF; data None, or (kind, value, D transition) of a setup or hold case, whose
# D has a previous edge as HISTORY_NS says; follower: QN also drives D of a second cell on the same
# clock
Case = namedtuple("Case", "widths slews captured load data follower", defaults=(None, False))


class FlipFlopCheckError(Exception):
    pass


# LIBERTY TEXT

def liberty_figures(path, cell):
    """Least high and low pulse at the first clock transition and that transition, the clock's
    max_transition, QN's max_capacitance (pF), and the setup and hold entries at CONSTRAINT_POINT
    by (timing type, D edge), all times in ns."""
    try:
        library = parse(read_text(path, FlipFlopCheckError), path)
        cells = [group for group in library.children("cell") if group.name(path) == cell]
        if len(cells) != 1:
            raise FlipFlopCheckError(f"{path}: {len(cells)} cells named {cell}")
        pins = {pin.name(cell): pin for pin in cells[0].children("pin")}
        for name in ("D", "CLK", "QN"):
            if name not in pins:
                raise FlipFlopCheckError(f"{path}: {cell} has no pin {name}")
        widths = [timing for timing in pins["CLK"].children("timing")
                  if timing.attribute("timing_type", cell) == "min_pulse_width"]
        if len(widths) != 1:
            raise FlipFlopCheckError(f"{path}: {cell} CLK has {len(widths)} min_pulse_width groups")
        where = f"{path}: {cell} min_pulse_width"
        high_index, high = indexed_vector(widths[0], "rise_constraint", where)
        low_index, low = indexed_vector(widths[0], "fall_constraint", where)
        if high_index != low_index:
            raise FlipFlopCheckError(f"{where}: rise and fall are indexed differently")
        limit = float(pins["CLK"].attribute("max_transition", cell))
        load = float(pins["QN"].attribute("max_capacitance", cell))
        constraints, slowest, tables = {}, {}, {}
        for timing in pins["D"].children("timing"):
            kind = timing.attribute("timing_type", cell)
            for edge in ("rise", "fall"):
                if (kind, edge) in KINDS:
                    if (kind, edge) in constraints:
                        raise FlipFlopCheckError(f"{path}: {cell} D has two {kind} groups")
                    where = f"{path}: {cell} {kind}"
                    constraints[(kind, edge)] = point_value(timing, f"{edge}_constraint", where)
                    slowest[(kind, edge)] = last_value(timing, f"{edge}_constraint", where)
                    tables[(kind, edge)] = indexed_table(timing, f"{edge}_constraint", where)
        missing = [f"{kind} {edge}" for kind, edge in KINDS if (kind, edge) not in constraints]
        if missing:
            raise FlipFlopCheckError(f"{path}: {cell} D has no {missing[0]} table")
    except (LibertyParseError, ValueError) as error:
        raise FlipFlopCheckError(f"{path}: {error}") from None
    points = {point for point, _ in slowest.values()}
    if len(points) != 1:
        raise FlipFlopCheckError(f"{path}: {cell} setup and hold tables end at different transitions")
    return {"slew": high_index[0], "high": high[0], "low": low[0], "max_transition": limit,
            "max_capacitance": load, "constraints": constraints, "slowest_point": points.pop(),
            "slowest": {key: value for key, (_, value) in slowest.items()}, "tables": tables}


def last_value(timing, kind, where):
    """((D transition, clock transition), entry) at the table's slowest corner."""
    index_1, index_2, rows = indexed_table(timing, kind, where)
    return (index_1[-1], index_2[-1]), rows[-1][-1]


def point_value(timing, kind, where):
    """The entry of a constraint table at CONSTRAINT_POINT, which must be among its indices."""
    index_1, index_2, rows = indexed_table(timing, kind, where)
    data, clock = CONSTRAINT_POINT
    try:
        i = [round(value, 9) for value in index_1].index(data)
        j = [round(value, 9) for value in index_2].index(clock)
    except ValueError:
        raise FlipFlopCheckError(f"{where} {kind}: no entry at D {data} ns and CLK {clock} ns") from None
    return rows[i][j]


# SECOND SIMULATION
# A deck of its own: one cell per case, sources written out point by point, fixed 1 ps steps. Each
# case stores the opposite value with a wide first clock pulse, then captures D with the edges
# under test; the reference captures with wide phases at the same transition.

def ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def data_points(case, first, fast, rise, vdd, lead):
    """D's PWL points: the opposite of the captured value at the first edge, then the captured
    value right after it, or, for a setup or hold case, moved `value` ns before or after the test
    edge's 50 % point. A hold case takes the captured value HISTORY_NS after the first edge; a
    setup case starts at the captured value and leaves it HISTORY_NS after the leading edge."""
    before, after = (1 - case.captured) * vdd, case.captured * vdd
    swap = first + fast + 0.05
    if case.data is None:
        return [(0, before), (swap, before), (swap + fast, after)]
    kind, value, data_slew = case.data
    edge = ramp(data_slew)
    if kind == "setup_rising":
        centre, previous = rise - value, lead + HISTORY_NS
        points = [(0, after), (previous - edge / 2, after), (previous + edge / 2, before),
                  (centre - edge / 2, before), (centre + edge / 2, after)]
    else:
        centre, previous = rise + value, first + HISTORY_NS
        points = [(0, before), (previous - edge / 2, before), (previous + edge / 2, after),
                  (centre - edge / 2, after), (centre + edge / 2, before)]
    if centre - edge / 2 <= previous + edge / 2:
        raise FlipFlopCheckError(f"{kind} {value:.4f} ns: D moves before its previous edge has ended")
    return points


def sources(case, vdd):
    """Clock and D sources: a first pulse, then the low and high phase before and after the test
    edge at 50 %, with the case's slews. Returns the sources, the test edge's start, the time QN
    is read (the characteriser's instant) and the end of the clock's fall."""
    fall_before, rise_slew, fall_after = (ramp(slew) for slew in case.slews)
    low, high = case.widths
    if low <= (fall_before + rise_slew) / 2 or high <= (rise_slew + fall_after) / 2:
        raise FlipFlopCheckError(f"a pulse of {min(low, high):.4f} ns is narrower than its edges")
    first, fast = 0.3, ramp(0.01)
    history = case.data is not None
    points, lead = [(0, 0)], None
    if history:
        # a leading pulse, so that the first edge proper is the one before the test edge's low phase
        lead = first
        points += [(lead - fast / 2, 0), (lead + fast / 2, vdd), (lead + HISTORY_HIGH_NS - fast / 2, vdd),
                   (lead + HISTORY_HIGH_NS + fast / 2, 0)]
        first = lead + HISTORY_HIGH_NS + PHASE_NS
    fall = first + (HISTORY_HIGH_NS if history else PHASE_NS)
    rise = fall + low
    end = rise + high
    points += [(first - fast / 2, 0), (first + fast / 2, vdd), (fall - fall_before / 2, vdd),
               (fall + fall_before / 2, 0), (rise - rise_slew / 2, 0), (rise + rise_slew / 2, vdd),
               (end - fall_after / 2, vdd), (end + fall_after / 2, 0)]
    clock, data = pwl(points), pwl(data_points(case, first, fast, rise, vdd, lead))
    fallen = end + fall_after / 2
    return clock, data, rise - rise_slew / 2, end + max(fall_before, rise_slew, fall_after) / 2 + INSTANT_NS, fallen


def deck(cell, corner, ports, rails, netlist, cases, kit_root):
    """cases: {name: Case}; each prints its delay, QN at the read instant and the extreme of QN
    from the clock's fall to that instant."""
    vdd = corner["vdd"]
    half = THRESHOLD * vdd
    lines = [f"second simulation of {cell} at {corner['name']}",
             f".lib {kit_root}/{MODELS} mos_{corner['process']}",
             f".include {netlist}",
             f".temp {corner['temp']}",
             ".options reltol=1e-4"]
    lines += [f"V{port.lower()} {port.lower()} 0 {value}" for port, value in rails.items()]
    measures, stop = [], 0.0
    for name, case in cases.items():
        clock, data, start, read, fallen = sources(case, vdd)
        nodes = {port: f"{port.lower()}_{name}" if port in ("D", "CLK", "QN") else port.lower() for port, _ in ports}
        lines += [f"Vclk_{name} {nodes['CLK']} 0 {clock}", f"Vd_{name} {nodes['D']} 0 {data}",
                  f"X{name} {' '.join(nodes[port] for port, _ in ports)} {cell}"]
        if case.load:
            lines.append(f"Cl_{name} {nodes['QN']} 0 {case.load}p")
        if case.follower:
            follower = dict(nodes, D=nodes["QN"], QN=f"qf_{name}")
            lines.append(f"Xf{name} {' '.join(follower[port] for port, _ in ports)} {cell}")
        extreme = "min" if case.captured == 0 else "max"
        measures += [
            (name, "delay", f"trig v({nodes['CLK']}) val={half} td={start:.7g}n rise=1 "
                            f"targ v({nodes['QN']}) val={half} td={start:.7g}n cross=1"),
            (name, "final", f"find v({nodes['QN']}) at={read:.7g}n"),
            (name, "band", f"{extreme} v({nodes['QN']}) from={fallen:.7g}n to={read:.7g}n"),
        ]
        stop = max(stop, read)
    step = SOLD_STEP_NS if any(case.data for case in cases.values()) else STEP_NS
    lines += [".control", "set num_threads=1", f"tran {STEP_NS}n {stop + 0.01:.7g}n 0 {step}n"]
    lines += [f"meas tran f_{name}_{kind} {text}" for name, kind, text in measures]
    lines += [f'echo "CASE {name} {kind} $&f_{name}_{kind}"' for name, kind, _ in measures]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_cases(log, cases, where):
    """{name: {delay, final, band}}; a delay that ngspice could not find is None (no capture)."""
    values = {name: {} for name in cases}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["CASE"]:
            continue
        if len(fields) == 3 and fields[2] == "delay":
            values[fields[1]]["delay"] = None
            continue
        if len(fields) != 4 or fields[1] not in values:
            raise FlipFlopCheckError(f"{where}: unparsed line {line!r}")
        try:
            values[fields[1]][fields[2]] = float(fields[3])
        except ValueError:
            raise FlipFlopCheckError(f"{where}: garbled value in {line!r}") from None
    for name in cases:
        if set(values[name]) != {"delay", "final", "band"}:
            raise FlipFlopCheckError(f"{where}: case {name} printed {sorted(values[name])}")
    return values


def in_time(delay, reference):
    """Clock-to-QN delay (s) at most PUSH_OUT of the reference's magnitude, and PUSH_FLOOR_NS at
    least, over the reference."""
    return delay is not None and reference is not None and \
        delay - reference <= max(PUSH_OUT * abs(reference), PUSH_FLOOR_NS * 1e-9)


def captures(result, reference, captured, vdd, band=SETTLED):
    """QN ends at the captured rail in time and keeps the band (if one is given) from the clock's
    fall to the read instant."""
    if not in_time(result["delay"], reference):
        return False
    final = result["final"]
    def near(level, share):
        return level < share * vdd if captured else level > (1 - share) * vdd
    return near(final, SETTLED) and (band is None or near(result["band"], band))


# CHECKS
def boundary_cases(slew, width, load):
    """The pulse of each phase at `width` for both captured values, and the two references."""
    cases = {f"ref{captured}": Case((PHASE_NS, PHASE_NS), (slew, slew, slew), captured, load) for captured in (0, 1)}
    for phase, slews in (("high", (0.01, slew, slew)), ("low", (slew, slew, 0.01))):
        for captured in (0, 1):
            widths = (width[phase], PHASE_NS) if phase == "low" else (PHASE_NS, width[phase])
            cases[f"{phase}{captured}"] = Case(widths, slews, captured, load)
    return cases


def pulse_boundaries(run, slew, vdd, load):
    """Least high and low pulse (ns) at which both captured values work with QN at `load`, each
    found by bisection between the clock ramp and PHASE_NS to BOUNDARY_STEPS halvings."""
    edges = {phase: [ramp(slew) * 1.01, PHASE_NS] for phase in ("high", "low")}
    for _ in range(BOUNDARY_STEPS):
        width = {phase: sum(edges[phase]) / 2 for phase in edges}
        values = run(boundary_cases(slew, width, load))
        for phase in edges:
            good = all(captures(values[f"{phase}{captured}"], values[f"ref{captured}"]["delay"], captured, vdd, None)
                       for captured in (0, 1))
            edges[phase][1 if good else 0] = width[phase]
    return {phase: edges[phase][1] for phase in edges}


def slow_problems(run, limit, vdd, holds_retention, loads):
    """At the clock's max_transition both captures work and QN keeps its band at every load;
    below the sweep's end, the cell must fail there too, in a capture or in a row of the retention
    bench, or the entry is short of what the cell reaches."""
    problems = []
    for transition in sorted({limit, SWEEP_END_NS}):
        wide = PHASE_NS + ramp(transition)
        cases = {}
        for captured in (0, 1):
            for number, load in enumerate(loads):
                cases[f"slowref{captured}l{number}"] = Case((wide, wide), (0.01, transition, 0.01), captured, load)
                cases[f"slow{captured}l{number}"] = Case((wide, wide), (transition,) * 3, captured, load)
        values = run(cases)
        works = {captured: all(captures(values[f"slow{captured}l{number}"],
                                        values[f"slowref{captured}l{number}"]["delay"], captured, vdd, KEEP)
                               for number in range(len(loads)))
                 for captured in (0, 1)}
        if transition == limit:
            problems += [f"max_transition {limit} ns: no clean capture of {captured} with slow edges"
                         for captured, good in works.items() if not good]
        elif all(works.values()) and holds_retention(transition):
            problems.append(f"max_transition {limit} ns: the cell still works at the sweep's end, {SWEEP_END_NS} ns")
    return problems


def entry_problems(figures, found):
    """Each least pulse of the Liberty must lie at or above the second run's boundary and within
    ENTRY_SPAN of it."""
    problems = []
    for phase in ("high", "low"):
        entry, boundary = figures[phase], found[phase]
        if not boundary - BOUNDARY_TOLERANCE_NS <= entry <= boundary * (1 + ENTRY_SPAN) + BOUNDARY_TOLERANCE_NS:
            problems.append(f"least {phase} pulse {entry * 1000:.1f} ps, second run {boundary * 1000:.1f} ps")
    return problems


# SETUP AND HOLD
# D's captured value by edge: a rising D edge captures 1 at a setup, and leaves 0 captured at a hold
CAPTURED = {("setup_rising", "rise"): 1, ("setup_rising", "fall"): 0,
            ("hold_rising", "rise"): 0, ("hold_rising", "fall"): 1}


def constraint_boundaries(run, vdd, loads, phase):
    """Least setup and hold (ns) of each D edge at CONSTRAINT_POINT under sold conditions, the
    larger of the loads ({name: pF or None}), each by bisection over CONSTRAINT_RANGE; a
    constraint that works at its low end or fails at its high end fails."""
    keys = [(key, number) for key in KINDS for number in range(len(loads))]
    names = {(key, number): f"{key[0][0]}{key[1][0]}l{number}" for key, number in keys}
    load_of = dict(enumerate(loads.values()))
    edges = {item: list(CONSTRAINT_RANGE) for item in keys}

    def case(item, value):
        (kind, edge), number = item
        return sold_case((kind, edge), value, load_of[number], phase, CONSTRAINT_POINT)

    cases = {}
    for item, name in names.items():
        cases[f"{name}ref"] = case(item, None)
        cases[f"{name}lo"] = case(item, CONSTRAINT_RANGE[0])
        cases[f"{name}hi"] = case(item, CONSTRAINT_RANGE[1])
    values = run(cases)
    references = {item: values[f"{name}ref"]["delay"] for item, name in names.items()}
    for item, name in names.items():
        (kind, edge), number = item
        if references[item] is None:
            raise FlipFlopCheckError(f"{kind} {edge}, QN on {list(loads)[number]}: the reference does not capture")
        if captures(values[f"{name}lo"], references[item], CAPTURED[item[0]], vdd) or \
                not captures(values[f"{name}hi"], references[item], CAPTURED[item[0]], vdd):
            raise FlipFlopCheckError(f"{kind} {edge}, QN on {list(loads)[number]}: no boundary between "
                                     f"{CONSTRAINT_RANGE[0]} and {CONSTRAINT_RANGE[1]} ns")
    for _ in range(CONSTRAINT_STEPS):
        middle = {item: sum(edges[item]) / 2 for item in keys}
        values = run({names[item]: case(item, middle[item]) for item in keys})
        for item in keys:
            good = captures(values[names[item]], references[item], CAPTURED[item[0]], vdd)
            edges[item][1 if good else 0] = middle[item]
    return {key: max(edges[(key, number)][1] for number in range(len(loads))) for key in KINDS}


def constraint_problems(entries, found):
    """Each setup and hold entry must lie at or above the second run's boundary and within
    ENTRY_SPAN of its magnitude above it."""
    problems = []
    for key in KINDS:
        entry, boundary = entries[key], found[key]
        if not boundary - CONSTRAINT_TOLERANCE_NS <= entry <= \
                boundary + ENTRY_SPAN * abs(boundary) + CONSTRAINT_TOLERANCE_NS:
            problems.append(f"{key[0]} {key[1]} {entry * 1000:.1f} ps, second run {boundary * 1000:.1f} ps")
    return problems


def slowest_problems(run, figures, vdd, loads, phase):
    """At the tables' slowest corner, where slow clock edges meet, each setup and hold entry must
    fail under sold conditions at one of the loads ENTRY_SPAN of its magnitude and
    CONSTRAINT_TOLERANCE_NS short of itself: the same band as the bisected point. sold_problems
    runs the entry itself."""
    point, entries = figures["slowest_point"], figures["slowest"]
    names = {key: f"{key[0][0]}{key[1][0]}" for key in KINDS}
    cases = {}
    for key, name in names.items():
        short = entries[key] - ENTRY_SPAN * abs(entries[key]) - CONSTRAINT_TOLERANCE_NS
        for number, load in enumerate(loads.values()):
            cases[f"{name}l{number}ref"] = sold_case(key, None, load, phase, point)
            cases[f"{name}l{number}short"] = sold_case(key, short, load, phase, point)
    values = run(cases)
    problems = []
    for key, name in names.items():
        where = f"{key[0]} {key[1]} {entries[key] * 1000:.1f} ps at D {point[0]} ns, CLK {point[1]} ns"
        short_works = []
        for number, load_name in enumerate(loads):
            reference = values[f"{name}l{number}ref"]["delay"]
            if reference is None:
                raise FlipFlopCheckError(f"{where}, QN on {load_name}: the reference does not capture")
            short_works.append(captures(values[f"{name}l{number}short"], reference, CAPTURED[key], vdd))
        if all(short_works):
            problems.append(f"{where}: still works short of its band")
    return problems


def sold_case(kind, value, load, phase, point):
    """A setup or hold capture under sold conditions: D's history, `phase` ns high after the test
    edge, QN on `load` (pF, or None for a kb_tspc_1 D pin on the same clock)."""
    data, clock = point
    reach = ramp(data) + RELAXED_NS
    if value is None:
        value = reach
    fast = 0.01
    wide = ramp(data) + ramp(clock) + max(abs(value), reach) + CONSTRAINT_PHASE_NS
    return Case((wide, phase), (fast, clock, fast), CAPTURED[kind], load or 0.0, (kind[0], value, data),
                follower=load is None)


def sold_problems(run, figures, vdd, loads, phase):
    """Every setup and hold entry of the tables must work under sold conditions at each load:
    loads is {name: pF or None}. One run a table point, each case beside its reference."""
    tables = figures["tables"]
    index_1, index_2, _ = tables[KINDS[0]]
    if any(tables[key][:2] != (index_1, index_2) for key in KINDS):
        raise FlipFlopCheckError("setup and hold tables are indexed differently")
    problems = []
    for i, data in enumerate(index_1):
        for j, clock in enumerate(index_2):
            cases = {}
            for k, key in enumerate(KINDS):
                for l, load in enumerate(loads.values()):
                    cases[f"s{k}l{l}ref"] = sold_case(key, None, load, phase, (data, clock))
                    cases[f"s{k}l{l}at"] = sold_case(key, tables[key][2][i][j], load, phase, (data, clock))
            values = run(cases)
            for k, key in enumerate(KINDS):
                for l, name in enumerate(loads):
                    reference = values[f"s{k}l{l}ref"]["delay"]
                    where = f"{key[0]} {key[1]} {tables[key][2][i][j] * 1000:.1f} ps at D {data} ns, CLK {clock} ns"
                    if reference is None:
                        raise FlipFlopCheckError(f"{where}, QN on {name}: the reference does not capture")
                    if not captures(values[f"s{k}l{l}at"], reference, CAPTURED[key], vdd):
                        problems.append(f"{where}: fails with QN on {name} and a {phase:g} ns high phase")
    return problems


def load_problems(figures, sold):
    if abs(figures["max_capacitance"] - sold) > 1e-9:
        return [f"QN max_capacitance {figures['max_capacitance']} pF, sold load {sold} pF"]
    return []


# RUNS
def run_file(job):
    cell, corner, ports, rails, netlist, figures, folder, kit_root, (retention_deck, rows), sold, phase = job
    vdd, count = corner["vdd"], [0]

    def run(cases):
        where = folder / f"run{count[0]:02d}"
        count[0] += 1
        status, log = run_ngspice(where, deck(cell, corner, ports, rails, Path(netlist).resolve(), cases, kit_root),
                                  kit_root)
        if status != 0:
            raise FlipFlopCheckError(f"{where}/ngspice.log: ngspice exit {status}")
        for line in problem_lines(log):
            if "_delay" not in line:
                raise FlipFlopCheckError(f"{where}/ngspice.log: {line.strip()}")
        return parse_cases(log, cases, f"{where}/ngspice.log")

    def holds_retention(transition):
        values = retention.simulate(retention_deck, rows, cell, corner, Path(netlist).resolve(), kit_root,
                                    folder / f"retention_{transition:g}", transition)
        return not retention.failing(values, rows)

    loads = {"a D pin": None, f"{sold * 1000:g} fF": sold}
    pulses = pulse_boundaries(run, figures["slew"], vdd, sold)
    limits = constraint_boundaries(run, vdd, loads, phase)
    problems = load_problems(figures, sold) + entry_problems(figures, pulses) + \
        constraint_problems(figures["constraints"], limits) + slowest_problems(run, figures, vdd, loads, phase) + \
        slow_problems(run, figures["max_transition"], vdd, holds_retention, (LOADS[0], sold)) + \
        sold_problems(run, figures, vdd, loads, phase)
    return pulses, limits, problems


def check(config_paths, base, extracted, out, kit_root, jobs):
    jobs_list = []
    try:
        params = read_parameters(base)
        sold, phase = sold_load(params), longest_phase(params)
    except (CellError, CharError, ValueError) as error:
        raise FlipFlopCheckError(f"{base}: {error}") from None
    for config_path in config_paths:
        config = read_config(config_path)
        cell, netlist = extracted_cell(config, config_path, base, extracted)
        for name in liberty_corners(config):
            lib = config["corners"][name]["lib"][0]
            figures = liberty_figures(lib, cell)
            if figures["max_transition"] > SWEEP_END_NS:
                raise FlipFlopCheckError(f"{lib}: max_transition {figures['max_transition']} ns lies beyond the "
                                         f"characteriser's sweep, which ends at {SWEEP_END_NS} ns")
            corner = dict(config["corners"][name], name=name)
            jobs_list.append((lib, (cell, corner, read_ports(config["schematic"], cell),
                                    voltages(config, name, style_of(cell)), netlist, figures,
                                    Path(out) / config["name"] / name, kit_root, retention.bench_of(config_path),
                                    sold, phase)))
    if not jobs_list:
        raise FlipFlopCheckError("no Liberty file to check")
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(run_file, [job for _, job in jobs_list]))
    problems = []
    for (lib, job), (pulses, limits, file_problems) in zip(jobs_list, found):
        figures = job[5]
        print(f"ffcheck: {lib} {job[0]} at {figures['slew'] * 1000:.0f} ps and {sold * 1000:g} fF: least high pulse "
              f"{figures['high'] * 1000:.1f} ps (second run {pulses['high'] * 1000:.1f}), low "
              f"{figures['low'] * 1000:.1f} ps (second run {pulses['low'] * 1000:.1f}); "
              + ", ".join(f"{kind} {edge} {figures['constraints'][(kind, edge)] * 1000:.1f} ps "
                          f"({limits[(kind, edge)] * 1000:.1f})" for kind, edge in KINDS)
              + f"; max_transition {figures['max_transition']} ns: "
              f"{'agree' if not file_problems else '; '.join(file_problems)}")
        problems += [f"{lib}: {problem}" for problem in file_problems]
    return len(jobs_list), problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobiasgen.ffcheck",
                                     description="the flip-flop's least pulses at its sold load, one setup and "
                                                 "one hold entry of each D edge, and the clock max_transition in "
                                                 "every Liberty file of each configuration against a second "
                                                 "simulation")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--cell", default="kb_tspc_1")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/ffcheck")
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    try:
        count, problems = check(args.configs, args.cell, args.extracted, args.out, pdk_root(), args.jobs)
    except (FlipFlopCheckError, CharError, ConfigError) as error:
        print(f"ffcheck: ERROR {error}")
        return 2
    print(f"ffcheck: {count} Liberty files, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
